# Master ran 1.6% slow at its working amplitude

Status: first cut; master-amplitude-corners.md has the second cut.

With the first sizes the master settled at 40.5 mV peak at slow_cold (vtune 1.05 V, code 8) and ran 1.58% below its small-signal frequency, found by loading the nodes with bench resistors and fitting the frequency against the square of the amplitude. Halving that needed about 30 mV, but the amplitude also rose with temperature (27, 37 and 43 mV at the 2 MHz points of slow_cold, tt and fast_hot), so a lower amplitude at slow_cold left little margin there.

The compression depends on vtune as much as on the amplitude, because the transconductor is more linear where its degeneration is weaker. At the 2 MHz point of slow_cold (vtune 1.0 V) it is 0.35% at 27 mV. The diode pair of the nonlinear conductance went from W 20 to W 14 (0.6 to 0.86 uA/um), which takes most of the temperature dependence out of the amplitude, and the degeneration width from 5.9 to 4.6 um. At the 2 MHz points the master now settles at 40, 44 and 45 mV and runs 0.90%, 0.76% and 0.45% below its small-signal frequency at slow_cold, tt and fast_hot.

Later change: the diode pair went back to W 20 (0.6 uA/um) with a degeneration of W 2.95, about 34 mV at tt, because at the larger amplitude the tuning loop rang instead of locking (vco-amplitude-loop-ringing.md). The figures above belong to the W 14 setting; the amplitude over corners at the present setting has not been swept in the design benches.
