# Bias lines take 6.5 us to settle after a fast supply ramp

With one diode of each listed size at its listed current, the bias bench (1 us ramp, tt) read start_us = 6.5. The filter puts about 55 pF on vbp, and vbp rises with VDD through that gate capacitance before the core starts. The 7 uA sink then took until 4 us to bring it from 1.7 V to within 0.14 V of its final 0.43 V, after which it settled with a time constant of 1.1 us. The filter's internal nodes dragged vbs, vbnc and vcm along.

vbn now runs two W 6 L 2 diodes at 4 uA each and vbp three W 7 L 4 diodes at 7 uA each, the same voltages at twice and three times the current. start_us is now 2.5 us at tt, 4.9 us at slow_cold and 1.8 us at fast_hot with the 1 us ramp, and 0 with the 1 ms ramp. The bias draws 53 uA at tt.
