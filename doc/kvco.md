# Master VCO at its 2 MHz point

Written by bench/design/kvco.py at commit df776c0. Each row is the master alone with the real bias block and the slicer, V_TUNE held, en rising 2 us after the supply ramp starts. V_TUNE at 2 MHz is found by the secant method, K_vco is the slope between points 10 mV either side, the amplitude is the mean differential cycle peak of the last 4 us of 16 us, and the settling time is from en until every cycle peak stays within 5% of that. The last column is the frequency change between 30 and 45 mV of amplitude, from a second run with 1 uS across each node.

| corner | code | V_TUNE (V) | K_vco (MHz/V) | amplitude (mV) | settled after en (us) | frequency shift, 30 to 45 mV (%) |
|---|---|---|---|---|---|---|
| tt | 0 | 1.274 | 3.69 | 39.0 | 5.1 | 0.04 |
| tt | 15 | 1.371 | 2.56 | 41.7 | 5.2 | 0.21 |
| slow_cold | 0 | 1.213 | 3.16 | 37.7 | 5.2 | 0.46 |
| slow_cold | 15 | 1.337 | 1.87 | 41.0 | 5.4 | 0.77 |
| fast_hot | 0 | 1.321 | 4.26 | 32.0 | 6.3 | -0.23 |
| fast_hot | 15 | 1.403 | 3.10 | 34.8 | 6.4 | 0.02 |
