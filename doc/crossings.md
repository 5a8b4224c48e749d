# Crossings

`make crossings` runs each block's shortest bench once, outside CI, at six crossings of process, supply, temperature and passives that the specification's ranges allow (bench/crossings/crossings.toml). It was last run on a clean clone of commit ef8c215 on 2026-12-22 (29 minutes, 47 CPU minutes), with the extracted core in the master's and resonator 2's place as in the CI run of commit 4b70816. Every bench finished; the failures are below. An earlier run on commit 1f1ab3d, with the core's schematic and its estimated allowances, is kept at the end.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | typical |
| ff_hot_low_supply | ff | 1.71 V | 85 C | typical |
| tt_passives_high | tt | 1.8 V | 27 C | high |
| tt_passives_low | tt | 1.8 V | 27 C | low |
| ss_cold_passives_low | ss | 1.71 V | -40 C | low |
| ff_hot_passives_high | ff | 1.89 V | 85 C | high |

## Results

| Crossing | bias start_us (tail uA) | cmfb margin (deg) | noise (uVrms) | im3 (dBc) | V_TUNE at 2 MHz, code 8 (V) | trim |
|---|---|---|---|---|---|---|
| ss_cold | 1.62 (6.8) | 52.1 | 139.3 | -53.1 | 1.117 | image rejection 36.2 dB, centre error 0.88%, untrimmed -1.88%, ripple 1.26 dB |
| ff_hot_low_supply | fails: 40 (5.3) | 57.2 | 131.1 | -40.0 | **1.480** | image rejection 36.8 dB, centre error 1.38%, untrimmed +0.36%, ripple 1.36 dB; the closed loop held 1.492 V |
| tt_passives_high | fails: 40 (5.3) | 58.6 | 116.9 | **-39.4** | 1.425 | image rejection 36.9 dB, centre error 0.42%, untrimmed -0.37%, ripple 1.21 dB |
| tt_passives_low | fails: 40 (7.2) | 53.3 | 170.8 | -59.9 | 1.216 | image rejection 36.2 dB, centre error 0.85%, untrimmed -1.81%, ripple 1.24 dB |
| ss_cold_passives_low | fails: 40 (8.0) | 47.6 | 169.1 | -49.7 | 1.067 | image rejection 36.0 dB, centre error 1.58%, untrimmed -2.53%, ripple 1.45 dB |
| ff_hot_passives_high | fails: 40 (4.7) | 60.5 | 111.8 | **-34.6** | **1.851** | **fails: the closed loop did not lock (the master ended at 1.99122 MHz, -0.44%)** |

Figures in bold miss the specification's limit or show that the circuit cannot work there. The V_TUNE column is the noise and im3 benches' staircase estimate at code 8.

## What the crossings show

The tails come from a Vgs over a res_high_po resistor, so they follow the resistor corner: 4.7 uA with high resistors at ff and hot, 8.0 uA with low resistors at ss and cold, against 5.9 to 6.5 uA at the three signed-off corners, where the resistor corner is paired with the transistors' (ss with high, ff with low) and partly cancels. The bias bench judges its probe currents against windows about 10% outside the signed-off corners' currents, so it fails at five crossings although the bias starts in about 2 us at each of them; the windows and the bias's spread have to be settled together.

Where the tails are low and the capacitors high, the loop needs more Gm from less current, and the locked V_TUNE climbs out of the window: 1.48 V at ff, 85 C and 1.71 V, above the 1.45 V to which the pump's up current was shown to hold, and 1.85 V at ff, 85 C and 1.89 V with high passives, beyond the supply less 0.25 V. At 1.49 V the trim bench's closed loop, started there, still held it; a lock from power-up (the top bench) was not run at the crossings. At 1.85 V the trim bench's closed loop could not hold the master at 2 MHz, so the macro would not lock there. IM3 misses the row at two crossings (tt with high passives at -39.4 dBc; ff, 85 C with high passives at -34.6 dBc) and sits at the limit at ff, 85 C, 1.71 V (-40.0 dBc), where the triode device is nearly fully on.

With the extracted core the master now runs at ss, cold and low passives (it stopped near 1.0 V in the earlier run on the schematic core), and the trim there meets every row. Which change did it (the allowances that the extraction brought, the conductance's triode width, or the solver) was not separated.

These are design failures of the second cut at the crossings, not yet mended; they are listed in signoff/pending. The likely mend is a tail reference that does not follow the resistor corner (or a loop that sets the tail as well as the triode), and a wider bias window once the spread is known.

## Earlier run, commit 1f1ab3d (schematic core)

| Crossing | bias start_us (tail uA) | cmfb margin (deg) | noise (uVrms) | im3 (dBc) | V_TUNE at 2 MHz, code 8 (V) | trim |
|---|---|---|---|---|---|---|
| ss_cold | 1.62 (6.8) | 52.1 | 139.6 | -53.5 | 1.116 | image rejection 36.4 dB, centre error 1.76%, untrimmed -1.74%, ripple 1.29 dB |
| ff_hot_low_supply | fails: 40 (5.3) | 57.2 | 130.1 | **-39.5** | **1.492** | image rejection 36.7 dB, centre error 0.71%, untrimmed +0.73%, ripple 1.00 dB; the closed loop held 1.491 V |
| tt_passives_high | fails: 40 (5.3) | 58.6 | 114.8 | **-38.6** | 1.442 | image rejection 36.8 dB, centre error 0.43%, untrimmed +0.61%, ripple 0.96 dB |
| tt_passives_low | fails: 40 (7.2) | 53.3 | 171.8 | -60.0 | 1.214 | image rejection 36.3 dB, centre error 0.83%, untrimmed -1.79%, ripple 1.32 dB |
| ss_cold_passives_low | fails: 40 (8.0) | 47.6 | **the master stopped near 1.0 V** | **the master stopped near 1.0 V** | | not finished before the session ended |
| ff_hot_passives_high | fails: 40 (4.7) | 60.5 | 111.1 | **-33.9** | **1.879** | not run (it was queued after ss_cold_passives_low) |

Figures in bold miss the specification's limit or show that the circuit cannot work there.

