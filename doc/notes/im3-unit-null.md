# IM3 of -38.5 dBc at tt, 1.5 dB short of the row

Status: first cut; the second-cut unit is in unit-im3-slow-cold.md.

The im3 bench reads -38.5 dBc at tt with the master locked (V_TUNE 1.064 V): the tones leave the filter at 25.6 mV and the products at 1.7 and 2.3 MHz at 0.26 and 0.28 mV.

The unit cell's own two-tone IM3 (30 mV per tone through its DC transfer, ideal bias, tt) has a null where the triode device's expansion cancels the input pair's compression. The null sits near a Gm of 14 to 17 uS for triode widths from 1.5 to 6 um (attempt 1, a sweep of the triode width): a narrower device only moves it to a higher V_TUNE. At the filter's working Gm of 23 uS every width gives -46 to -48 dBc per cell, and the ladder's node gains and the cascade of cells bring that to -38.5 dBc at the output.

The null is set by the pair's gm, which near weak inversion follows its current rather than its width, so moving it to 23 uS needs about 25% more tail and branch current (4 to 5 uA). That would take the supply current from 2.38 mA to about 2.9 mA against the 3 mA row, and it was not tried in this stage. The row stays open in signoff/pending.

In the CI run of commit 4eabeb0 the row reads -49.9 dBc at fast_hot, -38.5 dBc at tt and -26.7 dBc at slow_cold. The slow corner is far worse than the unit-cell estimate and has not been examined yet. Its input pairs sit lowest there (vcm 0.906 V, thresholds highest), so a tail squeezed out of saturation by the signal is the first suspect.
