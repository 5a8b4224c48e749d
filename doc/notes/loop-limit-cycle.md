# Tuning loop wandering in a limit cycle

Status: first cut; the loop was sized again (doc/loop.md).

The first closed loop used the planned 2.5 uA pump with 70 kohm, 40 pF and 2 pF. At tt the master's K_vco near lock is 6 to 8 MHz/V, so the I R step of a pump pulse (0.175 V) moved the VCO by 1.0 to 1.4 MHz, more than half the reference frequency. During acquisition the pulses were 100 to 500 ns long, and the loop wandered between 1.1 and 2.3 MHz for the whole 80 us of the first whole-circuit run, never entering the 1% band.

The pump now runs 0.63 uA each way and R is 140 kohm (C1 and C2 unchanged). The step moves the VCO by about 0.5 MHz, the crossover is near 100 kHz (fref/20) and the damping about 0.9. Part of the wandering was also a simulation fault, described in pfd-time-step.md.
