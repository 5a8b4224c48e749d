# PFD set wrongly when the simulator stepped over its edges

Status: first cut; the slow latches of pfd-slow-latches.md replaced the 2 ns workaround as the fix.

With a 10 ns or 20 ns step limit, the master loop pumped down while the VCO was slow. The records showed the down flip-flop setting on falling edges of fb, or with no edge at all, and once the whole sequence of an fb edge, the flip-flop setting and the reset clearing up fell inside one 2 ns step, followed by trapezoidal ringing. The same PFD, driven alone with the recorded ref and fb waveforms, behaved correctly, and so did the loop with a 2 ns step limit, which locked at 1.986 MHz after 24 us at tt.

Tighter truncation-error settings (trtol 1 to 3, chgtol down to 1e-16) did not cure it and cost two to four times the CPU, and Gear integration did not cure it either. Every bench that runs the loop now uses a 2 ns step limit, which costs about 25% more CPU than 20 ns. The fb input of the PFD was also given the same two-inverter buffer as ref, because an unbuffered fb fell over about 1 ns.
