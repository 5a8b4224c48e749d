# Up current 10% low near the top of the tuning window

The first up source was a vbp mirror (W 2.5 L 4, the density of the W 7 L 4 top sources). vbp sits 1.37 V below VDD at tt, so the mirror needs about 0.3 V across it. Even without a switch it gave 2.84 uA at 0.9 V and 2.57 uA at 1.55 V (VDD - 0.25 V) at tt, 10% less. No device on vbp can do better, because vbp fixes the overdrive.

The up source now mirrors a local pfet diode (W 8 L 1, 0.3 uA/um) that takes its current from an nfet on vbn, so both directions follow vbn. The up current stays within 2.42 to 2.50 uA from 0.9 V to 1.55 V at tt, and up and down match within 4.3% there (7.7% at slow_cold, 5.5% at fast_hot). vbp is no longer used by the pump.
