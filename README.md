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

Every figure below comes from the sign-off run that `.ci/run` made on a clean clone of commit 83966a3 on 2026-12-23 (empty HOME, 8 cores, 40 minutes, 253 CPU minutes). Both configurations ended SIGNOFF PASS: the models configuration (signoff/micora.toml), whose rows judge every bench at the five corners of the specification's limits (slow_cold: ss, 1.71 V, -40 C, high passives; slow_hot: ss, 1.71 V, 85 C, high passives; tt; fast_cold: ff, 1.89 V, -40 C, low passives; fast_hot: ff, 1.89 V, 85 C, low passives), and the core's (signoff/micora_core.toml), with DRC, LVS and the extracted core's row. In that run every bench of the models configuration simulates the drawn core (micora_core: the master VCO and resonator 2) as its C-only extraction, and the rest of the circuit (resonators 1 and 3, the ladder, the loop and the bias) as transistor netlists with estimated wire loads: the Source column says "extracted core" for those figures. signoff's own table calls them "on the schematic", because the leaf cells are schematics. The model's figures come from the Verilog-A model with parameters fitted in the same run. doc/datasheet.md gives the same figures with the curves.

| Row | Limit | slow_cold | slow_hot | tt | fast_cold | fast_hot | Source | State |
|---|---|---|---|---|---|---|---|---|
| Image rejection, whole circuit locked (top, transient) | at least 30 dB | 36.69 | 36.55 | 36.68 | 36.31 | 36.57 | extracted core | met |
| Lock from power-up (top) | at most 60 us | 14.62 | 22.62 | 11.62 | 28.12 | 9.12 | extracted core | met |
| Master's frequency at the end of the lock window, 60 us (top) | within 0.1% of 2 MHz | -0.011 | +0.045 | -0.002 | -0.012 | +0.000 | extracted core | met |
| VCO start-up (top) | at most 20 us | 6.86 | 13.71 | 6.46 | 12.74 | 6.00 | extracted core | met |
| Lock pin's rise from power-up (top, micora_ctrl under d_cosim, reported; the pin can rise one window, 8 us, earlier) | | 27.0 | 27.0 | 27.0 | 35.0 | 27.0 | extracted core and logic | reported |
| Settled master amplitude at code 8 (top, reported) | 30 to 45 mV | 31.90 | 42.52 | 39.13 | 36.98 | 40.50 | extracted core | met |
| Supply current (top) | at most 3 mA at tt | | | 2.73 | | | extracted core | met |
| Reference spur (top, stretch) | at most -50 dBc | -70.6 | -67.4 | -67.9 | -67.4 | -66.7 | extracted core | met |
| Image rejection after lock and trim (trim, .ac) | at least 30 dB | 36.50 | 36.45 | 36.52 | 36.22 | 36.42 | extracted core | met |
| Image rejection, 8 mismatch samples at tt (trim) | at least 30 dB | | | 35.34 worst of 8 | | | extracted core | met |
| Centre-frequency error after trim (trim) | at most 4% | 0.40 | 0.68 | 0.18 | 2.77 | 0.10 | extracted core | met |
| Centre-frequency error, 8 mismatch samples at tt (trim) | at most 4% | | | 0.73 worst of 8 | | | extracted core | met |
| Centre-frequency error before trim (trim, reported) | | -1.41 | -1.60 | -1.14 | -3.71 | -0.85 | extracted core | reported |
| Passband ripple, 1.0 to 3.0 MHz (trim) | at most 1.5 dB | 1.15 | 1.18 | 1.11 | 1.44 | 1.08 | extracted core | met |
| Input-referred noise per port, 0.8 to 3.2 MHz (noise, .noise) | at most 180 uVrms | 117.3 | 144.2 | 140.5 | 173.3 | 167.7 | extracted core | met |
| IM3, tones at 1.9 and 2.1 MHz, 30 mV each (im3) | at most -40 dBc | -43.1 | -48.9 | -47.3 | -49.0 | -52.4 | extracted core | met |
| Worst common-mode phase margin, whole filter and master (cmfb) | at least 45 deg | 55.2 | 59.2 | 56.1 | 53.1 | 54.8 | schematic | met |
| Bias start-up after a 1 us ramp (bias; 0 us after a 1 ms ramp) | at most 10 us | 1.68 | 2.24 | 1.69 | 1.02 | 1.51 | schematic | met |
| Extracted master at code 8 against extracted resonator 2 (core) | -8 to +7% | 0.31 | 0.24 | 0.25 | 1.10 | 0.32 | extracted | met |
| Model against transistors, centre frequency on the same V_TUNE (model) | at most 2% | 0.72 | 1.02 | 0.43 | 0.62 | 0.03 | model and extracted core | met |
| Image rejection after trim, worst of 200 dies at tt (dies, stretch) | at least 35 dB | | | 35.28 | | | model | met |
| micora_ctrl's self-checking bench, failed checks (logic) | 0 | | | 0 of 72 | | | RTL under Icarus | met |
| Outputs unknown after reset (logic) | 0 | | | 0 of 812 bits | | | RTL under Icarus | met |
| Setup and hold slack, slow and fast Liberty corners, 5% derate (flow) | at least 0 ns | | | 196.24 and 0.186 | | | routed on sky130hd | met |
| Route violations after detailed route (flow) | 0 | | | 0 | | | routed on sky130hd | met |

The trim is a production trim: each corner's part is trimmed at 27 C and 1.8 V and measured at its own temperature and supply with the code held; it chose code 9 at every corner. The master's frequency row is the project's own: the lock check's 0.1%, read over the last 5 us of the lock window. All four planted faults were caught in that run: the bias with its start-up device disabled fails the bias row, resonator 3 given 5 units in place of 10 fails the model row, micora_ctrl's reference toggle passed through one flop in place of two fails the logic bench, and one master capacitor piece drawn at half length fails LVS. DRC (Magic and KLayout) and LVS of the core are clean, and signoff matched the project's merged extraction against the schematic. The noise bench checks its own referral: with only the four 1 kohm source resistors counted it reads 5.07, 5.76 and 6.29 nV/sqrt(Hz) at -40, 27 and 85 C, their own thermal noise.

slow_hot locks because the bias raises every tail once V_TUNE nears 14/17 of the supply (doc/design.md, doc/notes/slow-hot-tuning-range.md); that boost and fast_cold's low resistors put the supply current at 3.55 mA at slow_hot and 3.35 mA at fast_cold, printed by the same bench, where the specification states 3 mA at tt only. The reference spur rose from about -122 dBc on the schematic core to -67 to -71 dBc with the extracted core, still far inside its row; which coupling in the drawn core raised it was not traced.

Open, and listed in signoff/pending: the whole CI run's CPU, 253 minutes against the budget of 200 (below); the master's amplitude over mismatch, which analysis and three recorded attempts show out of reach with the specification's conductance (8 of 24 readings above 45 mV at tt, at most 54.6 mV, in `signoff run bench/design/master_window.toml` on the circuits of commit 4b70816, outside CI); the master's amplitude at codes 0 and 15 of two corners (29.1 mV at slow_cold code 0, 46.2 mV at slow_hot code 15, outside CI); the loop's margins at the five corners, which the design benches read at 46.8 to 58.1 degrees on the master's schematic, under the architecture's 55 at seven of ten points (doc/design.md); and the failures that `make crossings` found on commit ef8c215 at crossings of the transistor and passive corners that the signed-off corners do not pair (doc/crossings.md): the tails follow the resistor corner and fail the bias bench's windows, the locked V_TUNE leaves the pump's range at ff and hot with high passives, where the loop does not lock, and IM3 misses at high passives. The crossings were not run again after the tail boost. None of these is mended.

![V_TUNE, master start-up and the lock pin at tt](doc/top_tt.png)

![Locked and trimmed response at the five corners](doc/response_corners.png)

![The drawn core, from the GDS of the CI run of commit 83966a3](doc/micora_core.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp_i, inn_i, inp_q, inn_q | input | differential I and Q from the mixer, common mode at vcm |
| outp_i, outn_i, outp_q, outn_q | output | differential I and Q to the next stage, common mode at vcm |
| vcm | output | common-mode level for the driving mixer, 0.53 VDD (gate load only) |
| ref | input | 2 MHz CMOS reference |
| en | input | high runs the loop; low resets the PFD, precharges V_TUNE and holds the VCO's start-up kick |
| trim3 to trim0 | input | trim code, loaded into micora_ctrl's register while en is low and held from its rising edge; code 8 nominal, 1% per step |
| lock | output | from micora_ctrl: high after two windows of 16 reference cycles in a row with the master within one count of 16 edges |

## Use

```
make sim        # the whole circuit at the typical corner: lock, start-up and the complex response
make layout     # draws micora_core into build/layout with Magic, and extracts it for the benches
make rtl        # compiles micora_ctrl for ngspice's d_cosim under Icarus (build/rtl)
make test       # pytest, then signoff run on every configuration in signoff/, then the open items
make crossings  # each block's shortest bench at the crossings of the specification's ranges (outside CI)
make model-records  # long records on the Verilog-A model from a sign-off run's parameters (outside CI)
```

`make test` is what CI runs (`.ci/run` installs the Python packages first). Each bench can also be run alone at one corner, for example `signoff sim signoff/micora.toml trim --corner tt`.

CPU time of each bench in the CI run of commit 83966a3, from the cpu_s figure that every bench prints (ngspice's analysis time for the decks top, cmfb and bias; the CPU time of the bench's child processes for the command benches). The whole run took 253 CPU minutes (`time` of `.ci/run`: 248.9 minutes user, 4.0 system) and 40 minutes on 8 cores, over the project's budget of 200 CPU minutes at the five corners; signoff/pending lists it as run_cost.

| Bench | CPU per run | Runs | Target per run |
|---|---|---|---|
| top | 22.6 to 28.5 minutes (24.8 on average) | 5 corners | 15 minutes |
| trim | 5.1 to 8.7 minutes (6.6 on average) | 5 corners and 8 mismatch samples | 6 minutes |
| noise | 0.9 to 1.5 minutes | 5 corners | 2 minutes |
| im3 | 1.5 to 2.0 minutes | 5 corners | 3 minutes |
| core | 18 to 47 seconds | 5 corners | 3 minutes |
| model | 1.2 to 1.8 minutes | 5 corners | 4 minutes |
| dies | 1.3 minutes | tt | 5 minutes |
| logic | 0.1 s | once | together with flow, 10 minutes |
| flow | 1.8 minutes | once | together with logic, 10 minutes |
| cmfb | 9 to 15 seconds | 5 corners | 1 minute |
| bias | 0.2 to 0.5 s (1 us ramp) and 4.3 to 4.5 s (1 ms ramp) | 5 corners at two ramps | 1 minute |

The benches' own figures add up to 237 CPU minutes: the top bench 124 and the trim bench 86 of them. The top bench runs 76 us, its lock window ending at the lock row's 60 us, and runs micora_ctrl under Icarus through d_cosim, which costs about 5 CPU minutes a run (doc/notes/top-cosim-cpu.md). The decks run on KLU, ngspice's sparse solver (doc/notes/sparse-solver.md), and the core on its extraction with merged fingers (doc/notes/extracted-core-fingers.md). signoff's own checks (extraction, LVS, DRC, the faults' reruns) take the rest of the run.

## Tools

- `signoff`, the sign-off command installed on the machine (`signoff help`). The project writes the circuits, benches and measurements, and `signoff` judges them: it runs every bench at the specification's corners and mismatch samples and holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. While rows or parts are still open the last line is SIGNOFF OPEN, and signoff/pending lists each one with its reason.
- ngspice 45 with the SKY130 process kit under `$PDK_ROOT` (sky130A, the combined models).
- Magic (the kit's device generators draw the core, and layout/extract.tcl extracts it for the benches, C only, with parallel fingers merged), with Magic, KLayout and Netgen run by `signoff` for DRC, LVS and its own extraction.
- Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt), for the measurement code in micora/ and the command benches.
- Icarus Verilog for micora_ctrl's testbench and for d_cosim, and the OpenROAD flow under `$FLOW_HOME` (Yosys with read_slang, OpenROAD, KLayout) for the flow bench on sky130hd.
- OpenVAF, which compiles the Verilog-A model (model/micora_filter.va) for ngspice.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, hand-written SPICE |
| rtl/ | micora_ctrl, the lock and trim-register logic (SystemVerilog), and its wrapper for d_cosim |
| model/ | the Verilog-A model of the filter and its tuning law |
| bench/ | the signed-off benches: plain decks (top, cmfb, bias) and command benches (noise, im3, trim, core, model, dies, logic, flow) |
| bench/logic/, bench/flow/ | micora_ctrl's testbench and reset test, and its flow configuration, constraints and timing script |
| bench/design/ | block benches used while designing, not signed off, and the design-review runs outside CI |
| bench/crossings/ | the configuration of `make crossings` |
| layout/ | the Magic script that draws micora_core, its extraction script and finger merge, and its plot script |
| micora/ | measurement and trim code shared by the benches |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design notes, the design review, the K_vco table and the loop margins |
| tests/ | pytest tests of the measurement and trim code |
| tests/faults/ | the planted faults, patches that the sign-off applies to a copy |
