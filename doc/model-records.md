# Model records

## The model

model/micora_filter.va is a linear, continuous-time model of the filter and its tuning law, compiled by OpenVAF and loaded by ngspice as OSDI. The module micora_filter holds the six differential node voltages (nodes 1, 2 and 3 of I and Q). Every cell is k units, and each gives a current k gu (1 + d) (v - tau dv/dt) into its output node, adds k cin to its input node and k cout and k go to its output node. The unit's Gm follows the triode degeneration on V_TUNE: the triode conducts g = kp ov, with a smooth overdrive ov = vs ln(1 + exp((V_TUNE - vth) / vs)), and gu = gm1 g / (2 g + gm1). The outputs sit at vcm plus and minus half of node 3.

The module micora_master turns the same unit law into the master's frequency, 5 gu (1 + d_master) / (2 pi cm8 (1 + e_master) (1 + cm_step (code - 8))), with the code read from the trim pins. The loop is a current into V_TUNE that is zero where the master runs at 2 MHz, so the operating point of a deck is the locked V_TUNE and the filter shares it. micora/model.py writes the decks, and its ModelDie gives the production trim (micora.trim.trim_part) the same four steps as a part on the tester.

With its nonlinear and delay terms removed (go0, cin, cout, cload and tau at zero, nodes of exactly 10, 5 and 10 units), the model gives the ideal ladder of micora.ladder to within 1e-4 at both signs of frequency. The tests hold it to that.

The parameters below are the design's values, which the block characterisation replaces with fitted ones. The 1000-die record uses a unit Gm sigma of 0.5% and a MIM unit sigma of 0.2%. Neither has been measured yet. From the kit's threshold mismatch, the unit's triode device and tails alone come to about 0.25% of Gm, so 0.5% leaves room for what that estimate leaves out. A second run doubles both.

| Parameter | Value | Parameter | Value |
|---|---|---|---|
| gm1 | 100 uS | cin, cout (per unit) | 17.3 fF, 6.8 fF |
| kp | 115 uS/V | c1, c2, c3 | 17.77, 8.835, 17.58 pF |
| vth, vs | 0.95 V, 0.02 V | cload | 0.267 pF |
| go0 (per unit), go1 | 0.1 uS, 0 | cm8, cm_step | 9.1 pF, 0.01 |
| tau | 0 | | |

## Records

`make model-records` ran on commit 1d7b549 and wrote build/model-records (the doubled run with `--sigma-unit 0.01 --sigma-mim 0.004` into build/model-records/doubled). No die and no deck failed.

At code 8 the model locks at V_TUNE = 1.3165 V, and its centre is 1.99920 MHz (-0.04%), with 36.50 dB of image rejection and 0.92 dB of ripple. The ideal ladder of the same units gives 36.79 dB. The centre follows 1 + 0.01 (code - 8) to within 0.004% at every code, because the master and the filter share one unit law.

| Code | V_TUNE (V) | Centre (MHz) | Ripple, 1.0 to 3.0 MHz (dB) | Image rejection (dB) |
|---|---|---|---|---|
| 0 | 1.2659 | 1.83927 | 2.15 | 37.45 |
| 4 | 1.2904 | 1.91931 | 0.92 | 37.00 |
| 8 | 1.3165 | 1.99920 | 0.92 | 36.50 |
| 12 | 1.3445 | 2.07915 | 0.93 | 35.95 |
| 15 | 1.3668 | 2.13914 | 0.93 | 35.51 |

The ripple at codes 0 and 1 is read over the fixed 1.0 to 3.0 MHz band, and that band then runs past the upper edge of a filter whose centre sits 8% or 7% low. A trimmed part is not left there. The wide sweep from -8 to +8 MHz (wide.png) shows the image side falling from -17.5 dB near zero frequency to -63.0, -61.2 and -59.8 dB at -8 MHz at codes 0, 8 and 15, and the gain at +6 MHz is -40.2, -36.8 and -34.0 dB at codes 0, 8 and 15.

Every die was trimmed by the production procedure and then measured locked at its code and at code 8. The dies are drawn with seed 200.

| Record, 1000 dies | sigma_unit 0.5%, sigma_mim 0.2% | sigma_unit 1%, sigma_mim 0.4% |
|---|---|---|
| Image rejection after trim, worst | 35.30 dB | 33.91 dB |
| Image rejection, 1st percentile and median | 35.58 and 36.47 dB | 34.57 and 36.36 dB |
| Dies under 35 dB (stretch row) and under 30 dB | 0 and 0 | 48 and 0 |
| Centre error before trim | -0.59 to +0.68% | -1.12 to +1.40% |
| Centre error after trim, worst | 0.51% | 0.54% |
| Ripple after trim, worst | 0.97 dB | 1.01 dB |
| Codes chosen | 7: 5, 8: 985, 9: 10 | 7: 81, 8: 786, 9: 133 |
| CPU | 62.5 s | 64.7 s |

The sign-off's 200 dies took 13.2 CPU seconds on their own (six ngspice runs a die: four trim readings and the two measurements, about 10 ms each).

## Not covered

The model is linear, so it gives no IM3, compression or common-mode behaviour, and it has no noise. The master's frequency leaves out its output conductance, its dummy loads and the amplitude's effect on frequency. V_TUNE at the filter equals V_TUNE at the master, so the ripple filter's offset is not modelled. A die's cell errors scale each cell's Gm by the same ratio at every V_TUNE, so mismatch that changes a unit's slope against V_TUNE is not drawn.
