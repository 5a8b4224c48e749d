# Micora design

## Filter

We start from a doubly terminated third-order 1 dB Chebyshev ladder with a 1.2 MHz ripple edge (g1 = g3 = 2.0236, g2 = 0.9941). Each capacitor becomes an integrating node, the inductor becomes a gyrator of two transconductors with L = C/(gm1 gm2), and both terminations are transconductors tied back on themselves. The input cell is twice the ladder's G, which gives about 0 dB in the passband.

The low-pass is moved to +2 MHz by cross-coupling each I node to its Q node. A node that sees a current of -gmx VQ (I side) and +gmx VI (Q side) behaves as (s - j w0) C with w0 = gmx/C, so a signal whose Q lags I by 90 degrees (a positive frequency) finds the passband and the image at -2 MHz is rejected. One I node, its Q node, their capacitors and the two cross-coupling cells form a resonator (cells/resonator.spice), and the filter is three resonators joined by the ladder's cells (cells/complex_filter.spice, with resonator 2 in cells/micora_core.spice).

Every transconductor is a whole number of unit cells of about 23 uS, and every node capacitor a whole number of 1.82 pF MIM units (30 um square). The ladder cells are 3 units, the input cell 6, and the cross-coupling cells 10, 5 and 10 units on 10, 5 and 10 unit capacitors. Every node then resonates at the unit's gm over the unit capacitance, and the prototype values become 2.0, 1.0 and 2.0. The ideal complex ladder with these values has 0.97 dB of ripple from 1.0 to 3.0 MHz and 36.8 dB of image rejection (tests/test_ladder.py). Each node's MIM gives up that node's estimated device and wiring capacitance (6.8 fF per output unit, 17.3 fF per input unit and 50 fF of wiring, differential), so every node totals its design value.

## Unit transconductor

The unit (cells/transconductor.spice) is a folded cascode with an NMOS input pair (W 20 L 0.5) on two 6.1 uA tails at tt. A triode nfet (W 1.8 L 4) between the two sources, with its gate on V_TUNE, sets Gm = gm1/(2 + gm1 R). Two tails keep DC current out of the triode device, so it conducts only once V_TUNE exceeds the source voltage by a threshold, about 0.9 V. At lock it runs 0.26 to 0.49 V above that, and gm1 R stays between 2.8 and 4 at every corner and trim code, so the unit's own two-tone IM3 at 30 mV per tone is -53 dBc or better. The locked V_TUNE moves from about 1.15 V (slow_cold, code 0) to 1.44 V (fast_hot, code 15).

The folding branches carry 2.9 uA, enough for the 1.5 uA that a unit delivers at two 30 mV tones, and the unit draws 18.9 uA at tt. The current sources run long and at low gm/Id, because the sinks and tails dominate the output noise at fast_hot.

A 59 fF MIM across the triode device adds phase lead that cancels the lag of the source nodes; without it the ladder's upper ripple peak rose by about 0.9 dB. The CMFB senses the outputs through two weak-inversion pairs and steers 1.2 uA of each top source through a mirror of gain 2.5, with a replica cascode so that the mirror ratio holds at every corner. The sense pins are separate ports (tied to the outputs at every instance) so that the cmfb bench can break every common-mode loop of the filter at once. The I to Q cross-coupling closes a common-mode loop of its own, and nodes 1 and 2 carry 0.59 pF common-mode capacitors to keep the whole filter's common mode stable (doc/notes/common-mode-whole-filter.md).

## Master and tuning loop

The master VCO (cells/master_vco.spice) repeats resonator 2: two 5-unit cross-coupling cells on 5-unit capacitors, with dummy cells that give each node the same load per unit of capacitance as filter node 2. A nonlinear conductance on each node (a cross-coupled pair beside a degenerated diode pair, as in Section 5 of the reference paper on the Gm-C complex filter with on-chip automatic tuning) is negative at small signal for start-up and holds the amplitude near 34 mV peak differential. While en is low a small switch pulls one node down, so the oscillation starts from a known state.

The trim is a binary array of MIM capacitors switched by nfets on both master nodes. Code k sets the master capacitance to (0.92 + 0.01 k) of nominal, and the locked filter's centre moves by the same ratio, from -8% to +7%.

The slicer turns the master's I node into a square wave for a NAND-gate PFD, and an equal dummy of its input stage loads the Q node. The PFD's latches and the slicer's output stage are deliberately slow (long-channel gates with node time constants of several nanoseconds), because ngspice steps over fast latch edges at the benches' 2 ns step and lands them in wrong states (doc/notes/pfd-slow-latches.md). The charge pump's current is the gate-source voltage of an nfet over a res_high_po resistor of the loop R's type, about 1 uA each way, so the pump's I R follows that Vgs over the corners and the crossover spreads 1.8 to 1 where K_vco spreads 2.3 to 1. The loop filter is 250 kohm and 40 pF, with the master's triode gates as C2; the loop crosses over at 56 to 100 kHz with at least 57 degrees of margin, the PFD's sampling lag counted (doc/loop.md, doc/kvco.md). V_TUNE drives the master directly and reaches the filter through a 600 kohm ripple branch into 4 pF and the filter's gates. The pump's down side stops at a floor above the triode turn-on, so the master keeps running when the reference stops. While en is low the loop is precharged to 0.72 VDD.

The nonlinear conductance's cross-coupled pair takes its tail from vbn, which tracks the diode pair that it works against, and the master settles at 32 to 41 mV peak differential at every corner and trim code (doc/notes/master-amplitude-bias-change.md).

The bias block keeps a constant-gm core with its start-up circuit, and a separate Vgs/R reference sets the tails, which then move by only -4% to +6% from slow_cold to fast_hot. The loop holds Gm, so the bias need not, and a tail that holds at slow_cold keeps gm1 R and the IM3 there. It also gives vcm (0.53 VDD) and the precharge level from a res_high_po divider.

## Benches

| Bench | Kind | What it does |
|---|---|---|
| top | deck | whole circuit from a 1 us supply ramp; en at 2 us; lock with no tone, a quiet window from 44 us, then +2 MHz and -2 MHz tones of 50 mV, ending at 66 us |
| cmfb | deck | the whole filter and master with every CMFB loop of nodes 1, 2, 3 and the master's I node broken in turn, worst margin |
| bias | deck | start-up of the bias currents into their windows after supply ramps of 1 us and 1 ms |
| noise | command | .noise of the filter at the V_TUNE of the master's staircase (its .noise deck on Sparse 1.3, which ngspice needs for .noise) |
| im3 | command | two positive-frequency tones at 1.9 and 2.1 MHz, 30 mV each, at the V_TUNE of the master's staircase |
| trim | command | the production trim at 27 C and 1.8 V, then the response at the corner's own condition with the code held |
| core | command | the extracted master at code 8 against extracted resonator 2, V_TUNE held |

The command benches find the locked V_TUNE of a trim code from a staircase of held V_TUNE on the master alone: the master runs on three levels 12 mV apart and V_TUNE is interpolated where it runs at 2 MHz. The trim bench then runs the whole loop once at the chosen code for 16 us, started from that V_TUNE with the reference's first edge lined up with the master's first (doc/notes/closed-loop-check-start.md), and fails unless the master ends locked within 1 mV of it, with no illegal PFD transition. Every bench of the models configuration simulates the core (the master and resonator 2) as make layout's C-only extraction with merged fingers, and every deck runs on KLU. Every deck writes the netlist in one order, so a mismatch sample draws the same devices in the staircases, the closed loop and the filter runs.

The definitions are those of the measurement code in micora/measure.py. Image rejection is the I output's gain at +2 MHz over its gain at -2 MHz; in the top bench the quiet window's 2 MHz phasor is first subtracted from each tone window, since the reference and the master are coherent with the tones. The centre frequency is the mean of the two frequencies where the positive-frequency response is 3 dB below its peak, and the ripple is its spread from 1.0 to 3.0 MHz. Noise is referred per input port: the I output's density over the root mean square of the gains at +f and -f, which returns the source resistors' own 5.75 nV/sqrt(Hz) when only they are noisy. Lock time is the last moment that V_TUNE at the filter, sampled once per reference period, leaves a 1% band around its final value. VCO start-up is read as the time from power-up until the master's amplitude stays within 10% of its final value, because the kick starts the oscillation from above that amplitude.
