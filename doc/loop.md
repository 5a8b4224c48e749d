# Tuning loop margins

Written by bench/design/loop_margin.py from the K_vco table (doc/kvco.md, code 8 at 2 MHz) and the pump currents of the pump bench, with R = 140 kohm, C1 = 40 pF and C2 = 2 pF scaled by the corner's resistor and MIM spread. It is the continuous-time approximation, so it says nothing of the sampling by the PFD, which stays small while the crossover is under a tenth of the reference.

| corner | K_vco (MHz/V) | pump (uA) | crossover (kHz) | phase margin (deg) | natural frequency (kHz) | damping | crossover / f_ref |
|---|---|---|---|---|---|---|---|
| tt | 5.99 | 0.66 | 87 | 63.6 | 50 | 0.88 | 1/23 |
| slow_cold | 7.49 | 0.44 | 81 | 64.8 | 43 | 0.97 | 1/25 |
| fast_hot | 5.31 | 0.94 | 96 | 61.8 | 60 | 0.80 | 1/21 |
