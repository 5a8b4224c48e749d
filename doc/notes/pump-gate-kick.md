# Up current 0.75 uA at the end of the reset pulse

With the up source at W 16 L 2 and nothing else on its gate node, every up pulse stepped the source node up_s by about 0.3 V as the switch closed. Through the 0.2 pF of gate capacitance this lifted ref by 90 mV, and the up current reached only 0.1 to 0.75 uA within a 2.4 ns reset pulse against 2.5 uA for the down side. The recovery took about 12 ns. In the same bench vbn, with no filter load, dipped by 19 mV.

The up source and its diode are now W 8 L 1 (a quarter of the gate area at the same W/L), and a 2 pF MIM holds ref to VDD. The up current now settles at 2.38 uA within 0.5 ns. The PFD bench carries 30 pF on vbn and 55 pF on vbp, the filter's gate load. The reset pulse was lengthened from 2.4 to 4.7 ns (delay inverters of L 1.5), which raised the gain between -2 ns and +2 ns of phase error from 2.15 to 2.36 uA at tt (2.46 uA nominal).
