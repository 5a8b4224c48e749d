# Pump reference had no headroom at slow_cold

The pump's current was first made from the Vgs of a standard nfet (W 8 L 1, then W 0.5 L 4) across a
res_high_po, with the follower drawing that current from the reference pfet diode. At slow_cold the
diode needs about 1.16 V across it at 2.5 uA, which left the reference node at 0.54 V, level with the
Vgs node, so the follower had no drain voltage. The loop then sat with its gate at VDD and its sense
device starved (3 nA), and Vgs read 0.538 V for both sizes, set by the resistor rather than the device.

The sense device is now an nfet_01v8_lvt in weak inversion, with Vgs of 0.48, 0.43 and 0.38 V at
slow_cold, tt and fast_hot. The follower keeps 70 mV at slow_cold and the loop regulates at every
corner (`python3 bench/design/blocks.py charge_pump`, figure vgs_v).
