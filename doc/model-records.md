# Model records

## The model

model/micora_filter.va is a continuous-time model of the filter and its tuning law, compiled by OpenVAF and loaded by ngspice as OSDI. The module micora_filter holds the six differential node voltages (nodes 1, 2 and 3 of I and Q). Every cell is k units. It gives a current k gu (1 + d) vl tanh(v / vl) into its output node, delayed by the unit's excess delay tau, and it adds k cin to its input node and k cout and k go to its output node. The unit's Gm follows the triode degeneration on V_TUNE: the triode conducts g = kp ov, with a smooth overdrive ov = vs ln(1 + exp((V_TUNE - vth) / vs)), and gu = gm1 g / (2 g + gm1). The outputs sit at vcm plus and minus half of node 3.

The excess delay acts on the limited current, as a charge tau gu k (1 + d) vl tanh(v / vl). In small signal this is exactly the delay of the cell's input, and at large signal the two differ only at second order in tau (|tau| is about 0.4 to 0.5 ns, 0.1% of a period at 2 MHz). We put it there because OpenVAF turns a ddt inside a nonlinear expression (or a ddt multiplied by gu) into an implicit equation, and ngspice's transient stops on that equation at its first step with "timestep too small". The linear model before this change had gu times ddt and failed in the same way, so no transient had been run on it.

The module micora_master turns the same unit law into the master's frequency, 5 gu (1 + d_master) / (2 pi cm8 (1 + e_master) (1 + cm_step (code - 8))), with the code read from the trim pins. The loop is a current into V_TUNE that is zero where the master runs at 2 MHz, so the operating point of a deck is the locked V_TUNE and the filter shares it. micora/model.py writes the decks, AC and transient, and its ModelDie gives the production trim (micora.trim.trim_part) the same four steps as a part on the tester.

With its nonlinear and delay terms removed (go0, cin, cout, cload and tau at zero, nodes of exactly 10, 5 and 10 units), the model gives the ideal ladder of micora.ladder to within 1e-4 at both signs of frequency. vl does not enter the small-signal response. The tests hold both, and they check in transient that a large vl gives the AC gain and an IM3 under -90 dBc, and that IM3 grows by 12 dB for twice the tone level or half the vl.

## Parameters

The model bench fits every parameter on transistors at each corner (micora.characterise) and prints it. The unit cell is swept against V_TUNE at 2 MHz, the node capacitors are read from the netlist, and the master's locked V_TUNE is found at codes 0, 8 and 15. The dies bench measures the mismatch of one unit's Gm and of one MIM unit by a short Monte Carlo. The figures below come from the sign-off run build/signoff/records (`signoff sim signoff/micora.toml model dies im3 --corner tt,slow_cold,fast_hot`, on the circuits of commit 155796f with the core extracted by `make layout`).

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| gm1 (uS) | 115.3 | 135.3 | 102.4 |
| kp (uS/V) | 104.2 | 140.5 | 84.8 |
| vth (V) | 0.9447 | 0.8916 | 0.9952 |
| go0, go1 (nS, nS/V) | 9.98, 7.35 | 9.96, 8.12 | 11.59, 7.87 |
| tau (ns) | -0.418 | -0.511 | -0.378 |
| vl (V) | 0.1513 | 0.1394 | 0.1808 |
| cin, cout (fF) | 16.68, 6.31 | 16.98, 6.59 | 16.36, 6.11 |
| c1, c2, c3 (pF) | 17.73, 8.791, 17.76 | 19.89, 9.787, 19.89 | 15.68, 7.853, 15.74 |
| cm8 (pF), cm_step | 9.000, 0.01061 | 10.04, 0.01048 | 8.067, 0.01050 |
| Locked V_TUNE at code 8 (V) | 1.3021 | 1.1779 | 1.3913 |
| Centre, model against transistors | 0.43% | 0.30% | 0.21% |
| sigma_unit, sigma_mim | 0.387%, 0.0147% | 0.487%, 0.0147% | 0.341%, 0.0148% |

vs is held at 20 mV, and cload is one unit's cin. The unit law fits the Gm sweep to within 0.18% at every corner.

### The unit's limit

vl comes from a DC sweep of the unit cell's differential input from -0.3 to +0.3 V (the inputs at vcm plus and minus half of it, the outputs held at vcm) at the locked V_TUNE of code 8. gu is the slope at zero, from an odd fit over plus and minus 60 mV, and vl is the least-squares fit of gu vl tanh(v / vl) to the whole sweep. The bench also prints the vl whose cubic term matches the curve's near zero (vl_small_signal).

The unit is nearly linear and then stops hard. At tt it is 0.13% under its slope at 30 mV and 2.0% under at 100 mV, and by 150 mV it has stopped near 3.0 uA, where one side's folded branch runs out of current. A tanh cannot follow both parts. The fit puts vl at 0.151 V with a worst error of 13% of gu vl, and a tanh of that vl is already 12% under its slope at 100 mV. The cubic near zero asks for a vl of 0.49 V.

| Corner | vl, fit over +-0.3 V | Worst error of the fit | vl from the cubic near zero |
|---|---|---|---|
| tt | 0.151 V | 13.4% | 0.490 V |
| slow_cold | 0.139 V | 13.2% | 0.403 V |
| fast_hot | 0.181 V | 11.6% | 0.659 V |

## Records

`make model-records RUN=build/signoff/records` (python3 bench/model_records.py build/signoff/records build/model-records) ran on commit 0903635. It takes the parameters from the run's model bench at each corner and fails when one is missing, and it takes the sigmas from the run's dies bench. The results are in build/model-records, a folder for each corner (CSV files, wide.png and spectrum.png) with summary.txt on top. No deck and no die failed. The linearity records drive the nominal die locked at code 8 with positive-frequency quadrature tones through 1 kohm per side, as the transistor im3 bench does, and read IM3 by the same two-tone fit (micora.measure.im3_dbc over 8 to 18 us).

### IM3 against tone level

| Tone, peak per port | tt | slow_cold | fast_hot | tt, vl 0.490 V | slow_cold, vl 0.403 V | fast_hot, vl 0.659 V |
|---|---|---|---|---|---|---|
| 10 mV | -47.14 | -45.84 | -50.12 | -67.41 | -64.20 | -72.39 |
| 15 mV | -40.15 | -38.87 | -43.11 | -60.40 | -57.15 | -65.35 |
| 20 mV | -35.24 | -33.97 | -38.16 | -55.42 | -52.19 | -60.44 |
| 30 mV | -28.44 | -27.22 | -31.27 | -48.43 | -45.19 | -53.43 |
| 50 mV | -20.04 | -18.77 | -22.83 | -39.64 | -36.45 | -44.63 |
| 70 mV | -13.31 | -11.67 | -17.08 | -33.91 | -30.78 | -38.85 |
| 100 mV | -7.03 | -6.40 | -9.61 | -27.92 | -24.88 | -32.78 |

All figures are in dBc. IM3 rises by 1.95 to 1.97 dB per dB from 10 to 30 mV, as a cubic term should, which puts the input IP3 at 151, 140 and 179 mV peak per tone with the fitted vl.

This record fails as a stand-in for the circuit. At 30 mV per tone the model with its fitted vl is far worse than the transistor im3 bench of the same run:

| Corner | Transistors (im3 bench) | Model, fitted vl | Apart | Model, vl from the cubic | Apart |
|---|---|---|---|---|---|
| tt | -46.86 dBc | -28.44 dBc | 18.4 dB | -48.43 dBc | -1.6 dB |
| slow_cold | -43.08 dBc | -27.22 dBc | 15.9 dB | -45.19 dBc | -2.1 dB |
| fast_hot | -50.89 dBc | -31.27 dBc | 19.6 dB | -53.43 dBc | -2.5 dB |

A model with one nonlinearity has one shape to give every cell. IM3 at 30 mV is set by the cubic term near zero, while the fit over plus and minus 0.3 V is set by where the current stops. To reach the 3 uA limit the tanh must bend early, and its cubic term is (0.490 / 0.151)^2 = 10.5 times the unit's (20.4 dB) at tt. With vl taken from the cubic instead, the model comes within 1.6 to 2.5 dB of the transistors at every corner, a little better than they are. The remainder is what the model leaves out: the fifth-order and higher terms of the unit, the nonlinearity of its outputs as the nodes swing (the characterisation holds them at vcm), the common-mode loops, and any difference between cells. That vl in turn ignores the hard limit, so it is too kind to large tones.

### Compression

A single 2 MHz positive-frequency tone is stepped up from 10 mV in 1 dB steps, and the 1 dB compression point is interpolated in dB against the gain at 10 mV (micora.measure.compression_point). The gain at 10 mV is -0.23, -0.27 and -0.21 dB at tt, slow_cold and fast_hot.

| Corner | 1 dB compression, fitted vl | 1 dB compression, vl from the cubic |
|---|---|---|
| tt | 175 mV | 568 mV |
| slow_cold | 162 mV | 467 mV |
| fast_hot | 212 mV | 773 mV |

The figures are peak volts per input port. There is no transistor compression bench to hold them against. The two columns bracket the question, because the fitted vl bends too early and the cubic's vl does not stop at all. Note also that the model has no supply rails.

### Long spectrum

Two tones of 30 mV each were run for 208 us, and the spectrum of I + jQ was taken over the last 200 us (5 kHz bins, four-term Blackman-Harris window, 40 MHz resampling), so that positive and negative frequencies are told apart. Each line is the largest magnitude within one bin of its frequency, in dBc against the weaker tone.

| Line | tt | slow_cold | fast_hot |
|---|---|---|---|
| IM3 (+1.7 and +2.3 MHz) | -28.44 | -27.22 | -31.27 |
| IM5 (+1.5 and +2.5 MHz) | -63.49 | -62.06 | -67.77 |
| Largest other line (-5.9 MHz) | -53.07 | -52.04 | -55.51 |
| Tone images (-1.9 and -2.1 MHz) | -98.60 | -98.95 | -98.01 |
| IM3 images (-1.7 and -2.3 MHz) | -96.06 | -99.77 | -102.54 |

The long record's IM3 agrees with the 10 us fit to 0.01 dB. The largest other line is third-order. Because each of I and Q is limited on its own, the cubic term of a tone e^(jwt) comes out at -3w as well as at +w, so the sum products 2 f1 + f2 and the like land near -6 MHz. The nominal die has exactly matched I and Q, so the image lines show only the record's floor, near -100 dBc, which comes from resampling ngspice's variable time steps.

### Response over the trim codes

Every code was locked by the model's master and swept from 0.2 to 4.2 MHz. The centre follows 1 + cm_step (code - 8) to within 0.092%, 0.118% and 0.079% at tt, slow_cold and fast_hot. At code 8 the locked filter sits 1.5%, 1.7% and 0.9% below 2 MHz, so the trim picks code 9 on most dies.

| Code | V_TUNE at tt (V) | Centre at tt (MHz) | Ripple at tt, 1.0 to 3.0 MHz (dB) | Image rejection at tt (dB) | Centre at slow_cold, fast_hot (MHz) |
|---|---|---|---|---|---|
| 0 | 1.2546 | 1.80395 | 3.16 | 37.65 | 1.80376, 1.81668 |
| 8 | 1.3020 | 1.96950 | 1.11 | 36.66 | 1.96644, 1.98166 |
| 15 | 1.3479 | 2.11420 | 1.17 | 35.62 | 2.10854, 2.12580 |

The ripple at code 0 runs past the upper edge of a filter whose centre sits 10% low, which a trimmed part never is. The wide sweep from -8 to +8 MHz (wide.png) gives -63.2, -61.3 and -59.8 dB at -8 MHz and -40.6, -37.1 and -34.2 dB at +6 MHz at codes 0, 8 and 15 at tt, and the other corners are within 0.4 dB of these.

### Trim over 1000 dies

Every die was drawn with the dies bench's measured sigmas at its corner (seed 200), trimmed by the production procedure, and measured locked at its code and at code 8.

| Record, 1000 dies | tt | slow_cold | fast_hot |
|---|---|---|---|
| sigma_unit, sigma_mim | 0.387%, 0.0147% | 0.487%, 0.0147% | 0.341%, 0.0148% |
| Image rejection after trim, worst | 35.66 dB | 35.36 dB | 35.76 dB |
| Image rejection, 1st percentile and median | 35.83 and 36.51 dB | 35.54 and 36.46 dB | 35.86 and 36.48 dB |
| Dies under 35 dB (stretch row) and under 30 dB | 0 and 0 | 0 and 0 | 0 and 0 |
| Centre error before trim | -1.93 to -1.03% | -2.20 to -1.05% | -1.28 to -0.47% |
| Centre error after trim, worst | 0.86% | 0.93% | 0.89% |
| Ripple after trim, worst | 1.17 dB | 1.28 dB | 1.08 dB |
| Codes chosen | 9: 997, 10: 3 | 9: 933, 10: 67 | 8: 386, 9: 614 |

The dies bench's own 200 dies in the same run gave a worst image rejection of 35.76, 35.49 and 35.82 dB.

### CPU

| Record | tt | slow_cold | fast_hot |
|---|---|---|---|
| IM3 against level, both vl (14 transients of 18 us) | 2.6 s | 2.8 s | 2.5 s |
| Compression, both vl (65 to 71 transients) | 6.9 s | 6.9 s | 7.9 s |
| Long spectrum (208 us) | 1.2 s | 1.1 s | 1.1 s |
| Codes and wide sweep | 0.5 s | 0.5 s | 0.5 s |
| 1000 dies | 60.7 s | 57.6 s | 70.8 s |

The whole run took 3.8 minutes, of which 1.8 minutes were system time, most of it in the 6000 ngspice runs and 22,000 files of each corner's dies.

## Not covered

The model's IM3 and compression rest on one tanh per unit, and no single vl fits both small and large signals (see above). The model has no common-mode behaviour, no noise, no supply rails and no nonlinearity at the cells' outputs. The master's frequency leaves out its output conductance, its dummy loads and the amplitude's effect on frequency. V_TUNE at the filter equals V_TUNE at the master, so the ripple filter's offset is not modelled. The records run the nominal die, without the I-Q difference of the node capacitors that the model bench applies. A die's cell errors scale each cell's Gm by the same ratio at every V_TUNE, so mismatch that changes a unit's slope against V_TUNE or its limit is not drawn.
