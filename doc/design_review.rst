Design review
=============

The plan was reviewed once before design work began. Each finding below gives the
failing case that showed it, its severity, the fix (or the reason for none) and the
test or run that covers it, with its result at this stage. Results name the run that
made them.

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
       trim.centre_error_untrimmed_pct (RESULT_TRIM).
   * - 2. The triode device conducts only above V_TUNE of about 0.8 to 0.9 V, so the
       tuning window is narrow and K_vco is 3 to 7 MHz/V, not 0.76 MHz/V.
     - high
     - The window is the triode turn-on to VDD less 0.25 V. K_vco was measured at
       every corner and trim codes 0 and 15 and the loop sized to it. V_TUNE is
       precharged while en is low.
     - ``bench/design/kvco.py`` sweeps the master frequency against V_TUNE
       (doc/kvco.md), and doc/loop.md gives the loop's phase margin from it.
       top.lock_us at every corner (RESULT_LOCK).
   * - 3. Noise referred by the positive-frequency gain alone reads sqrt(2) low; the
       source resistors read 4.07 instead of 5.75 nV/sqrt(Hz).
     - high
     - Noise is referred per input port, sqrt(2) times the output density over the
       RMS of the gains at +f and -f. G is about 70 uS.
     - The noise bench prints source_only_nv, the four source resistors alone
       referred the same way (RESULT_SOURCE_NOISE). noise.input_noise_uvrms at every
       corner (RESULT_NOISE).
   * - 4. A feedthrough at -40 dBc moves a true 36.9 dB image reading anywhere from
       32.3 to 47.3 dB, because the -2 MHz tone's response is coherent with the
       reference.
     - medium
     - The quiet window's 2 MHz phasor is subtracted from each tone window, and the
       reference spur is read in the quiet window.
     - ``bench/top_post.py`` subtracts the phasor. The run with the -2 MHz tone at
       zero amplitude: RESULT_ZERO_TONE.
   * - 5. A master copying a node with a different parasitic share sits several
       percent off before trim.
     - medium
     - The master copies resonator 2 with dummy inputs and outputs, and every node's
       MIM is reduced by its estimated parasitic capacitance, estimated alike for
       master and filter.
     - trim.centre_error_untrimmed_pct at tt (RESULT_UNTRIMMED). The extracted
       comparison is pending, stage 2.
   * - 6. A VCO amplitude of 100 to 150 mV compresses Gm by 3 to 8% at slow_cold.
     - medium
     - The amplitude is about 50 mV peak differential at slow_cold, and the slicer
       squares 30 mV.
     - ``bench/design/master_vco.py`` at slow_cold (RESULT_AMPLITUDE).
   * - 7. The cmfb bench chose the wrong node and broke one loop of several, reading
       the loop gain N times low.
     - medium
     - The heaviest node has the largest CMFB transconductance over its common-mode
       capacitance. Every CMFB loop on it is broken at once.
     - ``bench/cmfb.sp`` at every corner (RESULT_CMFB). The other candidates at
       fast_hot: RESULT_CANDIDATES.
   * - 8. Four windows of 32 reference cycles put the lock pin at 75 us.
     - medium
     - Two windows of 16 reference cycles.
     - Pending, stage 3 (micora_ctrl is not built yet).
   * - 9. Lock stays high after the reference stops.
     - medium
     - A VCO-domain counter clears lock after eight VCO edges with no reference edge.
     - Pending, stage 3.
   * - 10. Node 2 swings twice the input at the band edges.
     - medium
     - None to the topology; the datasheet states the clipping level.
     - Pending, stage 3 (im3 at 0.9 and 1.1 MHz and band-edge compression at
       slow_cold, for the datasheet).
   * - 11. A fresh lock for every trim code makes the trim bench cost one top bench
       per run.
     - medium
     - RESULT_TRIM_CPU_FIX
     - The trim bench's CPU time per run (RESULT_TRIM_CPU).
