# Master amplitude out of its window after the bias change

The master's amplitude is set where the compressing cross-coupled pair of the nonlinear conductance
meets the degenerated diode pair, and the net small-signal conductance is only a few percent of
either side. The cell had been balanced on the earlier bias, where vbn rose 96% from slow_cold to
fast_hot and the pair's tail was a blend of a vbn mirror and a local Vgs / R share. The second-cut
bias feeds vbn from a Vgs / R reference, so vbn now moves only a few percent over the corners. On the
integrated circuit the top bench then read 5.3 mV at slow_cold, 39.2 mV at tt and 45.7 mV at
fast_hot, and the VCO start-up row failed at both extreme corners.

## Cause

With vbn nearly flat, the blend no longer helped. The Vgs / R share fell 14% at slow_cold while a
vbn mirror fell 6%, so the pair's tail dropped against the diode pair, which runs from vbn. The
triode degeneration also conducts more at slow_cold (37 uS against 31 uS at tt), which makes the
positive side stronger exactly where the negative side was short. The small-signal net conductance
was -0.9 uS at slow_cold against -4.0 uS at tt and fast_hot.

## Fix

Device sizes only, the device list and nets are unchanged.

| device | before | after | reason |
|---|---|---|---|
| XM2 (vbn tail) | W 5.45 L 2 | W 8.8 L 2 | tail from vbn, tracks the diode pair |
| XM2b (Vgs / R tail) | W 2.6 L 2 | W 0.42 L 2 | share cut to the smallest device |
| XM5a, XM5b (triode degeneration) | W 2.95 L 1 | W 2.81 L 0.75 | weaker rise at slow_cold |

The tail stays near 7.1 uA at tt, so the top sources and the common-mode loop are unchanged. The
Vgs / R share's devices (XMshare to XRvgs2) still draw their current and could go in a later layout
revision.

The sizes were found with `python3 bench/design/nl_real_bias.py`, which drives the cell with 2 MHz
sines on the real bias block and reports the conductance against amplitude. The master's loss was
taken from the old cell's table at the amplitudes the top bench read (about 0.73 uS at every
corner, which reproduces 5.9, 39.3 and 45.4 mV). With the new sizes the same table predicts
34.6, 38.4 and 39.6 mV at slow_cold, tt and fast_hot (commit 8992948).

A shorter triode device has more threshold mismatch against the diode pair (about 15% more sigma
than at L 1), and the balance is as sensitive to mismatch as before.

## Runs

Top bench on the whole circuit at commit 8992948, `signoff sim signoff/micora.toml top --corner
CORNER --out build/top_CORNER` (schematic, not a sign-off):

| corner | vco_amplitude_mv | vco_start_us | lock_us | image_rejection_db | idd_ma |
|---|---|---|---|---|---|
| slow_cold | 33.66 | 4.471 | 6.125 | 36.60 | 2.631 |
| tt | 38.36 | 5.642 | 3.625 | 36.56 | 2.700 |
| fast_hot | 40.01 | 5.694 | 7.125 | 36.50 | 2.818 |

The master alone with the real bias and the slicer, V_TUNE at the 2 MHz point from
`python3 bench/design/kvco.py` (codes 0 and 15), code 8 halfway between them, from
`python3 bench/design/master_codes.py` (commit 8992948 cell). Settling is from en until every cycle
peak stays within 5%, and the last column is the frequency change between 30 and 45 mV, from a
second run with 1 uS across each node.

| corner | code | amplitude (mV) | settled after en (us) | frequency change, 30 to 45 mV (%) |
|---|---|---|---|---|
| slow_cold | 0 | 32.47 | 4.91 | 0.088 |
| slow_cold | 8 | 33.68 | 5.00 | 0.175 |
| slow_cold | 15 | 34.71 | 5.07 | 0.246 |
| tt | 0 | 36.99 | 4.86 | 0.060 |
| tt | 8 | 38.37 | 4.94 | 0.131 |
| tt | 15 | 39.55 | 4.96 | 0.188 |
| fast_hot | 0 | 38.55 | 5.43 | 0.011 |
| fast_hot | 8 | 40.04 | 5.50 | 0.077 |
| fast_hot | 15 | 41.33 | 5.53 | 0.126 |

The spread over corners and codes is 32.5 to 41.3 mV, centred in the window, with 2.5 mV of margin
at slow_cold code 0 and 3.7 mV at fast_hot code 15. The balance is as steep as before: in the
conductance table, 5% more tail width moves the predicted amplitude from 38 to 50 mV at tt. The
mismatch samples have not been run.
