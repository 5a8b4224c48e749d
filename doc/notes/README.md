# Design notes

Each note records one design failure met while building Micora: what was seen, the cause and the fix,
with the run that showed it. Notes from the first cut that the second cut replaced say so in their
status line and are kept for the history of the design. A first-cut note without such a line
describes a block whose fix the second cut kept or changed without a new failure; its sizes may be
out of date.

| Note | What failed | Status |
|---|---|---|
| [bias-line-settling](bias-line-settling.md) | Bias lines take 6.5 us to settle after a fast supply ramp | first cut |
| [bias-start-up-current](bias-start-up-current.md) | A bias that ran only on its start-up current | second cut |
| [cascode-bias-headroom](cascode-bias-headroom.md) | Output common mode 80 mV low from triode current sources | first cut |
| [closed-loop-check-start](closed-loop-check-start.md) | Closed-loop check failed at its start | second cut |
| [cmfb-mirror-pole](cmfb-mirror-pole.md) | Common-mode loop with 31 degrees of phase margin | first cut |
| [common-mode-steering-spread](common-mode-steering-spread.md) | Node common mode 14 mV off at the extreme corners | second cut |
| [common-mode-whole-filter](common-mode-whole-filter.md) | Common mode stable at one node, unstable in the whole filter | second cut |
| [core-node-track-coupling](core-node-track-coupling.md) | Core nodes coupled along their met3 tracks | second cut |
| [design-bench-spiceinit](design-bench-spiceinit.md) | Parallel design runs lost their .spiceinit | second cut |
| [extracted-core-fingers](extracted-core-fingers.md) | Finger-by-finger extraction slowed every run of the extracted core | second cut |
| [im3-unit-null](im3-unit-null.md) | IM3 of -38.5 dBc at tt, 1.5 dB short of the row | first cut; the second-cut unit is in unit-im3-slow-cold.md |
| [lock-clear-time](lock-clear-time.md) | Lock falls 5 us after the reference stops, not 4 us | micora_ctrl; kept, with its reason |
| [logic-vco-input-slew](logic-vco-input-slew.md) | micora_ctrl's VCO clock input too slow for the standard cells | micora_ctrl |
| [loop-limit-cycle](loop-limit-cycle.md) | Tuning loop wandering in a limit cycle | first cut; the loop was sized again (doc/loop.md) |
| [master-amplitude-bias-change](master-amplitude-bias-change.md) | Master amplitude out of its window after the bias change | second cut |
| [master-amplitude-corners](master-amplitude-corners.md) | Master amplitude spread 20 to 66 mV over the corners | second cut, before the bias's last change; master-amplitude-bias-change.md has the present cell |
| [master-amplitude-extracted-core](master-amplitude-extracted-core.md) | Master amplitude over its window with the extracted core | second cut; over mismatch out of reach after three attempts (master_amplitude_mismatch) |
| [mirror-finger-width](mirror-finger-width.md) | Mirror ratios off by 15% from unlike finger widths | first cut |
| [model-unit-law-threshold](model-unit-law-threshold.md) | The model's unit law fitted 0.9% low at slow_cold's lock | model |
| [model-unit-lead](model-unit-lead.md) | The unit's excess phase is a lead, which the model refused | model |
| [nlc-common-mode](nlc-common-mode.md) | Nonlinear conductance moved the master's common mode | first cut |
| [nlc-degeneration-gate](nlc-degeneration-gate.md) | Amplitude depended on the node's common mode | first cut |
| [nlc-tracking](nlc-tracking.md) | Negative and positive conductance did not track over the corners | first cut; master-amplitude-bias-change.md has the present cell |
| [node-two-capacitors-outside-benches](node-two-capacitors-outside-benches.md) | Node 2's capacitors were missing from the filter benches | second cut |
| [pfd-slow-latches](pfd-slow-latches.md) | PFD latches slowed for the loop's 2 ns step | second cut |
| [pfd-time-step](pfd-time-step.md) | PFD set wrongly when the simulator stepped over its edges | first cut; the slow latches of pfd-slow-latches.md replaced the 2 ns workaround as the fix |
| [pfet-bin-compatibility](pfet-bin-compatibility.md) | A short pfet fails the model check without the HSPICE compatibility mode | first cut |
| [precharge-dead-band](precharge-dead-band.md) | Loop filter precharge stalls at slow_cold | first cut |
| [pump-gate-kick](pump-gate-kick.md) | Up current 0.75 uA at the end of the reset pulse | first cut |
| [pump-reference-headroom](pump-reference-headroom.md) | Pump reference had no headroom at slow_cold | second cut |
| [pump-up-headroom](pump-up-headroom.md) | Up current 10% low near the top of the tuning window | first cut |
| [reference-loss-floor](reference-loss-floor.md) | Master kept running after the reference stopped | second cut |
| [resonator-two-wiring-allowance](resonator-two-wiring-allowance.md) | Resonator 2 slowed by the core's wiring | second cut; resolved, the allowances take the extracted wiring |
| [ripple-excess-phase](ripple-excess-phase.md) | Passband ripple of 1.5 to 2.0 dB from the cells' excess phase | first cut |
| [slicer-miller](slicer-miller.md) | Slicer loaded the master's I node through the Miller effect | first cut |
| [slow-hot-tuning-range](slow-hot-tuning-range.md) | No lock at slow_hot: the master needed V_TUNE above the supply | second cut; tail boost in the bias |
| [sparse-solver](sparse-solver.md) | Runs too slow for the CI budget, and .noise under KLU | second cut |
| [top-cosim-cpu](top-cosim-cpu.md) | micora_ctrl under d_cosim nearly doubles the top bench's CPU | micora_ctrl; kept |
| [transconductor-output-clipping](transconductor-output-clipping.md) | Transconductor output clipped at half the tail current | first cut; the second-cut unit runs 2.9 uA branches on 6.1 uA tails, sized for the 30 mV two-tone swing |
| [trim-lock-extracted-core](trim-lock-extracted-core.md) | Trim bench not locked with the extracted core | second cut; resolved by the aligned start of closed-loop-check-start.md, cause not found |
| [trim-lock-settling](trim-lock-settling.md) | Master lock runs that had not settled in the trim bench | first cut; the trim bench now takes V_TUNE from staircases of the master and checks one closed loop |
| [trim-relock](trim-relock.md) | Trim codes started from the previous V_TUNE cycle-slipped | first cut; the trim bench now takes V_TUNE from staircases of the master and checks one closed loop |
| [two-finger-switch-gate-contacts](two-finger-switch-gate-contacts.md) | Two-finger trim switch shorted its gate to its source | second cut |
| [unit-im3-slow-cold](unit-im3-slow-cold.md) | The unit's IM3 at slow_cold is set by current, not by the triode | second cut |
| [vco-amplitude-compression](vco-amplitude-compression.md) | Master ran 1.6% slow at its working amplitude | first cut; master-amplitude-corners.md has the second cut |
| [vco-amplitude-loop-ringing](vco-amplitude-loop-ringing.md) | Tuning loop ringing with a 43 mV master amplitude | first cut; master-amplitude-corners.md has the second cut |
