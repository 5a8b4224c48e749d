# Finger-by-finger extraction slowed every run of the extracted core

With the drawn core in the models configuration, the benches simulate the core's C-only extraction
in place of its schematic. Magic's extraction without merging writes every finger as a device of
its own: 2,020 transistor and capacitor instances, against 412 once parallel fingers are merged,
beside the same 4,128 wiring capacitors. A staircase of the master at tt (three V_TUNE levels,
14.7 us, the noise bench's first staircase) took 57.1 s of ngspice analysis time on the unmerged
netlist and 24.6 s on the merged one, both under KLU (scratch runs of 2026-12-22 on the layout of
commit 4b70816, with the unmerged netlist from layout/extract.tcl with `merge none`).

## Cause

ext2spice writes each finger of a transconductor unit, each unit of a k-unit cell and each of the
ten pieces of a node capacitor as its own instance, and ngspice evaluates the model of every one at
every step. Parallel fingers of one size on the same nets are one device to the circuit.

## Fix

`make layout` runs its own extraction after drawing: layout/extract.tcl (flatten, extract, C only,
`ext2spice merge conservative`, cthresh 0) and layout/merge_fingers.py, which names the subcircuit
micora_core, puts the ports in the schematic's order and writes the kit's `mult=k` beside Magic's
`M=k`. The kit's models use mult only in the mismatch term, which they divide by sqrt(W L mult), so
without it a merged device would draw one finger's mismatch for all of its fingers. Both
configurations name build/layout/micora_core.spice as the core's `extracted` netlist, and signoff
matches it against the schematic before any bench runs.

Merge conservative joins only devices of the same type and size whose terminals are the same nets.
The two netlists are not quite the same circuit: in the same staircase the master ran 0.035% faster
on the unmerged netlist near 2 MHz (1.99287 against 1.99217 MHz at 1.30 V) and 0.06% at 2.23 MHz,
27 Hz apart at 1.70 MHz. The merged devices carry one set of drain and source areas for all their
fingers, which is the likely cause; that was not checked. The difference is a small fraction of
the 1% trim step, and the master and resonator 2 are merged alike.
