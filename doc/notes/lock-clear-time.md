# Lock falls 5 us after the reference stops, not 4 us

The plan expected eight VCO edges to clear lock within about 4 us of the reference stopping, and the
design review's test for that case asks for lock to fall within 4 us. In the logic bench lock fell
4.96 us after the reference stopped high and 5.27 us after it stopped low, with the bench's master
model at 2 MHz.

## Cause

The count starts at the last reference edge that the VCO domain has synchronised, and the two-flop
synchroniser adds two VCO edges to the eight, so lock clears on the tenth VCO edge after the
reference's last edge. The plan's 4 us counted eight edges at 2 MHz alone. With the reference gone the
master also slows towards the pump's floor (1.3 to 1.45 MHz at first, doc/notes/reference-loss-floor.md),
so in the whole circuit the clear comes later: at slow_cold, in the whole-circuit run of
bench/design/reference_loss.toml on the circuits of commit a70c6a5, lock fell 6.6 us after the
reference's last edge, with the master at 1.28 MHz late in the outage.

## Fix

None. The clear keeps the eight edges that the plan gives, and the logic bench checks that lock falls
exactly on the tenth edge and before its master model stops. A clear after four edges would meet 4 us
at 2 MHz, but it would also fire on a reference that is merely slow for a few cycles. The design
review's table records the case with the measured times.
