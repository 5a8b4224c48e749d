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
       trim.centre_error_untrimmed_pct, in the CI run of commit 4eabeb0: ripple 1.58, 0.97 and 1.14 dB (slow_cold, tt, fast_hot; slow_cold open), untrimmed error +1.29, +0.40 and -1.44%.
   * - 2. The triode device conducts only above V_TUNE of about 0.8 to 0.9 V, so the
       tuning window is narrow and K_vco is 3 to 7 MHz/V, not 0.76 MHz/V.
     - high
     - The window is the triode turn-on to VDD less 0.25 V. K_vco was measured at
       every corner and trim codes 0 and 15 and the loop sized to it. V_TUNE is
       precharged while en is low.
     - ``bench/design/kvco.py`` sweeps the master frequency against V_TUNE
       (doc/kvco.md), and doc/loop.md gives the loop's phase margin from it.
       top.lock_us at every corner, in the CI run of commit 4eabeb0: 34.1, 18.6 and 10.6 us. The loop also proved marginal in the trim bench's locks (doc/notes/trim-lock-settling.md).
   * - 3. Noise referred by the positive-frequency gain alone reads sqrt(2) low; the
       source resistors read 4.07 instead of 5.75 nV/sqrt(Hz).
     - high
     - Noise is referred per input port: the I output's density over the RMS of the gains
       at +f and -f, which is sqrt(2) times the density over the positive-frequency gain
       when the image gain is small. G is about 70 uS.
     - The noise bench prints source_only_nv, the four source resistors alone
       referred the same way: 5.07, 5.76 and 6.29 nV/sqrt(Hz) at -40, 27 and 85 C in the CI run of commit 4eabeb0, each within 0.2% of the resistors' own sqrt(4kT 2 kohm). noise.input_noise_uvrms: 107.6, 144.3 and 175.0 uVrms.
   * - 4. A feedthrough at -40 dBc moves a true 36.9 dB image reading anywhere from
       32.3 to 47.3 dB, because the -2 MHz tone's response is coherent with the
       reference.
     - medium
     - The quiet window's 2 MHz phasor is subtracted from each tone window, and the
       reference spur is read in the quiet window.
     - ``bench/top_post.py`` subtracts the phasor. The run with the -2 MHz tone at
       zero amplitude has not been run yet (open for the next stage). In the runs made, the quiet window's phasor was -86 to -113 dBc of the wanted tone, so the subtraction moved the readings by well under 0.1 dB.
   * - 5. A master copying a node with a different parasitic share sits several
       percent off before trim.
     - medium
     - The master copies resonator 2 with dummy inputs and outputs, and every node's
       MIM is reduced by its estimated parasitic capacitance, estimated alike for
       master and filter.
     - trim.centre_error_untrimmed_pct at tt: +0.40% in the CI run of commit 4eabeb0. The extracted
       comparison is pending, stage 2.
   * - 6. A VCO amplitude of 100 to 150 mV compresses Gm by 3 to 8% at slow_cold.
     - medium
     - The amplitude is about 50 mV peak differential at slow_cold, and the slicer
       squares 30 mV.
     - ``bench/design/master_vco.py`` at slow_cold: with the amplitude at 40 mV the frequency fell 0.90% against the small-signal value (ideal bias, one run). The amplitude was later lowered to about 34 mV (doc/notes/vco-amplitude-loop-ringing.md), and this bench was not rerun at that setting.
   * - 7. The cmfb bench chose the wrong node and broke one loop of several, reading
       the loop gain N times low.
     - medium
     - The heaviest node has the largest CMFB transconductance over its common-mode
       capacitance. Every CMFB loop on it is broken at once.
     - ``bench/cmfb.sp`` at every corner: 130.8, 92.4 and 88.2 degrees in the CI run of commit 4eabeb0. The other candidate nodes at fast_hot have not been run yet (open for the next stage).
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
     - Not as planned. The lock runs hold only the master, the bias and the loop, and the
       filter is simulated only in .ac at the held V_TUNE, so a power-up lock costs about
       4 CPU-minutes at tt. Starting later codes from the previous V_TUNE was tried and
       cycle-slipped (doc/notes/trim-relock.md), so every code locks from power-up.
     - The trim bench prints its CPU time per run as cpu_s: 1360 to 1750 s in the CI run of commit 4eabeb0, with eight runs sharing the machine, well over the 6-minute target. Open for the next stage.
