# Negative and positive conductance did not track over the corners

Status: first cut; master-amplitude-bias-change.md has the present cell.

The amplitude is set where the cross-coupled pair's conductance, which compresses, falls to that of the degenerated diode pair. Both must scale alike over the corners, because the net is only about 10% of either. With a poly resistor between the diode pair's sources the positive side stayed near 26.8 uS at every corner, while the weak-inversion cross-coupled pair fell from 26 uS (slow_cold) to 20 uS (fast_hot). No resistor gave both a start at fast_hot and about 50 mV at slow_cold, and with 2 uA per side the diode pair saturated at the same current as the cross-coupled pair, so the net conductance never turned positive and the amplitude never settled.

The degeneration is now a triode device driven like the diode pair (see nlc-degeneration-gate), and the diode pair runs at 0.86 uA/um, just above weak inversion. The net small-signal conductance is then -4.3, -3.4 and -2.6 uS at slow_cold, tt and fast_hot, and the cell balances at 42, 45 and 45 mV.

Later change: the diode pair went back to W 20 (0.6 uA/um) with a degeneration of W 2.95, about 34 mV at tt, because at the larger amplitude the tuning loop rang instead of locking (vco-amplitude-loop-ringing.md). The figures above belong to the W 14 setting; the amplitude over corners at the present setting has not been swept in the design benches.
