# Master lock runs that had not settled in the trim bench

Status: first cut; the trim bench now takes V_TUNE from staircases of the master and checks one closed loop.

In the CI run of commit 4eabeb0 the trim bench's 40 us power-up locks did not all settle, although the top bench locks at every corner (10.6, 18.6 and 34.1 us). The bench prints the largest drift of V_TUNE over the last 5 us of its locks:

| run | lock_drift_max_mv | what the records show |
|---|---|---|
| tt | 12.4 | code 7 slipped a cycle at about 30 us and was still moving at 40 us |
| slow_cold | 27.7 | codes 4 to 8 were still acquiring at 40 us (the pump gives 0.44 uA there) |
| tt, mismatch sample 1 | 51.3 | the loop wandered |
| tt, mismatch sample 2 | 59.0 | the loop wandered between 1.88 and 2.5 MHz |

A code read before its lock settles gives a wrong V_TUNE to the filter run, so the search can choose the wrong code, and the figures of those runs (the centre error of 4.09% at slow_cold among them) say as much about the loop as about the trim. The cause is the loop itself: the same ringing at the crossover that a 43 mV master amplitude made worse (vco-amplitude-loop-ringing.md) is still there at 34 mV, and the slow corner's lower pump current stretches acquisition. The loop's damping and the master's amplitude regulation are the next stage's first work. The affected rows stay open in signoff/pending.
