# Core layout

The core (micora_core) is the master VCO drawn beside resonator 2, so that the master copies the filter's node 2 with matched units and capacitors. One Magic script, layout/micora_core.tcl, draws it from the kit's device generators and wires it itself. `make layout` writes build/layout/micora_core.gds (git-ignored) and its extraction in about two minutes, and `signoff run signoff/micora_core.toml` checks it.

![Core layout](micora_core.png)

The figure is made by layout/plot.py from that GDS (the present one from the GDS that the CI run of commit 83966a3 drew) (`klayout -zz -r layout/plot.py -rd gds=build/layout/micora_core.gds -rd png=doc/micora_core.png -rd size=1000`). The unit rows are at the bottom, the capacitor array at the top left and the trunks at the left edge.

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
| LVS (Magic and netgen) | devices and 23 ports match |
| Extraction | C only |
| Layout fault | one master capacitor piece drawn at half length, caught by LVS |

The core bench (bench/core.py) runs the extracted core at trim code 8 with V_TUNE held where a schematic resonator 2 resonates near 2 MHz (1.32, 1.17 and 1.36 V at tt, slow_cold and fast_hot). Node 2 carries what the filter puts on it outside the core: the ladder's six input and six output units on each node as schematic transconductors, 200 fF of wiring per side and the common-mode capacitors. The master's I node carries the slicer's input stage, as its Q node carries the slicer dummy. Resonator 2's resonance is the peak of the impedance across its I node in an .ac sweep. A second deck finds the same peak for a schematic resonator 2 with the same allowance, which is where resonators 1 and 3 resonate: the reference. The master's frequency comes from the zero crossings of the last 5 us of a 16 us transient. It prints master_section_difference_pct (the row, -8% to +7%) and resonator_reference_difference_pct. Its figures in the CI run are in the README.

## Allowances

Extracted, each node of resonator 2 carries about 860 to 890 fF of differential wiring and each master node about 1000 fF, counting the node's complement whole and every other neighbour at half. Most of it lies along the 850 um unit rows. The node capacitors give it up: resonator 2 gives up 1520 fF (its units' parasitics, node 2's loads outside the core and the core's wiring) and the master 1505 fF (its units, its wiring and its nonlinear conductance and slicer loads), in the schematics and in the layout script alike, so LVS compares the same capacitor areas. With those allowances the core bench reads resonator 2 0.10% above a schematic resonator 2 that gives up only what resonators 1 and 3 give up, and the master 0.20% above resonator 2, at tt (`signoff sim signoff/micora_core.toml core --corner tt` on the tree of the commit that put the extracted core in the models configuration); the README gives the figures of the CI run at every corner.

## The extracted core in the whole circuit

`make layout` also writes build/layout/micora_core.spice, the core's C-only extraction with parallel fingers merged (layout/extract.tcl, layout/merge_fingers.py, doc/notes/extracted-core-fingers.md). Both configurations name it as the core's `extracted` netlist, so top, trim, noise, im3 and the core bench simulate the drawn core, and signoff matches it against the schematic first. The schematic's own wire loads on the master's ports are gone: the extraction carries them.
