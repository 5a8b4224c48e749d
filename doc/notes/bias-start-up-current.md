# A bias that ran only on its start-up current

The first attempt at a temperature-flat bias put a resistor (Rgs) across the constant-gm core's diode, so that the core would draw a Vgs/R share. The operating point gave tails of 5.2, 4.6 and 6.1 uA at tt, slow_cold and fast_hot, within 11% of tt. It was false: the start-up node st sat at 0.67 V and the start-up device fed 1 uA into pg. The 1 us and 1 ms ramps of the bias bench then settled to different currents (6.2 and 7.1 uA at tt).

Cause: a resistor across the diode takes current out of XMna, which lowers the loop gain of the constant-gm core; below a ratio of four between the two nfets' current densities the core has no operating point of its own. Gated from ng, the start-up device's sensing nfet stayed in weak inversion and never turned it off. With the start-up device turned off by a transient, the core alone gave 4.2 uA at tt and 1.8 uA at slow_cold.

Fix: the constant-gm core is back as it was, and the temperature-flat current comes from a separate Vgs/R loop (XMc3, XMc4, Rc) run from a copy of the core. Its pfet diode is a low-threshold device, because a pfet_01v8 diode (1.3 V at -40 C) above XMc4 and Rc needs more than 1.71 V. The bias bench reads the currents of probe devices against windows, so a start-up device left on or a dead core fails it. Figures: `signoff sim signoff/micora.toml bias --corner tt` (also slow_cold, fast_hot), commit 69f236a.
