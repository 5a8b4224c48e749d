# Micora design

## Filter

We start from a doubly terminated third-order 1 dB Chebyshev ladder with a 1.2 MHz ripple edge (g1 = g3 = 2.0236, g2 = 0.9941). Each capacitor becomes an integrating node, the inductor becomes a gyrator of two transconductors with L = C/(gm1 gm2), and both terminations are transconductors tied back on themselves. The input cell is twice the ladder's G, which gives about 0 dB in the passband.

The low-pass is moved to +2 MHz by cross-coupling each I node to its Q node. A node that sees a current of -gmx VQ (I side) and +gmx VI (Q side) behaves as (s - j w0) C with w0 = gmx/C, so a signal whose Q lags I by 90 degrees (a positive frequency) finds the passband and the image at -2 MHz is rejected. One I node, its Q node, their capacitors and the two cross-coupling cells form a resonator (cells/resonator.spice), and the filter is three resonators joined by the ladder's cells (cells/complex_filter.spice, with resonator 2 in cells/micora_core.spice).

Every transconductor is a whole number of unit cells of about 23 uS, and every node capacitor a whole number of 1.82 pF MIM units (30 um square). The ladder cells are 3 units, the input cell 6, and the cross-coupling cells 10, 5 and 10 units on 10, 5 and 10 unit capacitors. Every node then resonates at the unit's gm over the unit capacitance, and the prototype values become 2.0, 1.0 and 2.0. The ideal complex ladder with these values has 0.97 dB of ripple from 1.0 to 3.0 MHz and 36.8 dB of image rejection (tests/test_ladder.py). Each node's MIM gives up that node's estimated device and wiring capacitance (6.8 fF per output unit, 17.3 fF per input unit and 50 fF of wiring, differential), so every node totals its design value.

## Unit transconductor

The unit (cells/transconductor.spice) is a folded cascode with an NMOS input pair at 4 uA per side. The pair runs near weak inversion so that its sources sit about 0.25 V above ground at tt, leaving room for the tails. A triode nfet between the two sources, with its gate on V_TUNE, sets Gm = gm1/(2 + gm1 R). Two tails keep DC current out of the triode device, so it conducts only once V_TUNE exceeds the source voltage by a threshold, about 0.9 V. The unit reaches 23 uS near V_TUNE = 1.1 V at tt and covers roughly 0 to 33 uS across the tuning window.

Two details are worth knowing. A 59 fF MIM across the triode device adds phase lead that cancels the lag of the source nodes; without it the cell lagged by 0.37 degrees at 2 MHz and the ladder's upper ripple peak rose by about 0.9 dB. The CMFB senses the outputs through two differential pairs and steers 1 uA of each 8 uA top source; the sense pins are separate ports (tied to the outputs at every instance) so that the cmfb bench can break every common-mode loop of a node at once.

## Master and tuning loop

The master VCO (cells/master_vco.spice) repeats resonator 2: two 5-unit cross-coupling cells on 5-unit capacitors, with dummy cells that give each node the same load per unit of capacitance as filter node 2. A nonlinear conductance on each node (a cross-coupled pair beside a degenerated diode pair, as in Section 5 of the reference paper on the Gm-C complex filter with on-chip automatic tuning) is negative at small signal for start-up and holds the amplitude near 34 mV peak differential. While en is low a small switch pulls one node down, so the oscillation starts from a known state.

The trim is a binary array of MIM capacitors switched by nfets on both master nodes. Code k sets the master capacitance to (0.92 + 0.01 k) of nominal, and the locked filter's centre moves by the same ratio, from -8% to +7%.

The slicer turns the master's I node into a square wave for a NAND-gate PFD. The charge pump is source-switched and delivers 0.66 uA each way at tt, into a loop filter of 140 kohm and 40 pF with 2 pF across. With the master's K_vco of 5 to 7.5 MHz/V at lock, the loop crosses over near 90 kHz with 61 to 65 degrees of margin (doc/loop.md, doc/kvco.md). V_TUNE drives the master directly and reaches the filter through a 100 kohm and 4 pF ripple filter. While en is low both loop capacitors are precharged to 0.64 VDD.

The bias block is a constant-gm reference with a start-up circuit, so the cells' gm follows 1/R of res_high_po. It also gives vcm (0.53 VDD) and the precharge level from a res_high_po divider.

## Benches

| Bench | Kind | What it does |
|---|---|---|
| top | deck | whole circuit from a 1 us supply ramp; en at 2 us; lock with no tone, a quiet window at 60 us, then +2 MHz and -2 MHz tones of 50 mV |
| cmfb | deck | node 1's cells with every CMFB loop broken at once by double injection |
| bias | deck | start-up of the bias lines after supply ramps of 1 us and 1 ms, loaded by 120 units |
| noise | command | locks the master alone, then .noise of the filter at the held V_TUNE |
| im3 | command | locks the master, then two positive-frequency tones at 1.9 and 2.1 MHz, 30 mV each |
| trim | command | the trim procedure (tones at 0.5 and 3.5 MHz, binary search), then the response at the chosen code |

The command benches lock the master loop in one run and simulate the filter at the held V_TUNE in a second. Both runs share the same netlist up to the filter, so a mismatch sample draws the same devices in both. Every run with the loop's logic in it uses a 2 ns step limit (doc/notes/pfd-time-step.md).

The definitions are those of the measurement code in micora/measure.py. Image rejection is the I output's gain at +2 MHz over its gain at -2 MHz; in the top bench the quiet window's 2 MHz phasor is first subtracted from each tone window, since the reference and the master are coherent with the tones. The centre frequency is the mean of the two frequencies where the positive-frequency response is 3 dB below its peak, and the ripple is its spread from 1.0 to 3.0 MHz. Noise is referred per input port: the I output's density over the root mean square of the gains at +f and -f, which returns the source resistors' own 5.75 nV/sqrt(Hz) when only they are noisy. Lock time is the last moment that V_TUNE at the filter, sampled once per reference period, leaves a 1% band around its final value. VCO start-up is read as the time from power-up until the master's amplitude stays within 10% of its final value, because the kick starts the oscillation from above that amplitude.
