# Master kept running after the reference stopped

With the reference gone, the PFD sees only feedback edges and holds dn high, so the pump drains
V_TUNE until something stops it. Without a floor the master would stop below the triode turn-on
(no oscillation at 1.0 V at slow_cold and tt, nor at 1.1 V at fast_hot, at code 15) and the logic's
VCO-domain clear of lock could not fire.

The pump's down current is now steered away from vtune by a pair that compares vtune with 0.64 VDD
(half the current at 1.054, 1.098 and 1.129 V at slow_cold, tt and fast_hot; loop.md). The floor was
checked outside CI with `python3 bench/design/loop_lock.py CORNER 15 2 58 44` (58 us at fast_hot:
`... fast_hot 15 2 60 44`), which locks the master loop from power-up and stops the reference, low,
after 44 us. Code 15 is the slowest master at any V_TUNE.

| corner | locked at 44 us | V_TUNE at the stop (V) | V_TUNE 12 us later (V) | master 0 to 3 us after the stop | 11 to 14 us after |
|---|---|---|---|---|---|
| slow_cold | 2.00102 MHz, drift 0.56 mV, no illegal transitions | 1.33 | 1.060 | 1.3 MHz, 41 mV | 1.0 MHz, 34 mV |
| fast_hot | 2.00006 MHz, drift 0.15 mV, no illegal transitions | 1.41 | 1.135 | 1.3 MHz, 34 mV | 1.0 MHz, 34 mV |

These are the runs at commit b903254, with the nonlinear conductance's final tail. The master kept
running for the 14 to 16 us recorded, long enough for eight VCO edges, and its amplitude stayed within
33 to 41 mV. V_TUNE keeps creeping down through the steering pair's weak-inversion tail (0.15 uA of
down current is left at 1.0 V at slow_cold), so a reference that stays away for much longer than this
record can still take V_TUNE to the turn-on at slow_cold. With the earlier vbn tail the slow_cold
master fell from 23 to 14 mV over the same record.
