# Common mode stable at one node, unstable in the whole filter

With the second-cut unit, the common-mode loop of node 1 alone (drivers' inputs at vcm, readers closed on their own outputs) kept 55 degrees at tt. In the whole filter and master, with every CMFB loop of node 1 broken at once and the rest closed, the same loop had -28 degrees, and a transient of that netlist after a 1 uA common-mode kick grew into a ±250 mV common-mode oscillation near 9 MHz, with the I and Q nodes in antiphase.

Cause: near the CMFB crossover a node's common mode is held only weakly, and the cross-coupling and ladder cells pass input common mode to their outputs (0.7 uS per unit at DC and 9 uS at 40 MHz, through the source nodes' capacitance). With a common-mode current injected at node 1, Q node 1 moved 0.57 times as much at 40 MHz and 1.4 times at 63 MHz. Two further losses of phase came from the CMFB itself: long sense devices (W 1 L 4) put a pole near 35 MHz at the pair's common source, and a gain-4 mirror from 0.25 uA a diode put one near 66 MHz.

Fix: short mirror (L 0.5) at 0.45 uA a diode with a gain of 2.5; sense devices in weak inversion (W 2 L 1); 1.2 uA of steering instead of 2 uA, which lowers the crossover; 0.59 pF common-mode capacitors (MIM to vss) on each side of nodes 1 and 2, given up by their node capacitors. The cmfb bench now breaks the loops of nodes 1, 2, 3 and the master's I node in the whole filter and master and prints the worst margin: 53.7, 55.0 and 54.1 degrees at slow_cold, tt and fast_hot (`signoff sim signoff/micora.toml cmfb --corner ...`, commit 652285e). A start-up of that netlist from a 1 us supply ramp settles every node within 7 mV of vcm by 4 us at slow_cold and tt.
