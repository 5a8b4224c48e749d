# Master VCO at its 2 MHz point

Written by bench/design/kvco.py at commit 9d4dd47. Each row is the master alone with the real bias block and the slicer, V_TUNE held, en rising 2 us after the supply ramp starts. V_TUNE at 2 MHz is found by the secant method, K_vco is the slope between points 10 mV either side, the amplitude is the mean differential cycle peak of the last 4 us of 16 us, and the settling time is from en until every cycle peak stays within 5% of that. The last column is the frequency change between 30 and 45 mV of amplitude, from a second run with 1 uS across each node.

| corner | code | V_TUNE (V) | K_vco (MHz/V) | amplitude (mV) | settled after en (us) | frequency shift, 30 to 45 mV (%) |
|---|---|---|---|---|---|---|
| tt | 0 | 1.274 | 3.65 | 41.3 | 4.6 | 0.01 |
| tt | 15 | 1.372 | 2.56 | 44.0 | 4.7 | 0.23 |
| slow_cold | 0 | 1.210 | 3.26 | 20.0 | 10.6 | 0.40 |
| slow_cold | 15 | 1.330 | 1.97 | 24.3 | 9.8 | 0.72 |
| fast_hot | 0 | 1.321 | 4.15 | 64.0 | 2.8 | -0.05 |
| fast_hot | 15 | 1.404 | 3.03 | 65.5 | 2.9 | 0.12 |
