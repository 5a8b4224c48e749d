# Micora datasheet

Micora is a hard macro on SKY130 for the low-IF receiver of a 2.4 GHz IEEE 802.15.4 radio. It filters the quadrature mixer's I and Q outputs with a fully balanced Gm-C complex band-pass filter centred at +2 MHz with 2.4 MHz of bandwidth, and it rejects the image at -2 MHz. A master-slave PLL locks a replica oscillator to the chip's 2 MHz reference and tunes the filter with the same voltage, a 4-bit production trim removes the master-slave error that the loop cannot see, and a small block of logic (micora_ctrl) holds the trim code and reports lock.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, one domain |
| inp_i, inn_i, inp_q, inn_q | input | differential I and Q from the mixer, common mode at vcm, 1 kohm source per side |
| outp_i, outn_i, outp_q, outn_q | output | differential I and Q to the next stage, common mode at vcm |
| vcm | output | common-mode level for the mixer, 0.53 VDD, gate load only |
| ref | input | 2 MHz CMOS reference |
| en | input | high runs the loop; low resets the PFD and the logic, precharges V_TUNE and holds the master's start-up kick |
| trim3 to trim0 | input | trim code, loaded into micora_ctrl's register while en is low and held from its rising edge; code 8 is nominal and one step is 1% |
| lock | output | high once the master has run within one count of 16 edges per 16 reference cycles for two windows in a row; low when en is low or the reference stops |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Reference | 2 MHz, CMOS levels |
| Source | the mixer's outputs through 1 kohm per side |
| Load | one transconductor input and 0.5 pF per side on each output |
| Input level | up to 30 mV peak differential per tone in band (see band-edge limits below) |

## Operation

At power-up en is held low. The loop filter is precharged inside the tuning window, the PFD and micora_ctrl are held in reset, and the trim register follows the trim pins on every reference edge. When en rises the master starts from its kick, the loop locks V_TUNE, and micora_ctrl counts the master's edges over windows of 16 reference cycles. The lock pin rises after two good windows in a row: on the 51st reference edge after en when the first window after the release reads short, or one window (16 edges) earlier when the master already runs within one count in it. While the loop is still settling it rises later: at fast_cold, where V_TUNE comes within 1% of its final value at 28.1 us, it rose on the 67th edge, at 35.0 us from power-up, in the CI run named under Results.

A part is trimmed once, at 27 C and 1.8 V. The tester applies positive-frequency quadrature tones at 0.5 and 3.5 MHz, compares the two output amplitudes, and searches the code by successive approximation. Every code change is followed by a pulse of en and a wait for lock, because the register loads only while en is low. The search ends by comparing its code with the next one up and keeping the one whose tones are closer to balance. The part then keeps its code over the whole temperature and supply range.

When the reference stops, the charge pump's floor keeps the master running, and micora_ctrl clears the lock pin on the tenth master edge after the reference's last edge: eight edges after the synchroniser's two. The lock pin rises again once two windows in a row are good after the reference returns (19.0 us after its return in the whole-circuit run at slow_cold described below).

## Results

Every figure in this section comes from the sign-off run that `.ci/run` made on a clean clone of commit 83966a3 on 2026-12-23, unless its line names another run. Both of that run's configurations ended SIGNOFF PASS. The corners are those of the specification's limits: slow_cold (ss, 1.71 V, -40 C, high resistors and capacitors), slow_hot (ss, 1.71 V, 85 C, high passives), tt, fast_cold (ff, 1.89 V, -40 C, low passives) and fast_hot (ff, 1.89 V, 85 C, low passives). The Source column says what was simulated: "extracted core" means the master VCO and resonator 2 as the C-only extraction of their drawn layout, with the rest of the circuit as transistor netlists with estimated wire loads; "schematic" means transistor netlists alone; "model" means the Verilog-A model with parameters fitted in the same run.

| Figure | Limit | slow_cold | slow_hot | tt | fast_cold | fast_hot | Source |
|---|---|---|---|---|---|---|---|
| Image rejection at 2 MHz, whole circuit locked, transient | at least 30 dB | 36.69 | 36.55 | 36.68 | 36.31 | 36.57 | extracted core |
| Image rejection after lock and trim, .ac | at least 30 dB | 36.50 | 36.45 | 36.52 | 36.22 | 36.42 | extracted core |
| Image rejection after trim, worst of 8 mismatch samples | at least 30 dB | | | 35.34 | | | extracted core |
| Image rejection after trim, worst of 200 mismatched dies (stretch) | at least 35 dB | | | 35.28 | | | model |
| Centre-frequency error after trim | at most 4% | 0.40 | 0.68 | 0.18 | 2.77 | 0.10 | extracted core |
| Centre-frequency error after trim, worst of 8 mismatch samples | at most 4% | | | 0.73 | | | extracted core |
| Centre-frequency error before trim (code 8) | reported | -1.41 | -1.60 | -1.14 | -3.71 | -0.85 | extracted core |
| Passband ripple, 1.0 to 3.0 MHz, after trim | at most 1.5 dB | 1.15 | 1.18 | 1.11 | 1.44 | 1.08 | extracted core |
| Input-referred noise per port, 0.8 to 3.2 MHz, .noise with V_TUNE held | at most 180 uVrms | 117.3 | 144.2 | 140.5 | 173.3 | 167.7 | extracted core |
| IM3, quadrature tones at 1.9 and 2.1 MHz, 30 mV peak each | at most -40 dBc | -43.1 | -48.9 | -47.3 | -49.0 | -52.4 | extracted core |
| Lock from power-up, V_TUNE within 1% of its final value | at most 60 us | 14.62 | 22.62 | 11.62 | 28.12 | 9.12 | extracted core |
| Master's frequency over the last 5 us of the lock window (to 60 us), against 2 MHz | within 0.1% | -0.011 | +0.045 | -0.002 | -0.012 | +0.000 | extracted core |
| Master start-up from power-up | at most 20 us | 6.86 | 13.71 | 6.46 | 12.74 | 6.00 | extracted core |
| Lock pin's rise from power-up (en at 2 us); the pin can rise one window (8 us) earlier | reported | 27.0 | 27.0 | 27.0 | 35.0 | 27.0 | extracted core, micora_ctrl under d_cosim |
| Master's settled amplitude at code 8 | 30 to 45 mV | 31.90 | 42.52 | 39.13 | 36.98 | 40.50 | extracted core |
| Supply current after lock | at most 3 mA at tt | 2.62 | 3.55 | 2.73 | 3.35 | 2.92 | extracted core |
| Reference spur at the output (stretch) | at most -50 dBc | -70.6 | -67.4 | -67.9 | -67.4 | -66.7 | extracted core |
| Worst common-mode phase margin, whole filter and master | at least 45 deg | 55.2 | 59.2 | 56.1 | 53.1 | 54.8 | schematic |
| Bias start-up after a 1 us supply ramp | at most 10 us | 1.68 | 2.24 | 1.69 | 1.02 | 1.51 | schematic |
| Extracted master at code 8 against extracted resonator 2 | -8 to +7% | 0.31 | 0.24 | 0.25 | 1.10 | 0.32 | extracted core |
| Model against transistors, centre frequency on the same V_TUNE | at most 2% | 0.72 | 1.02 | 0.43 | 0.62 | 0.03 | model and extracted core |
| micora_ctrl's logic bench, failed checks | 0 | | | 0 of 72 | | | RTL, Icarus |
| micora_ctrl's outputs unknown after reset | 0 | | | 0 of 812 bits | | | RTL, Icarus |
| micora_ctrl's worst setup and hold slack, slow and fast Liberty corners, 5% derate | at least 0 ns | | | 196.24 and 0.186 | | | routed on sky130hd |
| micora_ctrl's route violations | 0 | | | 0 | | | routed on sky130hd |

The trim in these rows is the production trim: each corner's part was trimmed at 27 C and 1.8 V and measured at its own temperature and supply with the code held. The trim chose code 9 at every corner. The supply current is printed by the same bench at every corner; the specification states it at tt only, and at slow_hot (3.55 mA) and fast_cold (3.35 mA) it is above 3 mA: at slow_hot the bias's tail boost raises every tail to lock the master, and at fast_cold the low resistors raise the Vgs/R reference's tails. Noise is an estimate from .noise with V_TUNE held, since ngspice has no periodic noise analysis; with only the source resistors counted the bench reads 5.07, 5.76 and 6.29 nV/sqrt(Hz) per port at -40, 27 and 85 C, their own thermal noise.

### Band-edge limits

Node 2 swings about twice the input near the band edges, so the filter clips there first. `bench/design/band_edge.toml`, outside CI on the circuits of commit 4484546 with the extracted core, gave at the three corners it then ran (it has not been run at slow_hot and fast_cold, nor with the tail boost):

| Figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| IM3, positive-frequency tones at 0.9 and 1.1 MHz, 30 mV peak each | -36.4 dBc | -40.7 dBc | -44.8 dBc |
| Gain change of one 1.0 MHz tone from 10 to 60 mV peak | +0.05 dB | +0.04 dB | +0.03 dB |
| 1 dB compression of one 1.0 MHz tone | 81 mV | 89 mV | 102 mV |

The gain holds to within 0.1 dB up to 60 mV and then falls quickly, because the unit cells stop near 3 uA of output current. The IM3 row of the specification (tones at 1.9 and 2.1 MHz) is met at every corner, but at the lower band edge at slow_cold two 30 mV tones give -36.4 dBc.

### Reference loss

`bench/design/reference_loss.toml`, outside CI at slow_cold on the circuits of commit a70c6a5, stops the reference from 34 to 44 us after lock. The lock pin fell 6.6 us after the reference's last edge, the master ran on at 1.28 MHz with V_TUNE no lower than 1.08 V, and after the reference returned V_TUNE was within 1% of its final value in 14.1 us, the master ended locked at 2.0001 MHz, and the lock pin rose again after 19.0 us. The logic bench, with its master model held at 2 MHz, clears lock 4.96 us (reference stopped high) and 5.27 us (stopped low) after the reference stops, on the tenth master edge.

### Open items

signoff/pending lists what is not met. The master's amplitude over mismatch at tt reads up to 54.6 mV, above the 30 to 45 mV window of the design's own rules, in 8 of 24 readings (`signoff run bench/design/master_window.toml` on the circuits of commit 4b70816, outside CI); three recorded attempts show it out of reach with the present conductance. Over the five corners without mismatch the same bench reads 31.9 to 42.5 mV at code 8, but 29.1 mV at slow_cold code 0 and 46.2 mV at slow_hot code 15, on the circuits of commit 3960c74. The loop's margins come from design benches that run the master's schematic without the drawn core's wiring: at the three earlier corners they read at least 57 degrees (doc/loop.md), and at the five corners on commit 83966a3 46.8 to 58.1 degrees, under the architecture's 55 at seven of ten points, lowest at fast_cold; in the whole-circuit runs above the loop locks at every corner. The CI run took 253 CPU minutes against the project's budget of 200. `make crossings` on commit ef8c215, before the tail boost, found failures at crossings of the transistor and passive corners that the signed-off corners do not pair: the bias windows at five crossings, no lock at ff, 85 C with high passives (V_TUNE 1.85 V), and IM3 of -39.4 and -34.6 dBc at high passives (doc/crossings.md); it has not been run since. None of these is mended.

## Curves

The plots are drawn by `python3 bench/design/plots.py BUILD/signoff/micora "run name"` from the CI run of commit 83966a3, and the layout by layout/plot.py from that run's GDS.

![V_TUNE, master start-up and the lock pin at tt](top_tt.png)

![Locked and trimmed response at the five corners](response_corners.png)

![Output spectrum of the IM3 bench at its worst corner](im3_spectrum.png)

![Input-referred noise density per port](noise_density.png)

![Centre error and image rejection of 200 dies, trimmed on the model](dies_centre.png)

![The drawn core: master VCO beside resonator 2](micora_core.png)

## The model

model/micora_filter.va (OpenVAF) writes the filter as the equations of its six nodes and the master's frequency against V_TUNE and trim code (doc/design.md). The unit's law carries the bias block's tail boost: gm1 is multiplied by 1 + boost (1 + tanh((V_TUNE - vboost) / vwidth)) / 2, fitted to a DC sweep of a unit's tail on the bias block. The model bench fits its parameters on transistors at every corner in each CI run, and in the run of commit 83966a3 it placed the centre within 1.02% of the transistor filter's on the same V_TUNE (worst at slow_hot, where the boost is at 1.6 times), with image rejection within 0.09 dB and ripple within 0.17 dB.

| Parameter | slow_cold | slow_hot | tt | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gm1 before the boost (uS), kp (uS/V), vth (V) | 137.8, 135.6, 0.887 | 70.2, 75.9, 0.832 | 155.5, 80.9, 0.908 | 239.2, 119.2, 0.955 | 134.6, 67.9, 0.961 |
| boost, vboost (V), vwidth (V) | 0.619, 1.414, 0.077 | 1.047, 1.412, 0.103 | 0.891, 1.488, 0.092 | 0.716, 1.563, 0.080 | 1.162, 1.561, 0.106 |
| V_TUNE of the comparison (V), and the boost's factor there | 1.178, 1.001 | 1.427, 1.598 | 1.300, 1.014 | 1.158, 1.000 | 1.383, 1.039 |
| Unit Gm there, by the fitted law (uS) | 25.1 | 25.0 | 22.6 | 20.1 | 20.3 |
| Excess delay tau (ns, a lead) | -0.51 | -0.57 | -0.43 | -1.00 | -0.43 |
| cin, cout per unit (fF) | 16.98, 6.59 | 16.27, 7.09 | 16.62, 6.32 | 14.42, 6.17 | 16.15, 6.14 |
| c1, c2, c3 (pF) | 19.89, 9.79, 19.89 | 19.89, 9.79, 19.89 | 17.73, 8.79, 17.76 | 15.68, 7.85, 15.74 | 15.68, 7.85, 15.74 |
| cm8 (pF), cm_step | 9.997, 0.01045 | 9.957, 0.01105 | 8.998, 0.01099 | 7.991, 0.00977 | 8.075, 0.01064 |
| vl, over +-0.3 V and from the cubic near zero (V) | 0.139, 0.404 | 0.217, 0.502 | 0.153, 0.503 | 0.246, infinite | 0.191, 0.763 |

At fast_cold the unit's transfer does not compress near zero (its fitted cubic term is not negative), so the cubic gives no finite vl there. The dies bench measured a unit Gm mismatch of 0.587% and a MIM unit mismatch of 0.0159% (one sigma, 24 instances each at tt), drew 200 dies and trimmed each by the production procedure on the model. The dies chose codes 8 to 10; the centre error was -0.91 to -2.13% before trim and at most 0.92% after, and the image rejection 35.28 dB worst and 36.43 dB median. The trim balances its 0.5 and 3.5 MHz tones, and that balance lies a little away from the -3 dB centre, so the error after trim can exceed half a code step.

`make model-records` runs longer records on the model from a sign-off run's parameters (doc/model-records.md): IM3 against tone level, compression, a 200 us spectrum, the response at codes 0, 8 and 15 and 1000 dies at each corner. With vl fitted over the unit's whole DC sweep the model's IM3 at 30 mV is 16 to 20 dB worse than the transistors', because one tanh cannot follow the unit's nearly linear start and its hard stop; with vl from the cubic term near zero it comes within 1.6 to 2.5 dB. Those records ran on commit 0903635 from `signoff sim` runs of the model, dies and im3 benches, not from the CI run.

## Not covered

The model has no noise, no supply rails and no common-mode behaviour, and it leaves out the master's amplitude, the ripple filter's offset between the master's and the filter's V_TUNE, and mismatch other than the cells' Gm and the node capacitors. In the whole-circuit bench micora_ctrl runs as RTL under Icarus, with ideal bridges at half the supply standing for its input and output cells; its gate-level netlist from the flow is not simulated with the analog blocks.
