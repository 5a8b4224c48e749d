# Trim bench not locked with the extracted core

Status: resolved. The closed loop now starts aligned with the reference (closed-loop-check-start.md, Aligned start), and with the extracted core in the models configuration the trim bench at tt ends its loop within 0.6 mV of the staircase at tt and every mismatch sample. The 5 mV offset below was not seen again; its cause was not found.

With the extracted core in the whole circuit, `signoff sim signoff/micora.toml trim --corner tt --samples 0` (commit f7f7326) ended in the closed-loop check: V_TUNE moved 1.5 mV over the last 5 us, against the bench's 1 mV. In that run V_TUNE started at the staircase's estimate, 1.3027 V, and was still creeping at 16 us: 1.3044, 1.3072 and 1.3081 V at the ends of 7, 12 and 16 us. The trim search itself ran to its end, so the figures of the response were never reached.

The loop needs about 5 mV more than the master alone on its staircase, and it gets there slowly. The cause is not found yet. That run's closed loop was 16 us long; the bench now runs 30 us and compares the master's own V_TUNE, and it was not repeated with the extracted core. The staircase and the loop run hold the same extracted core, so the likely difference is the loop's own settling, as in the trim lock settling note, now with the core's wiring. A longer loop run, or a start from the loop's own level, would tell.
