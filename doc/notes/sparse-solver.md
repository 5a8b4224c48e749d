# Runs too slow for the CI budget, and .noise under KLU

The second cut's trim bench cost 8.6 CPU minutes a run in the CI run of commit 1f1ab3d, against
its 6-minute target, and with the extracted core in the whole circuit every whole-circuit run grew
by the core's 4,128 wiring capacitors.

## Cause

ngspice's default solver (Sparse 1.3) spends most of each time step factoring a matrix of several
thousand nodes that is almost all empty.

## Fix

The configurations set `[spice] options = "klu"`, the KLU sparse solver. On a 4 us run of the
closed loop at tt the records matched the default solver's within 1 uV and the run took 37 CPU
seconds against 89 (a run of the session of 2026-12-22 whose working tree was lost before it was
committed; not repeated).

ngspice has no .noise analysis under KLU ("Noise simulation is not (yet) supported with 'option
KLU'"; `signoff sim signoff/micora.toml noise --corner tt`, 2026-12-22). The noise bench's own deck
sets `option sparse` in its control block before the noise analysis, which returns that deck to
Sparse 1.3; its other decks keep KLU.
