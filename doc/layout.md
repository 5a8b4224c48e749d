# Core layout

The core (micora_core) is the master VCO drawn beside resonator 2, so that the master copies the filter's node 2 with matched units and capacitors. One Magic script, layout/micora_core.tcl, draws it from the kit's device generators and wires it itself. `make layout` writes build/layout/micora_core.gds (git-ignored) in about a minute, and `signoff run signoff/micora_core.toml` checks it.

![Core layout](micora_core.png)

The figure is made by layout/plot.py from that GDS (`klayout -zz -r layout/plot.py -rd gds=build/layout/micora_core.gds -rd png=doc/micora_core.png -rd size=1000`). The unit rows are at the bottom, the capacitor array at the top left and the trunks at the left edge.

## Rows

Every transistor sits in a row of tiles on one channel of horizontal met3 tracks, one track per net. NMOS devices stand below the channel on a substrate tap rail, PMOS devices and the phase-lead capacitors above it in an n-well between two well tap rails, and a substrate guard ring closes on the bottom rail. Each device's gate, drain and source leave on vertical met2 stubs to their tracks. NMOS stubs lie on a 1 um grid and PMOS stubs on the same grid shifted by 0.5 um, so stubs from the two sides never meet. The device sizes are the table at the top of the script, copied from the schematics.

A transconductor of k units is k tiles on the same tracks, one unit each, so the fingers are repeated exactly as the schematic's `units` multiplies them. The phase-lead capacitor is cut into one piece per unit, each 5.3 um by (5.45 k - 0.15)/k um, which keeps the schematic's area within 1% for k from 1 to 6.

| Row | Tiles, left to right | Purpose |
|---|---|---|
| 0 | A B B A A D B B A B A | A: master Q to I integrator, B: resonator 2's, D: one unit of the master's I input dummy |
| 1 | the same for the I to Q integrators, D from the Q input dummy | |
| 2 | O I O I ... O | the master's I dummy loads, O: output dummy, I: input dummy |
| 3 | the same on the Q node | |
| 4 | two nonlinear conductances | amplitude control of the I and Q nodes, each with its two 116 um Vgs / R resistors laid along the row |
| 5 | en inverter and start-up kick, slicer dummy on Q | |

In rows 0 and 1 each master integrator and its resonator 2 counterpart take five of the eleven places, at positions whose sums are equal (0, 3, 4, 8, 10 and 1, 2, 6, 7, 9), so the two share one centroid with a dummy-load unit at the centre.

Every node track has an empty slot on each side and a vss shield beyond, in the same pattern for a master node and its resonator 2 counterpart. A row that carries a master node also carries the counterpart as a plain wire of the same length, so the two see the same wiring. The shields keep the master's swing off resonator 2: the extracted coupling from each master node to resonator 2's nodes is about 20 fF.

## Capacitor array

The node capacitors are cut into ten equal pieces per node in the schematics (resonator and master VCO), 30 um wide. Each piece past the first adds 11.4 fF of edge, so the pieces give up 0.1888 um of length each to keep each node's total. The array has ten columns and nine rows:

| Row | Contents |
|---|---|
| ring | dummies, both plates on vss |
| trim | bits 3 to 0 of the in side, bits 0 to 3 of the qn side, each switch under its capacitor, dummies at the ends |
| nodes, five rows | `a c b d d b c a` and `b d a c c a d b` alternately (a, b: resonator 2's I and Q pieces, c, d: the master's), dummies at the ends |
| trim | the same for the ip and qp sides |
| ring | dummies |

Each group of ten pieces has two pieces in every node row, mirrored about the array's vertical centre line, so all four groups share the array's centroid. Each capacitor drops its two met4 terminals onto the met3 tracks of the channel below its row. The trim switches sit under their own capacitors because an open switch's node wiring shunts the open bit to ground: with the switches in a separate row, each switch node carried 110 to 220 fF and the open bits at code 8 slowed the master by about 1%. Under their capacitors the switch nodes carry 20 to 90 fF.

## Trunks and ports

Every net that leaves its row runs down a vertical met4 trunk at the left edge, reached from each row by its met3 track and a via3. Every port of micora_core is labelled on its trunk in the top cell.

## Checks

| Check | Result |
|---|---|
| DRC (Magic and KLayout) | clean |
| LVS (Magic and netgen) | 311 devices and 23 ports match |
| Extraction | C only |
| Layout fault | one master capacitor piece drawn at half length, caught by LVS |

The core bench (bench/core.py) runs the extracted core at trim code 8 with V_TUNE held where resonator 2 resonates near 2 MHz (1.10, 1.12 and 1.13 V at tt, slow_cold and fast_hot). It finds resonator 2's resonance as the peak of the impedance across its I node in an .ac sweep, with the ladder's six input and six output units on each node as schematic transconductors. The master's frequency comes from the zero crossings of the last 5 us of a 16 us transient. The ladder's own wiring, which the filter adds to node 2, is not in this bench. A first version found V_TUNE from two sweeps and a straight line, but the curve bends too much at fast_hot for one step, and the extra operating points cost 40 s a corner.

| Corner | V_TUNE (V) | Resonator 2 (MHz) | Master (MHz) | Master amplitude (mV) | Difference (%) | Schematic (%) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 1.10 | 2.0209 | 1.9618 | 44.8 | -2.92 | -1.34 | 143 |
| slow_cold | 1.12 | 1.9684 | 1.8965 | 32.9 | -3.65 | -1.02 | 144 |
| fast_hot | 1.13 | 2.0095 | 2.0044 | 59.2 | -0.26 | -0.14 | 111 |

The extracted figures come from `signoff run signoff/micora_core.toml` at commit 42e280a, which passed every check. The schematic column is the same bench on the schematic core (`signoff sim signoff/micora_core.toml core --corner CORNER --schematic`). The row allows -8% to +7%. The layout moves the master down against resonator 2 by a further 0.1% to 2.6%. About 0.5% of that is the open trim bits at code 8, whose switch nodes still carry 20 to 90 fF, and the rest is the master's extra wiring to its dummy loads, its nonlinear conductances and the start-up kick. The spread over corners follows the master's amplitude more than its capacitance.

Extracted, each node of resonator 2 carries about 1.3 pF of wiring and each master node about 1.6 pF, summed over every neighbour. About 0.39 pF of each is the wiring between the two plates of the node's own capacitor. That is far above the 315 fF that resonator 2's schematic gives up, mostly because each unit row is about 850 um long, so node 2 of the filter will sit well below nodes 1 and 3 until the allowance or the rows change.
