# PFD latches slowed for the loop's 2 ns step

The first PFD used minimum-size NAND latches with edges of 50 to 150 ps. At the benches' 2 ns step
ngspice stepped over those edges, because a swing of a few fC passes its charge-based truncation
test, and a latch could land in the wrong state. In the master loop at tt and code 8 the
illegal-transition count (`pfd_illegal_transitions` in the measurement library) found 2 such
transitions in 40 us with the first PFD.

The latch gates of both flip-flops and the reset NAND are now W 0.42 with nfets at L 4 and pfets at
L 2, which gives their nodes edges of 5 to 15 ns. The clock buffers stay fast, so a flip-flop's
internal loop cannot race a falling clock, which had set dn on the feedback's falling edge before.
The reset now holds both outputs high for 25 to 33 ns at zero phase error, so both pump currents
are fully on before it ends. With the final pump (about 1 uA each way) and its output held at 1.3 V,
`python3 bench/design/blocks.py pfd` gives:

| corner | up and dn width at zero phase (ns) | charge per cycle at zero phase (fC) | gain between -2 and +2 ns (uA) |
|---|---|---|---|
| slow_cold | 33.4, 33.2 | 4.1 | 1.04 |
| tt | 29.0, 28.7 | 0.7 | 1.13 |
| fast_hot | 25.2, 24.9 | 0.0 | 1.23 |

The gain near zero is the pump current or more, so there is no dead zone.

The slicer's output stage is long-channel too (L 1 and L 2), with 24 to 42 ns of delay
at 30 to 100 mV of input and a duty cycle within 2% of 50% over the corners.

The loop was run from power-up with `bench/design/loop_lock.py CORNER 8 STEP 40` (master core,
slicer, PFD, pump and loop filter with the real bias; unit cell of the first cut):

| PFD | corner | step | illegal transitions | lock (us) | master over the last 5 us (MHz) | V_TUNE drift (mV) | V_TUNE, 1 us mean at 40 us (V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| first | tt | 2 ns | 2 | 19.6 | 1.99995 | 0.10 | | 87 |
| slow | tt | 2 ns | 0 | 16.6 | 1.99906 | 0.29 | 1.0626 | 84 |
| slow | tt | 0.25 ns | 0 | 18.1 | 2.00009 | 0.11 | 1.0641 | 434 |
| slow | fast_hot | 2 ns | 0 | 11.6 | 2.00004 | 0.11 | | 94 |
| slow | slow_cold | 2 ns | 0 | not locked | | 3.9 | | 84 |

At tt the 2 ns run and the 0.25 ns run lock to the same state. The 1 us means of V_TUNE agree within
1.5 mV over the whole record, and the feedback edge sits 0 to 0.3 ns after the reference against 1.5
to 1.7 ns at the fine step. The 2 ns step therefore stays. At slow_cold the first cut's master
amplitude decays from 29 to 8 mV over the run and the loop chases it, so it is not locked at 40 us;
that is the amplitude fault of the first cut, not the PFD.

The longer pulses cost ripple: with the pump's up and down currents 25% apart, V_TUNE at the filter
carries about 4.9 mV peak to peak at the reference rate at tt, against the plan's 1 mV.

The comparison was repeated on the second-cut unit cell with the final pump and loop filter (tt,
code 8, `bench/design/loop_lock.py tt 8 STEP 40`):

| step | illegal transitions | master over the last 5 us (MHz) | V_TUNE drift (mV) | vtune_f, 1 us mean at 10 / 20 / 30 / 40 us (V) | feedback after reference at 20 / 30 / 39 us (ns) | CPU (s) |
|---|---|---|---|---|---|---|
| 2 ns | 0 | 2.00023 | 0.42 | 1.3211 / 1.3262 / 1.3226 / 1.3239 | 18.8 / 4.9 / 1.8 | 137 |
| 0.25 ns | 0 | 2.00074 | 0.10 | 1.3228 / 1.3262 / 1.3243 / 1.3239 | 18.5 / 5.7 / 2.3 | 618 |

The two runs follow the same trajectory within 2.4 mV and 0.8 ns and end at the same V_TUNE, so the
2 ns step stays for every bench that runs the PFD. (Their lock_time readings, 18.1 and 8.6 us, differ
because that figure takes the last single sample of vtune_f as its final value.)
