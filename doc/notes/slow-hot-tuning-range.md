# No lock at slow_hot: the master needed V_TUNE above the supply

## What was seen

slow_hot (ss, 1.71 V, 85 C, high resistors and capacitors) joined the locked corners with
fast_cold. `signoff sim signoff/micora.toml top trim noise im3 cmfb bias model --corner
slow_hot,fast_cold` on the circuits of commit 5a93eef gave, at slow_hot:

| Bench | Figure |
|---|---|
| top | the master at 1.748 MHz (-12.59%) at 50 us, V_TUNE at the filter 1.479 V and still rising, the lock pin never high |
| trim | the closed-loop check ended 1.32% slow (every mismatch sample 1.3 to 2.4% slow) |
| im3 | -36.6 dBc at the held V_TUNE of 1.742 V |
| model | no rise of the master's frequency near 1.88 V |

fast_cold locked (22.6 us) and met its rows. `python3 bench/design/unit.py slow_hot` put code 8's lock
at V_TUNE 1.756 V with 5.07 uA tails, gm1 99 uS, gm1 R 1.5, a triode overdrive of 0.89 V and a unit
IM3 of -49.0 dBc. The pump's up side holds its 0.79 uA there only to about 1.55 V.

## Cause

At lock R = 1/Gm - 2/gm1, so gm1 R = gm1/Gm - 2 whatever the triode device's size. At slow_hot the
node capacitors are 12% high, so the loop needs 12% more Gm, while gm1 is lowest: the tails are a
Vgs over res_high_po, which falls with temperature and with the high resistor corner (5.07 uA against
6.12 at tt), and the input pair's gm/Id falls from 25 at -40 C to 19.5 at 85 C because it runs near
weak inversion. The triode device then has to supply nearly all of the Gm, with the mobility of
85 C and slow devices, so its gate needs more than the supply. The three earlier corners paired
slow devices with cold only, where the reference's Vgs rises and holds the tails.

## What did not work

Both were run on the unit alone with `bench/design/unit.py`, outside CI.

- A wider triode device (W 2.52 in place of 1.8) brought slow_hot's lock to 1.462 V, but gm1 R stays
  at 1.5 and the unit's IM3 at -48.9 dBc, about -37 dBc in the filter. At fast_cold its overdrive fell
  to 0.13 V and the unit's IM3 from -61.1 to -54.2 dBc.
- No fixed tail reference made of res_high_po and the kit's MOS devices holds the tails at both
  slow_cold and slow_hot without raising tt. A blend of the constant-gm core (which rises with
  temperature) and the Vgs / R reference, flat from slow_cold to slow_hot, gives both 0.88 of tt's
  tail. Reaching 6 uA at slow_hot then takes 6.8 uA at tt, about 2.95 mA, and 7.8 uA at the fast
  corners, where the noise is closest to its row. The process moves a threshold by only about 3%,
  against the resistor's 14%.

## Fix

The bias block (cells/bias.spice) gains a tail boost: a differential pair compares V_TUNE with
14/17 of VDD and adds up to a constant-gm copy (about 4.5 uA) to the Vgs / R reference's diode, so
every bias line rises together once V_TUNE nears the top of the pump's range. Only slow_hot locks
that high (0.83 VDD); every other corner locks 0.14 V or more under the level, where the pair is
off. At slow_hot the tails reach about 8.5 uA, code 8 locks at 1.437 V with gm1 R 3.4 and a unit
IM3 of -60.7 dBc. The pair reads V_TUNE on the pump node: with the ripple filter's node its 6 us lag
let the loop overshoot and it had not settled at 50 us.

Three more changes came from the whole-circuit runs at slow_hot (`signoff sim ... top`):

- The boost raises vbn, which also feeds the master's nonlinear conductance, and the master's
  amplitude rose to 46.9 mV at code 8, over its 30 to 45 mV window. The conductance's tail takes a
  larger share from its local Vgs / R branch, which the boost does not reach (XM2 W 8.5 from 8.8,
  XM2b W 0.66 from 0.42). `signoff sim bench/design/master_window.toml` then read 31.9 to 42.5 mV at
  code 8 over the five corners.
- With the loop precharged to 0.72 VDD (1.23 V) the master still ended 0.37% fast at 50 us: the
  slew from the precharge leaves a phase error that decays with R C1, about 10 us. The precharge
  moved to 0.75 VDD, between fast_cold's lock (0.61 VDD) and slow_hot's (0.83 VDD), nearer the top
  because the pump is weakest at slow_hot. The master then ended 0.101% fast at 50 us at slow_hot
  and 0.069% slow at fast_cold.
- The top bench's lock window ends at 60 us, the lock row's limit, in place of 50 us, and its quiet
  and tone windows follow it.

## Result

In the CI run of commit 83966a3 (five corners, SIGNOFF PASS) slow_hot locked from power-up in
22.6 us with the master 0.045% from 2 MHz at 60 us, image rejection 36.55 dB in the top bench and
36.45 dB after trim, ripple 1.18 dB, IM3 -48.9 dBc and noise 144.2 uVrms. fast_cold kept its rows:
lock 28.1 us, ripple 1.44 dB, noise 173.3 uVrms, centre error after trim 2.77%, IM3 -49.0 dBc.
The supply current reads 3.55 mA at slow_hot (the specification states it at tt only, where it
is 2.73 mA), and the CI run's CPU rose to 253 minutes, over the project's 200 (signoff/pending).
