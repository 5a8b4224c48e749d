# Runs too slow for the CI budget, and .noise under KLU

The second cut's trim bench cost 8.6 CPU minutes a run in the CI run of commit 1f1ab3d, against
its 6-minute target, and with the extracted core in the whole circuit every whole-circuit run grew
by the core's 4,128 wiring capacitors.

## Cause

ngspice 45 solves with Sparse 1.3 unless told otherwise. The whole circuit's matrix has several
thousand nodes and is almost all empty, the case that KLU is made for; how much of each step went
into the solve was not profiled.

## Fix

The configurations set `[spice] options = "klu"`, the KLU sparse solver. The trim bench's 16 us
closed loop at tt (the deck of the CI run of commit 161b2bc, run again on both solvers side by side
while another CI run shared the machine) took 129.9 s of analysis time under KLU against 259.6 s
under Sparse 1.3. The records agree: V_TUNE at the filter within 19 uV and the master's I node
within 76 uV over the whole run, and the final V_TUNE within 0.5 uV; V_TUNE at the pump differs
by up to 1.3 mV only on the edges of its pump pulses, where the two runs' time points fall apart.

ngspice has no .noise analysis under KLU ("Noise simulation is not (yet) supported with 'option
KLU'"; `signoff sim signoff/micora.toml noise --corner tt`, 2026-12-22). The noise bench's own deck
sets `option sparse` in its control block before the noise analysis, which returns that deck to
Sparse 1.3; its other decks keep KLU.
