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
at fast_hot for codes 0, 8 and 15, settled 4.2 to 4.6 us after en.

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

Sizing alone can't close it. The corners and codes already take 31.3 to 43.7 mV of the 15 mV
window, which leaves about 1.3 mV either way for mismatch over eight samples, so the one-sigma
spread would have to fall below about 1 mV: some 30 times the present area in every device that
sets the balance, and the diode pair and the triode devices sit on the master's nodes. Quadrupling
the area of XM5a, XM5b and XM2 would take the conductance's share from 3.6 to about 2.2 mV, still
far out. The way out is an amplitude loop that holds the peak against a reference and would also
take up the spread over codes and corners; it is a new block and has not been tried.
