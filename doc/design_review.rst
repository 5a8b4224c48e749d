Design review
=============

The plan was reviewed before design work began (findings 1 to 11). The first cut was then
measured at every corner (C1 to C13), the second cut's plan was read again (P1 to P5), and a
second reading of the plan worked three more cases through it (R1 to R3); R4 came with the
slow_hot corner and R5 from a run of the lock pin at slow_cold. Each finding gives the failing case
that showed it, its severity, the fix (or the reason for none) and the test or run that covers it.
Design-bench results name the run and commit that made them. The sign-off figures of every row
are given once, in the README's results table, with the CI run that made them.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason
     - Test or run, result
   * - 1. With the unit equal to G the shift cells need 3.37, 1.66 and 3.37 units.
       Rounded to 3, 2, 3 the ideal ladder has 3.7 dB of ripple and the master sits
       13 to 18% off.
     - high
     - The unit is G/3. Ladder cells are 3 units, the input cell 6, the shift cells
       10, 5 and 10 units on 10, 5 and 10 unit capacitors.
     - ``tests/test_ladder.py`` evaluates the ideal complex ladder: exact table values
       give 1.00 dB and 36.9 dB, whole units 0.97 dB and 36.8 dB, the rounded case
       3.71 dB. Transistor figures: trim.ripple_db and
       trim.centre_error_untrimmed_pct in the README.
   * - 2. The triode device conducts only above V_TUNE of about 0.8 to 0.9 V, so the
       tuning window is narrow and K_vco is 3 to 7 MHz/V, not 0.76 MHz/V.
     - high
     - The window is the triode turn-on to VDD less 0.25 V. K_vco was measured at
       every corner and trim codes 0 and 15 and the loop sized to it. V_TUNE is
       precharged while en is low.
     - ``bench/design/kvco.py`` sweeps the master frequency against V_TUNE
       (doc/kvco.md), and doc/loop.md gives the loop's phase margin from it.
       top.lock_us at every corner, in the README. The second cut sized the loop again
       (C6).
   * - 3. Noise referred by the positive-frequency gain alone reads sqrt(2) low; the
       source resistors read 4.07 instead of 5.75 nV/sqrt(Hz).
     - high
     - Noise is referred per input port: the I output's density over the RMS of the gains
       at +f and -f, which is sqrt(2) times the density over the positive-frequency gain
       when the image gain is small. G is about 70 uS.
     - The noise bench prints source_only_nv, the four source resistors alone
       referred the same way, which must equal the resistors' own sqrt(4kT 2 kohm)
       (5.75 nV/sqrt(Hz) at 27 C). Both figures are in the README.
   * - 4. A feedthrough at -40 dBc moves a true 36.9 dB image reading anywhere from
       32.3 to 47.3 dB, because the -2 MHz tone's response is coherent with the
       reference.
     - medium
     - The quiet window's 2 MHz phasor is subtracted from each tone window, and the
       reference spur is read in the quiet window.
     - ``bench/top_post.py`` subtracts the phasor. ``signoff sim bench/design/image_zero.toml top
       --corner tt`` at commit 54ae3ca (outside CI) runs the whole-circuit bench with the -2 MHz
       tone at zero amplitude: the image reading is 98.1 dB, far below any feedthrough that could
       move the 30 dB row.
   * - 5. A master copying a node with a different parasitic share sits several
       percent off before trim.
     - medium
     - The master copies resonator 2 with dummy inputs and outputs, and every node's
       MIM is reduced by its estimated parasitic capacitance, estimated alike for
       master and filter.
     - trim.centre_error_untrimmed_pct in the README, and the core bench's extracted master
       against extracted resonator 2 (R3).
   * - 6. A VCO amplitude of 100 to 150 mV compresses Gm by 3 to 8% at slow_cold.
     - medium
     - The amplitude is about 50 mV peak differential at slow_cold, and the slicer
       squares 30 mV.
     - The second cut holds 30 to 45 mV (C4, P5).
   * - 7. The cmfb bench chose the wrong node and broke one loop of several, reading
       the loop gain N times low.
     - medium
     - The heaviest node has the largest CMFB transconductance over its common-mode
       capacitance. Every CMFB loop on it is broken at once.
     - ``bench/cmfb.sp`` now breaks every loop of nodes 1, 2, 3 and the master's I node in the
       whole filter and master, and prints the worst (C3).
   * - 8. Four windows of 32 reference cycles put the lock pin at 75 us.
     - medium
     - Two windows of 16 reference cycles.
     - The logic bench checks that the pin rises on the 51st reference edge after en with its
       master model locked (about 25 us), and the top bench prints the pin's rise at every corner
       (lock_pin_us in the README's table; 27.0 us at tt in ``signoff sim`` of the top bench on
       commit 94eb977, outside CI).
   * - 9. Lock stays high after the reference stops.
     - medium
     - A VCO-domain counter clears lock after eight VCO edges with no reference edge.
     - The logic bench's reference-loss cases: lock falls on the tenth VCO edge after the
       reference's last edge, 4.96 us (reference stopped high) and 5.27 us (stopped low) with its
       master model at 2 MHz, not within 4 us, because the synchroniser adds two edges to the
       eight (doc/notes/lock-clear-time.md; the eight edges are kept). Outside CI,
       ``bench/design/reference_loss.toml`` ran the whole circuit at slow_cold with the reference
       stopped from 34 to 44 us (on the circuits of commit a70c6a5): the lock pin fell 6.6 us after
       the reference's last edge, the master ran at 1.28 MHz late in the outage with V_TUNE no lower
       than 1.08 V, and after the reference returned V_TUNE was back within 1% in 14.1 us, the master
       ended locked at 2.0001 MHz and the lock pin rose again after 19.0 us.
   * - 10. Node 2 swings twice the input at the band edges.
     - medium
     - None to the topology; the datasheet states the clipping level.
     - ``bench/design/band_edge.toml`` (outside CI, on the circuits of commit 4484546, extracted
       core): IM3 with 30 mV tones at 0.9 and 1.1 MHz reads -36.4, -40.7 and -44.8 dBc at
       slow_cold, tt and fast_hot, and a single 1.0 MHz tone holds its gain within 0.1 dB up to
       60 mV and then clips, compressing by 1 dB at 81, 89 and 102 mV peak differential. The
       datasheet states these as the band-edge limits.
   * - 11. A fresh lock for every trim code makes the trim bench cost one top bench
       per run.
     - medium
     - Not as planned. The lock runs hold only the master, the bias and the loop, and the
       filter is simulated only in .ac at the held V_TUNE, so a power-up lock costs about
       4 CPU-minutes at tt. Starting later codes from the previous V_TUNE was tried and
       cycle-slipped (doc/notes/trim-relock.md), so every code locks from power-up.
     - Replaced by the staircase estimate of the second cut (C11).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason
     - Test or run, result
   * - C1. IM3 missed the row at slow_cold by 13 dB. The constant-gm bias cut the tail to
       2.7 uA there, gm1 R fell to 0.8, and the unit alone gave -38.9 dBc.
     - high
     - The unit runs 6.1 uA tails under an input pair of W 20 L 0.5, and a Vgs/R reference
       holds the tail within 4% of tt at slow_cold. At slow_cold the unit's IM3 is set by
       its current and branch current, not by the triode (doc/notes/unit-im3-slow-cold.md).
     - ``bench/design/unit.py`` at commit 4eedc4e, codes 0, 8 and 15: unit IM3 -58.3, -55.1
       and -53.1 dBc at slow_cold, -62.3, -58.3 and -56.0 at tt, -70.2, -62.8 and -59.7 at
       fast_hot. The filter's im3 row is in the README at every corner; the design target of
       -46 dBc is not reached at slow_cold.
   * - C2. The triode device locked 0.14 to 0.16 V above threshold, where Gm moves 0.3 to
       0.5% per mV of V_TUNE.
     - high
     - Triode W 1.8 L 4. The window moves to about 1.15 to 1.44 V, which the pump reaches at
       1.71 V.
     - ``bench/design/unit.py`` at commit 4eedc4e: overdrive at least 0.264 V (slow_cold,
       code 0) and gm1 R at least 2.79 at every corner and code. K_vco at the locked V_TUNE
       is in doc/kvco.md.
   * - C3. The nodes sat 44 to 80 mV under vcm, and with more tail current the whole filter's
       common mode latched at slow_cold and oscillated at tt.
     - high
     - Weak-inversion sense pairs, a mirror of gain 2.5 with a replica cascode, 1.2 uA of
       steering (13% of the top source, not the quarter of the plan, because more steering
       cost node 2 its margin: doc/notes/common-mode-steering-spread.md), and 0.59 pF
       common-mode capacitors on nodes 1 and 2 (doc/notes/common-mode-whole-filter.md).
     - ``bench/cmfb.sp`` now holds the whole filter and master and breaks every CMFB loop of
       nodes 1, 2, 3 and the master's I node; its worst margin is the cmfb row in the README.
       Node common mode from the same netlist at commit 4eedc4e: within 2.7 mV of vcm at
       every node and corner. A whole-filter start-up from a 1 us supply ramp settled every
       node within 4.4 mV of vcm by 4 us at slow_cold, with no latch.
   * - C4. The master's amplitude decayed from 34 to 6 mV at slow_cold and never settled.
     - high
     - The nonlinear conductance's tail blends a bias mirror with a local Vgs/R share, and the
       top bench reports the settled amplitude and counts start-up only inside 30 to 45 mV.
     - After the bias's last change the whole circuit read 5.3 mV at slow_cold and 45.7 mV
       at fast_hot, so the cell's tail was moved onto vbn and its degeneration shortened
       (doc/notes/master-amplitude-bias-change.md). ``bench/design/master_codes.py`` at commit
       f7722cb: 32.5 to 41.3 mV at every corner and codes 0, 8 and 15, settled 4.9 to 5.5 us
       after en, and the frequency moves at most 0.246% across 30 to 45 mV. The balance is
       steep (5% of tail width moves the amplitude from 38 to 50 mV at tt), so mismatch can
       move it far; the mismatch samples of the trim bench carry it. With the extracted core
       (``signoff run bench/design/master_window.toml``, outside CI, on the tree of the commit
       that put the extracted core in the models configuration): 31.3 to 43.7 mV at the three
       corners and codes 0, 8 and 15, settled 4.2 to 4.6 us after en, the frequency moving
       0.02 to 0.22% across the 30 to 45 mV window (worst at slow_cold, code 15; a second run
       of that bench, with the window's frequency move added); over the eight mismatch
       samples at tt 30.3 to 54.6 mV, with 8 of the 24 readings above 45 mV (sample 7
       highest), settled within 6.1 us. Not met over mismatch. Three recorded attempts
       (doc/notes/master-amplitude-extracted-core.md: larger devices by length, the same as
       series pairs, and a run with the conductances' mismatch taken away, which still left
       sample 7 at 46.4 mV) show it out of reach with the specification's conductance; it stays
       in signoff/pending (master_amplitude_mismatch) with its best figure.
   * - C5. At a 2 ns step the PFD changed state illegally and the loop wandered.
     - high
     - Slow latches (W 0.42, nfets L 4, pfets L 2) behind fast clock buffers, and a
       long-channel slicer output stage; the 2 ns step stays.
     - doc/notes/pfd-slow-latches.md: no illegal transition at 2 ns, and the 2 ns and 0.25 ns
       locks agree within 2.4 mV at 40 us (``bench/design/loop_lock.py``). Every bench that runs
       the PFD (top, and the trim bench's closed-loop check) fails on an illegal transition.
   * - C6. The loop was sized from a stale K_vco and part of the pump node's impedance, with
       40 to 48 degrees of margin.
     - high
     - Pump current from a Vgs over a res_high_po resistor of the loop R's type, so I R
       follows Vgs; R 250 kohm, C1 40 pF, the master's gates as C2, a 600 kohm ripple
       branch. Every lock run carries the filter's V_TUNE gates.
     - doc/loop.md, from ``bench/design/loop_margin.py`` at commit b903254: at least 56.8
       degrees with the sampling lag, crossover 56 to 100 kHz (1.80 to 1), at every corner
       and codes 0 and 15.
   * - C7. No bench checked that the loop had locked.
     - high
     - ``measure.lock_check``: the master within 0.1% of 2 MHz and V_TUNE moving under 1 mV
       over the last 5 us, or the bench fails. top's lock_us is given only then.
     - ``tests/test_measure.py`` feeds a wandering and a ringing record, which must fail. The
       top bench and the trim bench's closed-loop check call it.
   * - C8. The bias row passed with a dead bias.
     - high
     - The bias bench reads tail, sink and top probe devices against windows.
     - The fault ``bias_startup_disabled`` (tests/faults/bias_startup_disabled.patch) ties the
       start-up device's gate to vss; the sign-off's faults check must see the bias row fail.
       On a copy at commit 4eedc4e, start_us read 40 us (the whole record) at every corner.
   * - C9. No wire capacitors on the signal nodes.
     - medium
     - 100 fF per side on nodes 1 and 3, 200 fF per side on node 2's nets between the core and
       the filter. The master's nodes carried 100 fF per side on the core's ports until the
       extracted core took the schematic's place; now their wiring is the extraction's.
     - All sign-off figures carry them.
   * - C10. Successive approximation stopped one code below balance.
     - medium
     - The procedure compares the chosen code with the next one up and keeps the closer
       balance (micora/trim.py).
     - ``tests/test_trim.py``: a balance 0.4% above code 7 ends at code 8.
   * - C11. CI took 54 minutes on 8 cores; a trim run cost 16 to 29 CPU minutes.
     - high
     - V_TUNE from staircases of the master alone, one closed-loop check at the chosen code,
       responses of both signs in one ngspice session, noise and IM3 on the staircase's
       V_TUNE, IM3 over a 10 us window.
     - Met in the CI run of commit 4b70816: 74 CPU minutes and 14 minutes on 8 cores, with
       every bench within its target (README, CPU table; trim 3.3 to 4.6 CPU minutes a run).
       Three changes closed it: KLU, ngspice's sparse solver (doc/notes/sparse-solver.md); the
       core's extraction with parallel fingers merged (doc/notes/extracted-core-fingers.md);
       and a closed-loop check that starts aligned with the reference and runs 16 us instead
       of 30 (doc/notes/closed-loop-check-start.md). The CI run of commit 1f1ab3d, before
       them, took about 150 CPU minutes with the trim bench at 8.6 CPU minutes a run.
       ``make sim`` on a clean clone of commit ef8c215 took 8.5 minutes (7.8 CPU minutes),
       drawing and extracting the core included.
   * - C12. The records disagreed with the CI run.
     - medium
     - A timed-out sample counts as a failure and stays listed; every figure is given once,
       in the README, from the CI run it names; doc/notes/README.md indexes the notes and
       marks the first-cut ones that were replaced.
     - Read against the CI run named in the README.
   * - C13. .ci/run tested ``import venv``, which passes without Debian's python3-venv.
     - low
     - .ci/run tests ``import ensurepip``.
     - The CI run named in the README.

Review of the second cut's plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason
     - Test or run, result
   * - P1. The new current rules broke 3 mA at tt.
     - high
     - At most 19 uA a unit at tt; the bias may rise towards fast_hot.
     - 18.9 uA a unit at tt (``bench/design/unit.py``, commit 4eedc4e); top.idd_ma in the
       README.
   * - P2. The bench targets did not close the 200 CPU-minute budget.
     - high
     - top ends at 66 us; staircases for the trim search; the closed-loop check only in the
       trim bench.
     - Met at three corners (CI run of commit 4484546, 109 CPU minutes, C11); at the five
       corners open: 253 CPU minutes in the README's CPU table (run_cost in signoff/pending).
   * - P3. 55 degrees from the impedance alone still let the loop ring.
     - medium
     - The sampling lag is counted inside the margin and the crossover spreads at most 2 to 1.
     - doc/loop.md: at least 56.8 degrees with the lag, spread 1.80 to 1.
   * - P4. With the reference gone the master stopped before lock could clear.
     - medium
     - The pump's down side has a floor: a steering pair against a 0.64 VDD divider.
     - doc/notes/reference-loss-floor.md (``bench/design/loop_lock.py``, outside CI): after the
       reference stops at 44 us the master keeps running at 1.0 to 1.45 MHz at slow_cold and
       1.0 to 1.2 MHz at fast_hot. V_TUNE still creeps down, so a much longer outage could
       reach the turn-on at slow_cold. The logic bench's reference-loss case is under finding 9.
   * - P5. A 30 to 60 mV amplitude window breaks the 0.3% frequency rule.
     - medium
     - The window is 30 to 45 mV.
     - Met: at most 0.246% across the window, at slow_cold code 15 (C4).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason
     - Test or run, result
   * - R1. The trim bench trimmed again at each corner's temperature, while a production part
       is trimmed once at 27 C and 1.8 V and keeps its code.
     - high
     - The trim bench trims at the corner's process, 27 C and 1.8 V, then measures at the
       corner's own temperature and supply with the code held. The untrimmed error is code 8
       at the corner's own condition.
     - ``tests/test_benches.py`` checks that the trim condition keeps the models and moves
       only the temperature and supply. trim.centre_error_pct in the README is that figure.
   * - R2. A tester that changes the code with the loop running never reaches the register,
       which loads only at reset release.
     - high
     - micora/trim.py sets the code, pulses en, waits for lock and reads the tones, for every
       code it reads; the trim bench's device loads its code only on the en pulse.
     - ``tests/test_trim.py`` runs the procedure on a part that loads its register only on the
       en pulse, checks the order of the steps for every code, and shows that readings without
       the pulses all equal.
   * - R3. No bench measured image rejection with the extracted core.
     - high
     - micora_core is drawn (layout/micora_core.tcl) and judged extracted in its own
       configuration. The node capacitors give up the extracted wiring (resonator 2 1520 fF,
       the master 1505 fF), and the models configuration simulates the core's own C-only
       extraction with merged fingers in place of its schematic, so top, trim, noise and im3
       run the drawn core (doc/layout.md, The extracted core in the whole circuit).
     - Done: the README's figures of the CI run it names are extracted for the core. Before
       that run, at tt on the tree of the commit that made the change (signoff sim, one bench
       at a time): the trim bench read 36.52 dB image rejection and 0.074% centre error, and
       35.61 to 36.54 dB and at most 0.432% over the eight mismatch samples; top read
       36.69 dB; the core bench read resonator 2 0.10% above a schematic copy (it was about
       -9% with the estimated allowances) and the master 0.20% above resonator 2.
   * - R4. At ss, 85 C, 1.71 V with high passives, 2 MHz needed V_TUNE above the supply.
     - high
     - The bias boosts every tail as V_TUNE nears 14/17 VDD.
     - top and trim at slow_hot in the README's CI run; doc/notes/slow-hot-tuning-range.md.
   * - R5. The documents put the lock pin on the 51st edge everywhere; a slow_cold run saw the 35th.
     - medium
     - The datasheet, README and design.md give both cases.
     - Documents only, no run made for it; top's lock_pin_us in the README.
