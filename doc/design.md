# Micora design

## Filter

We start from a doubly terminated third-order 1 dB Chebyshev ladder with a 1.2 MHz ripple edge (g1 = g3 = 2.0236, g2 = 0.9941). Each capacitor becomes an integrating node, the inductor becomes a gyrator of two transconductors with L = C/(gm1 gm2), and both terminations are transconductors tied back on themselves. The input cell is twice the ladder's G, which gives about 0 dB in the passband.

The low-pass is moved to +2 MHz by cross-coupling each I node to its Q node. A node that sees a current of -gmx VQ (I side) and +gmx VI (Q side) behaves as (s - j w0) C with w0 = gmx/C, so a signal whose Q lags I by 90 degrees (a positive frequency) finds the passband and the image at -2 MHz is rejected. One I node, its Q node, their capacitors and the two cross-coupling cells form a resonator (cells/resonator.spice), and the filter is three resonators joined by the ladder's cells (cells/complex_filter.spice, with resonator 2 in cells/micora_core.spice).

Every transconductor is a whole number of unit cells of about 23 uS, and every node capacitor a whole number of 1.82 pF MIM units (30 um square). The ladder cells are 3 units, the input cell 6, and the cross-coupling cells 10, 5 and 10 units on 10, 5 and 10 unit capacitors. Every node then resonates at the unit's gm over the unit capacitance, and the prototype values become 2.0, 1.0 and 2.0. The ideal complex ladder with these values has 0.97 dB of ripple from 1.0 to 3.0 MHz and 36.8 dB of image rejection (tests/test_ladder.py). Each node's MIM gives up that node's estimated device and wiring capacitance (6.8 fF per output unit, 17.3 fF per input unit and 50 fF of wiring, differential), so every node totals its design value.

## Unit transconductor

The unit (cells/transconductor.spice) is a folded cascode with an NMOS input pair (W 20 L 0.5) on two 6.1 uA tails at tt. A triode nfet (W 1.8 L 4) between the two sources, with its gate on V_TUNE, sets Gm = gm1/(2 + gm1 R). Two tails keep DC current out of the triode device, so it conducts only once V_TUNE exceeds the source voltage by a threshold, about 0.9 V. At lock it runs 0.26 to 0.64 V above that at four corners and only 0.16 to 0.20 V at fast_cold, where gm1 R is 5.7 to 6.9, and gm1 R stays between 2.8 and 4 elsewhere at every trim code, so the unit's own two-tone IM3 at 30 mV per tone is -53 dBc or better. The locked V_TUNE moves from about 1.14 V (fast_cold, code 0) to 1.47 V (slow_hot, code 15). These figures are from `python3 bench/design/unit.py` on the circuits of commit 3960c74.

The folding branches carry 2.9 uA, enough for the 1.5 uA that a unit delivers at two 30 mV tones, and the unit draws 18.9 uA at tt. The current sources run long and at low gm/Id, because the sinks and tails dominate the output noise at fast_hot.

A 59 fF MIM across the triode device adds phase lead that cancels the lag of the source nodes; without it the ladder's upper ripple peak rose by about 0.9 dB. The CMFB senses the outputs through two weak-inversion pairs and steers 1.2 uA of each top source through a mirror of gain 2.5, with a replica cascode so that the mirror ratio holds at every corner. The sense pins are separate ports (tied to the outputs at every instance) so that the cmfb bench can break every common-mode loop of the filter at once. The I to Q cross-coupling closes a common-mode loop of its own, and nodes 1 and 2 carry 0.59 pF common-mode capacitors to keep the whole filter's common mode stable (doc/notes/common-mode-whole-filter.md).

## Master and tuning loop

The master VCO (cells/master_vco.spice) repeats resonator 2: two 5-unit cross-coupling cells on 5-unit capacitors, with dummy cells that give each node the same load per unit of capacitance as filter node 2. A nonlinear conductance on each node (a cross-coupled pair beside a degenerated diode pair, as in Section 5 of the reference paper on the Gm-C complex filter with on-chip automatic tuning) is negative at small signal for start-up and holds the amplitude near 34 mV peak differential. While en is low a small switch pulls one node down, so the oscillation starts from a known state.

The trim is a binary array of MIM capacitors switched by nfets on both master nodes. Code k sets the master capacitance to (0.92 + 0.01 k) of nominal, and the locked filter's centre moves by the same ratio, from -8% to +7%.

The slicer turns the master's I node into a square wave for a NAND-gate PFD, and an equal dummy of its input stage loads the Q node. The PFD's latches and the slicer's output stage are deliberately slow (long-channel gates with node time constants of several nanoseconds), because ngspice steps over fast latch edges at the benches' 2 ns step and lands them in wrong states (doc/notes/pfd-slow-latches.md). The charge pump's current is the gate-source voltage of an nfet over a res_high_po resistor of the loop R's type, about 1 uA each way, so the pump's I R follows that Vgs over the corners and the crossover spreads 1.8 to 1 where K_vco spreads 2.3 to 1. The loop filter is 250 kohm and 40 pF, with the master's triode gates as C2; the loop crosses over at 56 to 100 kHz with at least 57 degrees of margin, the PFD's sampling lag counted, at slow_cold, tt and fast_hot on the cells of commit df776c0 (doc/loop.md, doc/kvco.md). Those design benches run the master's schematic, which leaves out the drawn core's wiring; run at the five corners on commit 83966a3 they read 46.8 to 58.1 degrees, under the architecture's 55 at seven of ten points, lowest at fast_cold, with a crossover spread of 2.05 to 1 (listed in signoff/pending). V_TUNE drives the master directly and reaches the filter through a 600 kohm ripple branch into 4 pF and the filter's gates. The pump's down side stops at a floor above the triode turn-on, so the master keeps running when the reference stops. While en is low the loop is precharged to 0.75 VDD, between the lowest lock (0.61 VDD at fast_cold) and the highest (0.83 VDD at slow_hot).

The nonlinear conductance's cross-coupled pair takes its tail from vbn, which tracks the diode pair that it works against, and the master settles at 31.9 to 42.5 mV peak differential at code 8 over the five corners, but at 29.1 mV at slow_cold code 0 and 46.2 mV at slow_hot code 15, outside the design's 30 to 45 mV window (`signoff sim` of bench/design/master_window.toml at the five corners without mismatch, outside CI; listed in signoff/pending; doc/notes/master-amplitude-bias-change.md).

The bias block keeps a constant-gm core with its start-up circuit, and a separate Vgs/R reference sets the tails: with V_TUNE at 1.3 V the bias bench reads 6.12, 6.18 and 6.43 uA at slow_cold, tt and fast_hot, 7.61 uA at fast_cold with its low resistors, and 5.60 uA at slow_hot, where the boost below has begun. The loop holds Gm, so the bias need not, and a tail that holds at slow_cold keeps gm1 R and the IM3 there. It also gives vcm (0.53 VDD) and the precharge level from a res_high_po divider.

The Vgs/R reference falls with temperature and with the high resistor corner, and the input pair's gm/Id falls with temperature, so at slow_hot (ss, 85 C, high passives) the tails drop to 5.1 uA and gm1 R to 1.5, and the master would need 1.74 V of V_TUNE, above the supply. Because gm1 R at lock is gm1/Gm - 2 whatever the triode device's size, a wider triode device would not restore it. The bias therefore has a tail boost: a differential pair compares V_TUNE on the pump node with 14/17 of VDD and adds up to a copy of the constant-gm current to the reference's diode, so every bias line rises together once V_TUNE nears the top of the pump's range. Only slow_hot locks that high. There the tails reach about 8.5 uA and code 8 locks near 1.43 V with gm1 R near 3.4. At the other corners V_TUNE stays 0.14 V or more under the level, and the pair takes less than 2% of its current. The boost raises the master's Gm as V_TUNE rises, as the triode device does, so it adds to K_vco at slow_hot. The master's nonlinear conductance runs from vbn too, and its tail takes a share from a local Vgs/R branch that the boost does not reach, so the master's amplitude at code 8 stays in its window at slow_hot (doc/notes/slow-hot-tuning-range.md).

## Control logic

micora_ctrl (rtl/micora_ctrl.sv) is synthesisable SystemVerilog placed beside the analog blocks. It has three jobs. It holds the trim code: while en is low the register loads the trim pins on every reference edge, and from the synchronised release of en it keeps that code, so a tester that changes the code pulses en low and waits for lock. It raises lock: the VCO domain counts the master's edges in a Gray counter, the reference domain samples that count through a two-flop synchroniser, and every window of 16 reference cycles takes the number of edges in it. Two windows in a row within one count of 16 raise lock, and a window outside that drops it. It clears lock when the reference stops: the reference toggles a flop on its falling edge, the toggle crosses into the VCO domain through two flops, and eight VCO edges without a new toggle clear lock and hold the reference domain's detector in reset until the reference returns. The toggle moves on the falling edge because the PFD lines up the rising edges of ref and fb once the loop is locked.

With the master already at 2 MHz, lock rises on the 51st reference edge after en (25 us after en in the top bench, where en rises at 2 us and the pin at 27.0 us), when the first window after the release reads short, or one window (16 edges) earlier when the master already runs within one count in it. Whether the first window reads short depends on when the master's count starts and how fast the master runs in that window; a master still settling raises it later. When the reference stops, lock falls on the tenth VCO edge after its last edge, since the synchroniser adds two edges to the eight (doc/notes/lock-clear-time.md).

In the whole-circuit bench the logic runs under Icarus inside ngspice through d_cosim, with one input vector ({trim3..trim0, fb, ref, en}) and one output vector ({code3..code0, lock}) (rtl/micora_ctrl_cosim.sv). Bridges at half the supply stand for the logic's input and output cells, and the master's clock reaches it through two inverters, as it reaches the PFD (doc/notes/logic-vco-input-slew.md). The flow bench takes the block through the kit's OpenROAD flow on sky130hd and times the routed result in OpenSTA at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, the nearest beyond the macro's own range, with a 5% derate. The reference is timed at 500 ns and the VCO domain at 200 ns, faster than the master can run with V_TUNE at the top of the pump's range.

## Model

model/micora_filter.va is the filter as the equations of its nodes, compiled by OpenVAF and run in ngspice. Each of the six differential nodes (nodes 1, 2 and 3 of I and Q) has its capacitance and the currents of the cells on it. A cell of k units gives k gu vl tanh(v / vl), delayed by tau (the excess delay, here a small lead), where the unit's Gm follows the tuning law gu = gm1 g / (2 g + gm1) and g = kp (V_TUNE - vth) is the triode device's conductance (with a smooth knee at threshold), and it adds k cin to its input node and k cout and k go to its output node. The master module gives the master's frequency 5 gu / (2 pi cm8 (1 + cm_step (code - 8))) and drives V_TUNE until that frequency is 2 MHz, so the operating point of a deck is the locked V_TUNE.

The model bench fits every parameter at the corner it is given, in the same run. The unit cell (biased by the bias block, its outputs held at vcm) is swept over V_TUNE at 2 MHz for its Gm, phase, input and output admittance, and the tuning law is fitted to the Gm. A DC sweep of the same cell over +-0.3 V of input gives vl, the level at which its current limits. The node capacitances are read from the capacitors that the whole netlist instantiates, the extracted core's included: what lies across a node plus a quarter of what each side carries to other nets. cm8 and cm_step come from the master's locked V_TUNE at codes 0, 8 and 15. The bench then compares the model's centre frequency with the transistor filter's on the same held V_TUNE (code 8's), and also prints both image rejections and ripples. The dies bench fits the same parameters at tt, measures the unit's Gm mismatch and the MIM unit's from 24 instances of each in one Monte Carlo run, draws 200 dies (each k-unit cell with sigma/sqrt(k), each capacitor likewise) and runs the production trim procedure of micora/trim.py on each die through the model.

The model has no noise, and one tanh cannot follow both the unit's nearly linear start and its hard stop when a cascode runs dry: fitted over the whole sweep it overstates the IM3 at 30 mV by 16 to 20 dB, and with vl taken from the cubic term near zero it comes within 1.6 to 2.5 dB of the transistors (doc/model-records.md). It leaves out the master's amplitude and its effect on frequency, the ripple filter's offset between the master's and the filter's V_TUNE, and mismatch in anything but the cells' Gm and the node capacitors.

## Benches

| Bench | Kind | What it does |
|---|---|---|
| top | deck | whole circuit from a 1 us supply ramp, micora_ctrl included; en at 2 us; lock with no tone until 60 us, a quiet window from 54 us, then +2 MHz and -2 MHz tones of 50 mV, ending at 76 us |
| cmfb | deck | the whole filter and master with every CMFB loop of nodes 1, 2, 3 and the master's I node broken in turn, worst margin |
| bias | deck | start-up of the bias currents into their windows after supply ramps of 1 us and 1 ms |
| noise | command | .noise of the filter at the V_TUNE of the master's staircase (its .noise deck on Sparse 1.3, which ngspice needs for .noise) |
| im3 | command | two positive-frequency tones at 1.9 and 2.1 MHz, 30 mV each, at the V_TUNE of the master's staircase |
| trim | command | the production trim at 27 C and 1.8 V, then the response at the corner's own condition with the code held |
| core | command | the extracted master at code 8 against extracted resonator 2, V_TUNE held |
| model | command | the model's parameters fitted at the corner, and its centre against the transistor filter's on the same V_TUNE |
| dies | command | 200 dies on the model at tt, trimmed by the production procedure, with mismatch measured on transistors |
| logic | command | micora_ctrl's self-checking testbench and its reset test under Icarus |
| flow | command | micora_ctrl through the OpenROAD flow on sky130hd, slack at the slow and fast corners with a 5% derate, route violations |

The command benches find the locked V_TUNE of a trim code from a staircase of held V_TUNE on the master alone: the master runs on three levels 12 mV apart and V_TUNE is interpolated where it runs at 2 MHz. The trim bench then runs the whole loop once at the chosen code for 16 us, started from that V_TUNE with the reference's first edge lined up with the master's first (doc/notes/closed-loop-check-start.md), and fails unless the master ends locked within 1 mV of it, with no illegal PFD transition. Every bench of the models configuration simulates the core (the master and resonator 2) as make layout's C-only extraction with merged fingers, and every deck runs on KLU. Every deck writes the netlist in one order, so a mismatch sample draws the same devices in the staircases, the closed loop and the filter runs.

The definitions are those of the measurement code in micora/measure.py. Image rejection is the I output's gain at +2 MHz over its gain at -2 MHz; in the top bench the quiet window's 2 MHz phasor is first subtracted from each tone window, since the reference and the master are coherent with the tones. The centre frequency is the mean of the two frequencies where the positive-frequency response is 3 dB below its peak, and the ripple is its spread from 1.0 to 3.0 MHz. Noise is referred per input port: the I output's density over the root mean square of the gains at +f and -f, which returns the source resistors' own 5.75 nV/sqrt(Hz) when only they are noisy. Lock time is the last moment that V_TUNE at the filter, sampled once per reference period, leaves a 1% band around its final value. VCO start-up is read as the time from power-up until the master's amplitude stays within 10% of its final value, because the kick starts the oscillation from above that amplitude.
