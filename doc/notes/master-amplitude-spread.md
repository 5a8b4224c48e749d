# Master amplitude spreads 20 to 66 mV over the corners

The master's amplitude is set where the cross-coupled pair of the nonlinear conductance, which
compresses, meets the degenerated diode pair. Its net small-signal conductance is only a few percent
of either side, so the amplitude moves with every ratio between them. With the second-cut unit cell and
bias, `python3 bench/design/kvco.py` (master alone with the real bias and the slicer, V_TUNE at the
2 MHz point, commit 9d4dd47) gave:

| corner | code 0 amplitude (mV) | code 15 amplitude (mV) | settled after en (us) | frequency shift, 30 to 45 mV (%) |
|---|---|---|---|---|
| slow_cold | 20.0 | 24.3 | 10.6, 9.8 | 0.40, 0.72 |
| tt | 41.3 | 44.0 | 4.6, 4.7 | 0.01, 0.23 |
| fast_hot | 64.0 | 65.5 | 2.8, 2.9 | -0.05, 0.12 |

The plan's window is 30 to 45 mV, settled within 10 us of en, with less than 0.3% of frequency
change across it. tt meets it; slow_cold and fast_hot do not. On the first cut's unit cell the same
bench gave 13 to 16 mV at slow_cold (still decaying at 16 us), 33 to 36 mV at tt and 55 to 57 mV at
fast_hot.

The amplitude is steep in the cross-coupled pair's tail current. At code 0, 11% more tail current
took slow_cold from 20 to 46 mV, and 9% less took fast_hot from 64 to 36 mV. The bias lines rise 87%
from slow_cold to fast_hot, so the tail current, and with it the net conductance, moves far more than
that. A blend of the vbn tail with a local Vgs / R share (which rises only 15%) was tried: the mix that
first-order arithmetic called for left 3 to 13 mV at all three corners, because 7% less tail current
at tt was already enough to lose the margin. It was taken back out.

Trimming currents does not make this robust, because at 30 to 45 mV the pair works at a third of its
2 n V_T scale, where both sides are nearly linear and the amplitude follows the square root of a small
difference. A fix needs either more nonlinearity at this amplitude (the pair driven through a gain
stage of about three, so that it saturates near 40 mV and the amplitude follows its tail current times
a resistor) or an amplitude loop that compares a detector with a reference of the same structure and
sets the tail. Neither has been built.
