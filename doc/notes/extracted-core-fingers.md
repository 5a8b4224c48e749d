# The extracted core ran four to seven times slower than its schematic

With the drawn core in the models configuration, the benches simulate the core's C-only
extraction in place of its schematic. Signoff's own extraction of the core is flat with every
finger a device of its own: about 3,000 transistor and capacitor instances against the
schematic's few hundred, and its thousands of wiring capacitors. A staircase of the master on it
took 219 CPU seconds where the same staircase on the merged netlist below took 32 (the run of the
session of 2026-12-22 that first built the merged netlist; that working tree was lost before it
was committed, and the comparison was not repeated).

## Cause

Magic's ext2spice writes each finger of a transconductor unit, each unit of a k-unit cell and each
of the ten pieces of a node capacitor as its own instance, and ngspice evaluates the BSIM model
for every one at every step. Parallel fingers of one size on the same nets are one device to the
circuit.

## Fix

`make layout` runs its own extraction after drawing: layout/extract.tcl (flatten, extract, C only,
`ext2spice merge conservative`, cthresh 0) and layout/merge_fingers.py, which names the subcircuit
micora_core, puts the ports in the schematic's order and writes the kit's `mult=k` beside Magic's
`M=k`. The kit's models scale each device's mismatch by 1/sqrt(w mult), so without mult a merged
device would draw one finger's mismatch for all of its fingers. The result,
build/layout/micora_core.spice, has 412 devices and 4,128 wiring capacitors, and the
configurations name it as the core's `extracted` netlist; signoff matches it against the
schematic before any bench runs.

Merge conservative joins only devices of the same type and size whose terminals are the same
nets, so nothing in the circuit changes. In the lost session's comparison the master's staircase
frequencies on the two netlists agreed within 20 Hz at tt.
