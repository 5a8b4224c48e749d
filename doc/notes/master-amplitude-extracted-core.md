# Master amplitude over its window with the extracted core

With the extracted core in the master's place (allowances 1505 and 1520 fF, the conductance's
triode devices XM5a and XM5b at W 2.81 L 0.75), the master's settled amplitude at fast_hot rose
above the 30 to 45 mV window at the highest code: 41.0, 44.6 and 47.5 mV at codes 0, 8 and 15
(`signoff sim bench/design/master_window.toml master --corner fast_hot --samples 0`, on the tree
of the commit that put the extracted core in the models configuration with W 2.81 put back in the
schematic and the layout script). At slow_cold the same netlist read 35.0, 37.5 and 39.6 mV.

## Cause

The amplitude is set where the conductance's compressing cross-coupled pair meets its degenerated
diode pair, a steep balance (master-amplitude-bias-change.md), and it rises with the code, which
takes capacitance off the master's nodes. On the schematic core with estimated wiring the same
cell read 32.5 to 41.3 mV over the corners and codes 0, 8 and 15 (commit f7722cb). The extracted
core changes the nodes' capacitance and its split between node and wiring, and that moved the
balance up by several mV at fast_hot; which part of the change did it was not separated.

## Fix

XM5a and XM5b are W 2.86 (was 2.81), in the schematic and the layout script's table. A wider triode
device degenerates the diode pair less and lowers the amplitude, about 3.5 mV for the 0.05 um. With
the whole configuration (`signoff run bench/design/master_window.toml`, outside CI, same tree with
W 2.86): 31.3, 34.0 and 36.2 mV at slow_cold, 36.2, 39.4 and 42.1 mV at tt, 36.8, 40.6 and 43.7 mV
at fast_hot for codes 0, 8 and 15, settled 4.2 to 4.6 us after en. A second run of the bench, with
a 1 uS bench conductance across each node to lower the amplitude, read the same amplitudes and a
frequency move of 0.02 to 0.22% across the 30 to 45 mV window at the three corners.

## Not mended: mismatch

The same run's eight mismatch samples at tt read 30.3 to 49.2 mV at code 0, 33.9 to 52.1 mV at code
8 and 36.7 to 54.6 mV at code 15, with sample 7 highest in each; 8 of the 24 readings lie above
45 mV. All settled within 6.1 us. The balance is steep and device mismatch in the conductance moves
it about 10 mV either way, more than the window's half width. This stays open in signoff/pending
(master_amplitude_mismatch).

`python3 bench/design/nlc_offsets.py` (on that run's code-8 deck at tt) put a 3 mV gate offset on
each device of the I node's conductance in turn and weighed each by the kit's threshold mismatch
for its size. The triode devices XM5a and XM5b (2.66 mV one sigma each on 2.1 um2) give 2.0 mV of
amplitude each, the pair's tail XM2 1.6 mV, the diode pair 0.9 mV each and its current sources
0.5 mV each; the cross-coupled pair almost nothing. One conductance gives 3.6 mV one sigma, and the
master has two (I and Q), against about 6 mV one sigma seen over the samples; the rest comes from
devices outside the conductance, not weighed here.

## Three attempts on the mismatch

Each attempt changed the schematic and the layout script alike in a scratch copy of commit ef8c215,
rebuilt the core with `make layout` and ran `signoff run bench/design/master_window.toml` there
(the corners and the eight samples at tt); none was committed.

1. Four times the area of the triode devices and the pair's tail by their length: XM5a and XM5b W
   5.04 L 1.5 (retuned for about 39 mV at tt), XM2 W 17.6 L 4. The spread over the samples fell
   from 6.6 to 7.0 mV one sigma to 4.3 to 4.6 mV (code 8: 35.1 to 46.4 mV), but the longer devices
   lost the corner tracking that L 0.75 had given: 43.5 to 47.2 mV at slow_cold and 17.6 to 25.9 mV
   at fast_hot.
2. The same areas with the lengths kept, as series pairs: XM5a and XM5b each two W 5.45 L 0.75
   devices in series, XM2 two W 18.9 L 2 in series (both retuned by reruns of the extracted
   netlist). The corners held (31.9 to 41.9 mV over codes 0, 8 and 15, settled within 6.1 us),
   and the spread fell to 4.2 to 4.5 mV one sigma, but sample 7 did not move: 49.3, 52.4 and
   55.0 mV at codes 0, 8 and 15, and 6 of the 24 readings lay above 45 mV, against 8 before.
3. A bound instead of a design: `python3 bench/design/mismatch_groups.py` on sample 7 at code 8
   of the committed design's run took the mismatch away from groups of devices (mult=1e12, which
   the kit uses only in the mismatch term). With both conductances free of mismatch, as if their
   devices were infinitely large, sample 7 still read 46.44 mV (52.09 with all of it); with the
   rest of the core free instead, 50.63 mV; with the whole core free, 40.71 mV. The two shares
   add to more than their sum, as they should where the amplitude grows with the root of a small
   net conductance.

So no sizing of the conductance brings sample 7 inside the window: the rest of the core's mismatch
(the master's transconductor units, which are the filter's units) is enough to push it out once
the conductance's own share is there at all. The corners and codes already take 31.3 to 43.7 mV of the 15 mV window, which leaves about 1.3 mV
either way for mismatch over eight samples. The amplitude is set where two nonlinear conductances
nearly cancel, as the specification's cross-coupled pair beside a degenerated stage does, so any
offset in the small net conductance moves it far; a pair that limited the current would hold the
amplitude at its tail current over the loss, but only at amplitudes well above the pair's linear
range (about 70 mV differential in weak inversion), outside the window. An amplitude loop against
a reference is not the specification's structure and has not been tried. The row stays open with
its best figure, the committed design's: 8 of 24 readings above 45 mV, the highest 54.6 mV.
