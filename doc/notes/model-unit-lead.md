# The unit's excess phase is a lead, which the model refused

The model gives every cell an excess delay tau, read from the phase of the unit's Gm at 2 MHz, and its
first version took tau to be a lag (tau of zero or more). On transistors the unit leads: +0.30 degrees
at tt (tau = -0.42 ns), +0.37 at slow_cold and +0.27 at fast_hot at the locked V_TUNE, so the first
model bench stopped with "model parameter tau must not be negative" and ngspice reported the
parameter out of bounds.

## Cause

The 59 fF lead capacitor across each unit's degeneration (cells/transconductor.spice) was sized to
cancel the lag of the source nodes, and it slightly overshoots: at tt the unit reads +2.7 degrees at
1.05 V, falling to -0.1 degrees at 1.6 V.

## Fix

tau may take either sign in model/micora_filter.va and micora/model.py; a lead is a negative delay.
With it the model's image rejection and ripple at tt read 36.66 dB and 1.11 dB against the
transistors' 36.64 dB and 1.09 dB on the same V_TUNE (the model bench at tt on the circuits of
commit 9dccb28).
