# Master VCO at its 2 MHz point

Written by bench/design/kvco.py at commit 74f5898. Each row is the master alone with the real bias block and the slicer, V_TUNE held, en rising 2 us after the supply ramp starts. V_TUNE at 2 MHz is found by the secant method, K_vco is the slope between points 10 mV either side, the amplitude is the mean differential cycle peak of the last 4 us of 16 us, and the settling time is from en until every cycle peak stays within 5% of that. The last column is the frequency change between 30 and 45 mV of amplitude, from a second run with 1 uS across each node.

| corner | code | V_TUNE (V) | K_vco (MHz/V) | amplitude (mV) | settled after en (us) | frequency shift, 30 to 45 mV (%) |
|---|---|---|---|---|---|---|
| tt | 0 | 1.261 | 3.89 | 37.0 | 4.9 | 0.06 |
| tt | 15 | 1.354 | 2.72 | 39.5 | 5.0 | 0.19 |
| slow_cold | 0 | 1.145 | 5.07 | 32.5 | 4.9 | 0.09 |
| slow_cold | 15 | 1.217 | 3.59 | 34.7 | 5.1 | 0.25 |
| fast_hot | 0 | 1.344 | 3.51 | 38.6 | 5.4 | 0.01 |
| fast_hot | 15 | 1.445 | 2.46 | 41.3 | 5.5 | 0.13 |
