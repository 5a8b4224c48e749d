# Closed-loop check failed at its start

The trim bench takes each code's V_TUNE from a staircase of the master alone and then runs the
whole loop once at the chosen code, started from that V_TUNE, to show that the loop holds it. The
first version of that run started with the PFD's outputs forced low by .ic and the master kicked
by 250 fC on its I node, and ran 16 us.

At tt (sign-off sim of the trim bench on the second-cut cells, 2026-12-22) three faults showed up:

- In five of nine runs the PFD check counted one illegal transition. The operating point had fb
  high, and at the first step the dn flip-flop set with no fb edge. The latches' state at the
  operating point follows fb, not the forced outputs.
- The first reference cycles pulled V_TUNE down by about 5 mV, and the loop took about 16 us to
  bring it back, so at 16 us the master still ran 0.10% fast and the lock check failed.
- A kick on the Q node instead (to line the first fb edge up with the reference) made it worse:
  V_TUNE rose by 20 mV.

The run now forces fb low as well, so the slicer's first rising edge is a real edge that sets dn,
kicks the I node by 310 fC (about 40 mV, near the settled amplitude) and runs 30 us. At tt it ends
within 0.07 mV of the staircase's V_TUNE with the master at 1.99999 MHz and no illegal transition.
The extra 14 us costs about 2.5 CPU minutes a run.

## Aligned start (extracted core)

With the extracted core the 30 us run still spent its first microseconds pulling V_TUNE away from
the estimate and bringing it back, because the master's first fb edge came at an arbitrary phase of
the reference. The kick now drives the I node negative, so the master's first rising zero crossing
comes about a quarter period after the 48 ns kick ends, and the reference's first rising edge is
put there (FIRST_REFERENCE_EDGE in micora/benches.py, a quarter period plus 48 ns). The loop then
starts near zero phase error and the run is 16 us again. In `signoff sim signoff/micora.toml trim
--corner tt` on the tree of the commit that made this change, the closed loop ended
-0.264 mV from the staircase's estimate at tt and -0.506 to 0.065 mV over the eight mismatch
samples, with the master within 0.03% of 2 MHz and V_TUNE moving 0.021 to 0.515 mV over the last
5 us; the trim run cost 221 to 330 CPU seconds.

## Short kick (mismatch sample 6)

In the sign-off run that first held the tail boost, mismatch sample 6 at tt counted one illegal PFD
transition. Its I node sat a few millivolts positive at the operating point, so the slicer began to
raise fb at the first step, and the 48 ns kick pulled the node negative only after fb had risen:
fb gave a 28 ns runt that the slow latches did not resolve. Starting the I node 10 mV negative by
.ic (v(vco_ip) and v(vco_in) about vcm) removed the runt, but it forced the master's common mode at
the operating point, and the master then ran about 5% slow for its first 4 us; at tt and in seven of
eight samples the loop had not settled at 16 us (master up to 0.19% fast, V_TUNE moving up to 1.9 mV
over the last 5 us). The kick now carries the same 312 fC in 5.3 ns (65 uA), which overcomes the
offset before the slicer can follow it. The same closed-loop decks, rerun by hand from the
`signoff sim signoff/micora.toml trim --corner tt` folders with the short kick and the reference's
first edge still at 173 ns, gave no illegal transition and a locked master at tt and samples 1, 2
and 6 (2.00020, 1.99980, 2.00026 and 2.00034 MHz, V_TUNE moving at most 0.55 mV); sample 6 with the
old kick counted the illegal transition again. The first fb edge came near 192 ns in every run,
about 60 ns after the master's zero crossing, through the slicer's delay. With the reference's
first edge moved to a quarter period after the short kick's end (131 ns), fb lagged it by 61 ns,
the first up pulses lifted V_TUNE by about 12 mV, and sample 1 still moved 1.07 mV over the last
5 us; so the edge stays at a quarter period plus 48 ns, 20 ns before the first fb edge.
