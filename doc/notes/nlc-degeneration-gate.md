# Amplitude depended on the node's common mode

The degeneration device of the diode pair had its gate on vcm. Its drive then followed the gap between vcm and the node, not the drive of the diode pair, and a 20 mV offset of the node moved the cell's small-signal conductance by 6 uS, more than the whole net negative conductance. In the master the node sat 8 mV below vcm and the amplitude settled at 30 mV at tt, where the cell alone, driven at vcm, balanced at 43 mV.

The device is now split into two halves gated from p and from n. Their drive equals that of the diode pair at any common mode, and a 20 mV offset moves the conductance by less than 0.1 uS.
