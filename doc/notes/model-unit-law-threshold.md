# The model's unit law fitted 0.9% low at slow_cold's lock

The first model bench swept the unit cell from 0.25 V below the master's locked V_TUNE at code 8 to
0.3 V above it and fitted Gm = gm1 / (2 + gm1 R) with 1/R = kp (V_TUNE - vth). At slow_cold
(`signoff sim signoff/micora.toml model --corner slow_cold`, on the circuits of commit 9dccb28 with the
sweep of that commit) the model's centre sat 1.14% below the transistor filter's on the same held
V_TUNE, against 0.57% at tt and 0.26% at fast_hot.

## Cause

slow_cold locks at 1.178 V and its fitted threshold is 0.871 V, so the lowest level (0.928 V) sat
60 mV above threshold, where the triode device leaves the square law that the fit assumes. Fitting
that point pulled the law 0.91% under the transistors at the lock itself (residuals of the seven
levels: -0.3, +1.8, -0.7, -0.9, -0.8, -0.2, +1.1%). Without it the residual at the lock was
-0.005% at slow_cold and under 0.01% at tt and fast_hot.

## Fix

The sweep starts 0.15 V below the lock (micora/characterise.py, UNIT_OFFSETS). Codes 0 and 15 lock
47 and 46 mV from code 8 at tt, so the sweep still covers every code and every die. The agreement after the fix is the figure of the CI run that the README names.
