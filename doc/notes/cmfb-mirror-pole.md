# Common-mode loop with 31 degrees of phase margin

The first CMFB steered its current through pfet mirrors of W 1 L 4. Their gate capacitance (about 0.1 pF per unit) against the diode's 5 uS put a pole near 8 MHz, while the common-mode loop crossed over at 22 MHz with 60 dB of gain. Node 1 showed 31 degrees of phase margin with every CMFB loop on it broken at once.

The mirror devices are now W 0.42 L 1.7 (the same W/L, one sixth of the gate area), and the sense pairs went from W 2 L 1 to W 0.5 L 4, which lowers the loop gain to 53 dB. The margin is 70 degrees at tt, 80 at slow_cold and 68 at fast_hot, with an ideal bias in a design run.
