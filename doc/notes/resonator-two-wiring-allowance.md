# Resonator 2 slowed by the core's wiring

Status: resolved. The allowances below are in the schematics and the layout script, and the models configuration simulates the extracted core (doc/layout.md, Allowances).

With resonator 2 giving up only node 2's unit parasitics and its loads outside the core (661 fF differential, as resonators 1 and 3 give up theirs), the extracted resonator 2 resonated 8.9% below a schematic resonator 2 at the same V_TUNE: 1.868 MHz against 2.0515 MHz at tt and 1.32 V (`signoff sim signoff/micora_core.toml core --corner tt` at commit 9b2c4a4, with node 2's outside loads in the bench). Both carried the same ladder units and outside loads, so the difference is the core's own wiring, about 890 fF differential on each node of resonator 2 and about 1020 fF on each master node, summed over neighbours with the node's complement counted whole and every other neighbour at half. Each unit row is about 850 um long, and each node track runs the full row between its gaps and shields.

In the whole filter this would have put node 2 about 9% below nodes 1 and 3. Shortening the rows would have meant redrawing the interdigitation, so the allowances now take the extracted wiring: resonator 2 gives up 1520 fF and the master 1505 fF. The master's figure also holds its nonlinear conductance and slicer loads, and both were set so that the core bench reads resonator 2 within about 1% of the schematic reference and the master within 0.5% of resonator 2 at the three corners. Every change to either figure is copied into the layout script's allowances, or LVS fails on the capacitor areas.

The extracted capacitances are fixed, while the MIM follows the cap corner, so the reference difference moves by about 1.3% between slow_cold and fast_hot.
