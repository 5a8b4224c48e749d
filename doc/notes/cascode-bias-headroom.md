# Output common mode 80 mV low from triode current sources

With the cascode gates at first guesses (vbpc from a pfet W 2 L 4 diode, vbnc from an nfet W 0.5 L 4 diode), the filter's outputs sat at 0.876 V against a vcm of 0.954 V at tt, and at 0.24 V at slow_cold. The top sources had only 0.32 V across them and the bottom sinks 0.25 V, both below their saturation voltage, so their currents fell and the CMFB ran out of range.

The cascode gates now come from longer diodes at 2 uA: vbpc from a pfet W 1 L 6 and vbnc from an nfet W 0.42 L 6. That leaves 0.5 V across the top sources and 0.33 to 0.38 V across the sinks at the three corners, and the output common mode within 18 mV of vcm.
