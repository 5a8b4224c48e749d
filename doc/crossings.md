# Crossings

`make crossings` runs each block's shortest bench once, outside CI, at six crossings of process, supply, temperature and passives that the specification's ranges allow (bench/crossings/crossings.toml). It was run once on commit 1f1ab3d, on 2026-12-22, after that commit's CI run, when the benches still simulated the core's schematic with its estimated allowances. Its configuration now simulates the extracted core, like signoff/micora.toml, and has not been run again since. Every bench finished at every crossing except the trim bench at the last two, which the end of the session cut off; those two are still to be run. The rows below are the specification's limits, applied as a record: nothing here gates CI. The figures are from the schematic.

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
| ss_cold | 1.62 (6.8) | 52.1 | 139.6 | -53.5 | 1.116 | image rejection 36.4 dB, centre error 1.76%, untrimmed -1.74%, ripple 1.29 dB |
| ff_hot_low_supply | fails: 40 (5.3) | 57.2 | 130.1 | **-39.5** | **1.492** | image rejection 36.7 dB, centre error 0.71%, untrimmed +0.73%, ripple 1.00 dB; the closed loop held 1.491 V |
| tt_passives_high | fails: 40 (5.3) | 58.6 | 114.8 | **-38.6** | 1.442 | image rejection 36.8 dB, centre error 0.43%, untrimmed +0.61%, ripple 0.96 dB |
| tt_passives_low | fails: 40 (7.2) | 53.3 | 171.8 | -60.0 | 1.214 | image rejection 36.3 dB, centre error 0.83%, untrimmed -1.79%, ripple 1.32 dB |
| ss_cold_passives_low | fails: 40 (8.0) | 47.6 | **the master stopped near 1.0 V** | **the master stopped near 1.0 V** | | not finished before the session ended |
| ff_hot_passives_high | fails: 40 (4.7) | 60.5 | 111.1 | **-33.9** | **1.879** | not run (it was queued after ss_cold_passives_low) |

Figures in bold miss the specification's limit or show that the circuit cannot work there.

## What the crossings show

The tails come from a Vgs over a res_high_po resistor, so they follow the resistor corner: 4.7 uA with high resistors at ff and hot, 8.0 uA with low resistors at ss and cold, against 5.9 to 6.5 uA at the three signed-off corners, where the resistor corner is paired with the transistors' (ss with high, ff with low) and partly cancels. The bias bench judges its probe currents against windows about 10% outside the signed-off corners' currents, so it fails at five crossings although the bias starts in about 2 us at each of them; the windows and the bias's spread have to be settled together.

Where the tails are low and the capacitors high, the loop needs more Gm from less current, and the locked V_TUNE climbs out of the window: 1.49 V at ff, 85 C and 1.71 V, above the 1.45 V to which the pump's up current was shown to hold, and 1.88 V at ff, 85 C and 1.89 V with high passives, beyond the supply less 0.25 V. At 1.49 V the trim bench's closed loop, started there, still held it; a lock from power-up (the top bench) was not run at the crossings. At 1.88 V the benches that hold V_TUNE from a source still give figures, but no real loop can reach that level, so the macro would not lock there. IM3 misses the row at three crossings (ff, 85 C, 1.71 V; tt with high passives; ff, 85 C with high passives at -33.9 dBc), where the triode device is nearly fully on. Where the tails are high (ss, cold, low passives) the master stopped oscillating near 1.0 V in the staircase, so its amplitude control does not hold there.

These are design failures of the second cut at the crossings, not yet mended; they are listed in signoff/pending. The likely mend is a tail reference that does not follow the resistor corner (or a loop that sets the tail as well as the triode), and a wider bias window once the spread is known.
