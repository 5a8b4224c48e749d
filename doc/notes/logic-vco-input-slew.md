# micora_ctrl's VCO clock input too slow for the standard cells

The flow bench's first run constrained micora_ctrl's vco_clk with the slicer's own edges (3 ns), and
the routed block reported one design-rule violation: the transition at the clock input's buffer
exceeded the 1.5 ns that the sky130hd cells allow. No row judges that count, but a clock pin driven
that slowly is out of the cells' characterised range.

## Cause

The slicer's output stage is deliberately slow (doc/notes/pfd-slow-latches.md), and the logic took its
clock straight from that node.

## Fix

The macro passes fb to the logic through two of its inverters, as it already does for the PFD
(cells/micora.spice), and the flow's constraints give vco_clk a 1 ns transition. The flow bench then
reported no design-rule violation (`signoff sim signoff/micora.toml flow` with the constraint of commit 94eb977).
