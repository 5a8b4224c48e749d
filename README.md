# Micora

Micora is a hard macro for the low-IF receiver of a 2.4 GHz IEEE 802.15.4 radio on SKY130. It takes the quadrature mixer's I and Q outputs and passes the wanted channel, centred at +2 MHz with 2.4 MHz of bandwidth, while it rejects the image at -2 MHz. The filter is a fully balanced Gm-C complex band-pass: a third-order 1 dB Chebyshev ladder whose I and Q capacitors are cross-coupled through transconductors, so that every node resonates at w0 = gm/C. A master-slave PLL locks a quadrature VCO, built from the same transconductors and capacitors as the filter's middle resonator, to the chip's 2 MHz reference, and the filter shares its tuning voltage V_TUNE. A 4-bit trim on the master's capacitors removes the master-slave error that the loop cannot see.

```
 inp_i/inn_i ──► complex_filter ──► outp_i/outn_i ──► next stage
 inp_q/inn_q ──►  resonators 1, 3   ──► outp_q/outn_q ──► next stage
                  (resonator 2 in micora_core)
                        ▲ vtune_f
                  ripple RC (loop_filter)
                        ▲ vtune
 ref ─► pfd ─► charge_pump ─► loop_filter ─┤  precharged while en is low
         ▲                                  ▼
         └── slicer ◄── master_vco (copy of resonator 2, trim[3:0])
 bias: constant-gm reference, vcm and the precharge level
```

The unit cell is a folded-cascode transconductor with an NMOS input pair, a triode device between the two sources whose gate is V_TUNE, and its own continuous-time CMFB. Every cell is a whole number of unit cells (6 at the input, 3 in the ladder, 10, 5 and 10 for the cross-coupling) and every node capacitor a whole number of 1.82 pF MIM units, so every node resonates at the unit's gm over the unit capacitance. The design is described in doc/design.md, and the review of the plan in doc/design_review.rst.

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads, no layout yet), in the sign-off run that `.ci/run` made on a clean clone of commit 4eabeb0 on 2026-12-21. The commits after it changed only documents, comments, the open-items list and the benches' time limits. Rows marked open stand in signoff/pending with their reasons.

| Row | Limit | slow_cold | tt | fast_hot | State |
|---|---|---|---|---|---|
| Image rejection, whole circuit locked (top, transient) | at least 30 dB | 37.3 | 36.8 | 36.5 | met |
| Lock from power-up (top) | at most 60 us | 34.1 | 18.6 | 10.6 | met |
| VCO start-up (top) | at most 20 us | 3.9 | 9.2 | 4.7 | met |
| Supply current (top) | at most 3 mA at tt | 1.68 | 2.38 | 3.25 | met |
| Reference spur (top, stretch) | at most -50 dBc | -86.2 | -107.0 | -112.9 | met |
| Image rejection after lock and trim (trim, .ac) | at least 30 dB | 37.6 | 36.9 | 36.5 | met |
| Image rejection, 8 mismatch samples at tt (trim) | at least 30 dB | | 34.9, worst of 8 | | met (sample 3 ran out of time in that run; 35.85 dB in a later run of the eight samples) |
| Centre-frequency error after trim (trim) | at most 4% | 4.09 | 1.16 | 0.38 | open |
| Centre-frequency error, 8 mismatch samples at tt (trim) | at most 4% | | 0.08 to 9.06 (sample 3: 0.84) | | open |
| Centre-frequency error before trim (trim, reported) | | +1.29 | +0.40 | -1.44 | reported |
| Passband ripple, 1.0 to 3.0 MHz (trim) | at most 1.5 dB | 1.58 | 0.97 | 1.14 | open |
| Input-referred noise per port, 0.8 to 3.2 MHz (noise, .noise) | at most 180 uVrms | 107.6 | 144.3 | 175.0 | met |
| IM3, tones at 1.9 and 2.1 MHz, 30 mV each (im3) | at most -40 dBc | -26.7 | -38.5 | -49.9 | open |
| CMFB phase margin at node 1 (cmfb) | at least 45 deg | 130.8 | 92.4 | 88.2 | met |
| Bias start-up after a 1 us ramp (bias; 0 us after a 1 ms ramp) | at most 10 us | 4.86 | 2.53 | 1.82 | met |
| Model agreement, 200 dies, logic and flow | | | | | not built yet |

The noise bench checks its own referral: with only the four 1 kohm source resistors counted it reads 5.07, 5.76 and 6.29 nV/sqrt(Hz) at the three temperatures, their own thermal noise. The misses are explained in doc/notes: the loop does not always settle within the trim bench's 40 us locks (trim-lock-settling.md), and the unit cell's third-order null sits below the working Gm (im3-unit-null.md).

![V_TUNE and master start-up at tt](doc/top_tt.png)

![Locked and trimmed response at tt](doc/response_tt.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp_i, inn_i, inp_q, inn_q | input | differential I and Q from the mixer, common mode at vcm |
| outp_i, outn_i, outp_q, outn_q | output | differential I and Q to the next stage, common mode at vcm |
| vcm | output | common-mode level for the driving mixer, 0.53 VDD (gate load only) |
| ref | input | 2 MHz CMOS reference |
| en | input | high runs the loop; low resets the PFD, precharges V_TUNE and holds the VCO's start-up kick |
| trim3 to trim0 | input | master capacitor trim, code 8 nominal, 1% per step |

The lock output of the plan belongs to the control logic, which is not built yet (see signoff/pending).

## Use

```
make sim     # the whole circuit at the typical corner: lock, start-up and the complex response
make test    # pytest, then signoff run on every configuration in signoff/, then the open items
```

In the run named above, the sign-off's spec check took 54 minutes on 8 cores. CPU time per run of each bench, from the benches' own cpu_s figures and the run's logs:

| Bench | CPU per run | Runs |
|---|---|---|
| top | about 23 minutes | 3 corners |
| trim | 23 to 29 minutes | 3 corners and 8 mismatch samples |
| noise | 6 to 7 minutes | 3 corners |
| im3 | 7 to 8 minutes | 3 corners |
| cmfb, bias | seconds | 3 corners (bias at two ramps) |

`make test` is what CI runs (`.ci/run` installs the Python packages first). Each bench can also be run alone at one corner, for example `signoff sim signoff/micora.toml trim --corner tt`.

## Tools

- `signoff`, the sign-off command installed on the machine (`signoff help`). The project writes the circuits, benches and measurements, and `signoff` judges them: it runs every bench at the specification's corners and mismatch samples and holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. While rows or parts are still open the last line is SIGNOFF OPEN, and signoff/pending lists each one with its reason.
- ngspice 45 with the SKY130 process kit under `$PDK_ROOT` (sky130A, the combined models).
- Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt), for the measurement code in micora/ and the command benches.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, hand-written SPICE |
| bench/ | the signed-off benches: plain decks (top, cmfb, bias) and command benches (noise, im3, trim) |
| bench/design/ | block benches used while designing, not signed off |
| micora/ | measurement and trim code shared by the benches |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design notes, the design review, the K_vco table and the loop margins |
| tests/ | pytest tests of the measurement code |
