# Tuning loop ringing with a 43 mV master amplitude

Status: first cut; master-amplitude-corners.md has the second cut.

With the nonlinear conductance set for about 43 mV at tt (diode pair W 14, degeneration W 2.3), the master loop at tt did not lock within 40 us. V_TUNE rang at about 100 kHz, the loop's crossover, with the master between 1.9 and 2.2 MHz, and the master's frequency was not a single-valued function of V_TUNE over the record. The same loop with the earlier sizes (W 20 and W 2.95, about 34 mV) locked at 2.000 MHz after 26 us, with the pump and loop filter unchanged. At the larger amplitude the transconductors compress more, so a step of V_TUNE moves the frequency again as the amplitude settles, which adds lag at the crossover.

The sizes are back to W 20 and W 2.95. The cost is a smaller slicer input (about 31 to 35 mV over corners), which the slicer still squares with a duty cycle within 0.5% of 50%.
