# Master amplitude spread 20 to 66 mV over the corners

The master's amplitude is set where the cross-coupled pair of the nonlinear conductance, which
compresses, meets the degenerated diode pair. Its net small-signal conductance is only a few percent
of either side, so the amplitude follows every ratio between them. With the second-cut unit cell and
bias and a vbn tail, `python3 bench/design/kvco.py` (master alone with the real bias and the slicer,
V_TUNE at the 2 MHz point, commit 9d4dd47) gave 20.0 and 24.3 mV at slow_cold (codes 0 and 15), 41.3
and 44.0 mV at tt and 64.0 and 65.5 mV at fast_hot, against the window of 30 to 45 mV. On the first
cut's unit cell it gave 13 to 16 mV at slow_cold (still decaying), 33 to 36 mV at tt and 55 to 57 mV
at fast_hot.

The amplitude is steep in the pair's tail current. At code 0, 11% more tail took slow_cold from 20
to 46 mV, and 9% less took fast_hot from 64 to 36 mV. A vbn tail rises 96% from slow_cold to
fast_hot, far more than the conductances it has to balance. The tail is now a blend of a vbn mirror
and a local Vgs / R share (a low-threshold nfet's Vgs across res_high_po, which rises only 28%), sized
from the currents of an operating point at each corner so that the blend rises 67%. A first blend
that left the tt tail 7% low lost the amplitude at every corner (3 to 13 mV), which shows how little
margin this balance has.

With the blend (`python3 bench/design/kvco.py` at commit df776c0):

| corner | code | amplitude (mV) | settled within 5% after en (us) | frequency change, 30 to 45 mV (%) |
|---|---|---|---|---|
| slow_cold | 0 | 37.7 | 5.2 | 0.46 |
| slow_cold | 15 | 41.0 | 5.4 | 0.77 |
| tt | 0 | 39.0 | 5.1 | 0.04 |
| tt | 15 | 41.7 | 5.2 | 0.21 |
| fast_hot | 0 | 32.0 | 6.3 | -0.23 |
| fast_hot | 15 | 34.8 | 6.4 | 0.02 |

The amplitude is inside the window and settled within 10 us at every corner and both codes. The
frequency change across the window is over 0.3% at slow_cold; it comes from the unit cell's
compression, not from the amplitude control. The last column is extrapolated from a second run with
1 uS across each node.

The balance is still a small difference, so a few percent of mismatch between the pair's tail and the
diode pair moves the amplitude by tens of percent; the mismatch samples have not been run. A robust
fix needs more nonlinearity at this amplitude (the pair driven through a gain stage of about three, so
that it saturates near 40 mV and the amplitude follows its tail current times a resistor) or an
amplitude loop.
