# Slicer loaded the master's I node through the Miller effect

The first slicer had a mirror load on its input pair and a common-source second stage. The pair's output node swings with a gain near 100, so the gate-drain capacitance of the device on inp was multiplied by that gain, and an AC run showed 80 fF (single-side current over differential voltage) on the master's I node, 0.9% of its capacitance and on the I node only.

The pair now has diode loads on both sides, and both halves are mirrored onto the high-gain node. The input capacitance is 22 fF at tt (23 fF slow_cold, 21 fF fast_hot), and the duty cycle stays between 49.4% and 50.4% for a 30 mV peak input.
