# Passband ripple of 1.5 to 2.0 dB from the cells' excess phase

The first complex filter showed 1.50 dB of ripple from 1.0 to 3.0 MHz at tt with its centre at 2.07 MHz, and 2.01 dB with the centre at 1.96 MHz, against 0.97 dB for the ideal ladder. The upper ripple peak stood 0.9 dB above the lower one. The unit cell lagged by 0.48 degrees at 2 MHz, and the lag grows with absolute frequency, so the ladder's gyrators were Q-enhanced more at the upper band edge.

Two changes brought the lag to 0.06 degrees. The PMOS cascodes went from L 0.5 to L 0.25, which moved the fold-node pole up (0.37 degrees). A MIM capacitor of 59 fF per unit across the triode device gives phase lead that cancels most of the lag from the source nodes. The ripple is now 0.97 to 1.03 dB at tt, the ideal ladder's figure.
