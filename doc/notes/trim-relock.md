# Trim codes started from the previous V_TUNE cycle-slipped

Status: first cut; the trim bench now takes V_TUNE from staircases of the master and checks one closed loop.

The plan starts each later trim code from the previous locked V_TUNE, so that a code settles in about 15 us. The trim bench did this with .ic on V_TUNE, on the loop filter's hold node and on the master's nodes (a 60 mV offset to start the oscillation). At tt, code 6 started from code 4's 1.051 V and had not locked after 30 us: the master read 1.955 MHz at the end, and the loop slipped a cycle at 17 us while the kicked amplitude decayed from 61 to 34 mV. A 20 us relock at code 12 also ended 0.4% short. The search read equal tone amplitudes at codes 4 and 6 and would have picked the wrong code.

Each code now locks from power-up for 40 us, which the loop does reliably (18.6 us at tt in the top bench). The lock runs hold only the master, the bias and the loop, so a power-up lock costs about 4 CPU-minutes at tt against 3 for the 30 us relock. The trim bench prints the largest drift of V_TUNE over the last 5 us of its locks (lock_drift_max_mv), so a code that has not locked shows in the record.
