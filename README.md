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

The unit cell is a folded-cascode transconductor with an NMOS input pair, a triode device between the two sources whose gate is V_TUNE, and its own continuous-time CMFB. Every cell is a whole number of unit cells (6 at the input, 3 in the ladder, 10, 5 and 10 for the cross-coupling) and every node capacitor a whole number of 1.82 pF MIM units, so every node resonates at the unit's gm over the unit capacitance. The master VCO and resonator 2 are drawn together in one layout (micora_core), with their units interdigitated and their capacitors in one common-centroid array, so that the master copies resonator 2. The design is described in doc/design.md, the layout in doc/layout.md, the review of the plan and of the first cut in doc/design_review.rst, and each design failure met on the way in doc/notes/.

## Results

RESULTS_TABLE

![V_TUNE and master start-up at tt](doc/top_tt.png)

![Locked and trimmed response at tt](doc/response_tt.png)

![The drawn core](doc/micora_core.png)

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

The lock output belongs to the control logic, which is not built yet (see signoff/pending).

## Use

```
make sim        # the whole circuit at the typical corner: lock, start-up and the complex response
make layout     # draws micora_core into build/layout with Magic
make test       # pytest, then signoff run on every configuration in signoff/, then the open items
make crossings  # each block's shortest bench at the crossings of the specification's ranges (outside CI)
```

`make test` is what CI runs (`.ci/run` installs the Python packages first). Each bench can also be run alone at one corner, for example `signoff sim signoff/micora.toml trim --corner tt`.

CPU_TABLE

## Tools

- `signoff`, the sign-off command installed on the machine (`signoff help`). The project writes the circuits, benches and measurements, and `signoff` judges them: it runs every bench at the specification's corners and mismatch samples and holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. While rows or parts are still open the last line is SIGNOFF OPEN, and signoff/pending lists each one with its reason.
- ngspice 45 with the SKY130 process kit under `$PDK_ROOT` (sky130A, the combined models).
- Magic (the kit's device generators draw the core), with Magic, KLayout and Netgen run by `signoff` for DRC, LVS and extraction.
- Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt), for the measurement code in micora/ and the command benches.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, hand-written SPICE |
| bench/ | the signed-off benches: plain decks (top, cmfb, bias) and command benches (noise, im3, trim, core) |
| bench/design/ | block benches used while designing, not signed off, and the design-review runs outside CI |
| bench/crossings/ | the configuration of `make crossings` |
| layout/ | the Magic script that draws micora_core, and its plot script |
| micora/ | measurement and trim code shared by the benches |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design notes, the design review, the K_vco table and the loop margins |
| tests/ | pytest tests of the measurement and trim code |
| tests/faults/ | the planted faults, patches that the sign-off applies to a copy |
