# Tuning loop

The master loop is a charge-pump PLL of type 2. The pump drives the pump node (vtune), which
carries the loop filter (R in series with C1), the master's 34 triode gates (about 2 pF, which
serve as C2) and the ripple branch (600 kohm into a 4 pF MIM and the filter's 98 triode gates,
about 6 pF), whose far end is the filter's V_TUNE (vtune_f).

| Part | Value | Note |
|---|---|---|
| Pump current | 1.0 uA up, 0.90 to 0.99 uA down at the locked V_TUNE | Vgs of a low-threshold nfet over 112 kohm of res_high_po, a quarter mirror each way |
| R | 250 kohm, res_high_po w 1 | same type and width as the pump's reference resistor, so I R follows the reference's Vgs: 0.48, 0.43 and 0.38 V at slow_cold, tt and fast_hot. It is highest
where K_vco is lowest, so the crossover spreads less than K_vco does. The constant-gm bias lines would
have made I R rise by 60% towards fast_hot, where K_vco is highest, and spread the crossover about 3.5
to 1.

## Margins

bench/design/loop_margin.py runs a .ac of the pump node at each corner's locked V_TUNE with every load
on it and the pump's currents at that voltage. K_vco comes from doc/kvco.md. The loop gain is
I Z(f) K_vco / (j f), and the margin counts the PFD's sampling lag (180 f_c / f_ref degrees). The zero
and pole columns are where the phase of j f Z(f) passes 45 degrees on its way up and down, which is
close to 1/(2 pi R C1) and 1/(2 pi R C2) with the ripple branch included. The table is from
`python3 bench/design/loop_margin.py` after `python3 bench/design/kvco.py`, at commit b903254 (cells as at df776c0, comments aside).

| corner | code | V_TUNE (V) | K_vco (MHz/V) | up (uA) | down (uA) | zero (kHz) | pole (kHz) | crossover (kHz) | margin without lag (deg) | margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.274 | 3.69 | 0.996 | 0.926 | 20.0 | 447 | 95.3 | 67.1 | 58.5 |
| tt | 15 | 1.371 | 2.56 | 0.991 | 0.944 | 20.0 | 447 | 68.5 | 66.0 | 59.8 |
| slow_cold | 0 | 1.213 | 3.16 | 1.037 | 0.906 | 16.8 | 398 | 89.8 | 67.7 | 59.6 |
| slow_cold | 15 | 1.337 | 1.87 | 1.030 | 0.923 | 16.8 | 398 | 55.6 | 66.3 | 61.3 |
| fast_hot | 0 | 1.321 | 4.26 | 1.006 | 0.961 | 25.1 | 473 | 100.3 | 65.8 | 56.8 |
| fast_hot | 15 | 1.403 | 3.10 | 1.002 | 0.988 | 25.1 | 473 | 76.0 | 64.5 | 57.7 |

The crossover spreads 1.80 to 1 (56 to 100 kHz, f_ref / 20 at most), the lowest crossover is 3.3
times the zero, and the margin is at least 56.8 degrees with the sampling lag. K_vco alone spreads
2.28 to 1; the Vgs-following I R takes that to 1.80.

The zero leaves a slow closed-loop mode with a time constant of about R C1 (8 to 12 us), which takes up
the phase error left after the frequency has been acquired. With 0.74 uA and 50 pF (crossover 44 to
75 kHz, margin at least 59 degrees) that mode was too slow: at slow_cold and code 8 the feedback edge
still trailed the reference by 9 ns at 39 us and the master ran 0.13% fast at 40 us, and at code 15
it ran 0.30% fast at 35 us (`bench/design/loop_lock.py`). With the present values, slow_cold at
code 15 ends within 0.064% of 2 MHz at 44 us with V_TUNE moving 0.45 mV over the last 5 us.

## Pump

`python3 bench/design/blocks.py charge_pump` at the same commit (currents into a held output):

| corner | up at 1.3 V (uA) | up at 1.45 V (uA) | down at 1.2 / 1.3 / 1.4 V (uA) | down at 1.0 V (uA) | half down current at (V) |
|---|---|---|---|---|---|
| slow_cold | 1.03 | 1.02 | 0.90 / 0.92 / 0.93 | 0.15 | 1.054 |
| tt | 1.00 | 0.99 | 0.85 / 0.93 / 0.95 | 0.06 | 1.098 |
| fast_hot | 1.01 | 1.00 | 0.70 / 0.94 / 0.99 | 0.03 | 1.129 |

The up side holds its current to 1.45 V at slow_cold (1.71 V supply), the top of the V_TUNE window.
The down side is steered away from vtune below the floor, so with the reference gone the PFD's held dn
takes V_TUNE only to the floor.

## Whole circuit

`signoff sim signoff/micora.toml top --corner CORNER` at commit b903254 (schematic, trim code 8):

| corner | lock (us) | master at the end of the lock window (MHz) | V_TUNE drift (mV) | illegal PFD transitions | amplitude (mV) | start-up (us) | image rejection (dB) | reference spur (dBc) | supply (mA) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.1 | 2.0004 | 0.13 | 0 | 40.4 | 5.7 | 37.88 | -90.8 | 2.53 | 580 |
| slow_cold | 45.1 | 2.0003 | 0.31 | 0 | 39.5 | 6.2 | 39.56 | -87.9 | 1.76 | 550 |
| fast_hot | 9.1 | 1.9999 | 0.07 | 0 | 33.6 | 6.7 | 36.66 | -75.6 | 3.47 | 643 |

The slow_cold lock figure is set by an oscillation near 36 MHz, 27 mV peak to peak, that the filter's
triode gates put on vtune_f at that corner from 6 us onwards (the I output carries 0.2 mV at 18 MHz).
The sampled vtune_f scatters over the 1% band with it, while the 1 us mean moves by 0.31 mV over the
last 5 us. The oscillation is not in the loop; its source has not been found.
