# micora_ctrl under d_cosim nearly doubles the top bench's CPU

With micora_ctrl running under Icarus through d_cosim, the top bench at tt took 705 to 762 s of
ngspice analysis time (`signoff sim signoff/micora.toml top --corner tt` on commits 9dccb28 and
94eb977), against 412 s for the same deck with the trim pins wired straight to the core and no logic,
run beside it on the same machine. The figures agreed within the last digits (image rejection 36.689
against 36.686 dB, reference spur -67.87 against -67.87 dBc, lock at 3.125 us in both).

## Cause

Not traced inside ngspice. The bridges' delays are not it: with 1 ns in place of 10 ps at the inputs,
2 ns output edges and a 1 ns d_cosim delay, the run took 798 s, with the same figures. The logic
changes state only on the reference's and the master's edges, so the time is spent in the
co-simulation's handling of the analog steps rather than in the logic itself.

## Fix

None. The top bench keeps the logic, because the trim register and the lock pin must act in the
whole-circuit run, and the three corners' extra 15 CPU minutes fit the run-cost budget. The README's CPU
table gives the top bench's time in the CI run that it names.
