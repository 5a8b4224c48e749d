# Nonlinear conductance moved the master's common mode

The first nonlinear conductance fed its tails from fixed vbp sources sized to match them. At the node's level the sources gave 0.9 uA per side more than the tails at tt (1.4 uA at slow_cold, 0.66 uA at fast_hot). The transconductors' CMFB took up the excess only by letting the node rise, 19 mV at tt, and the tuning device loses drive as the node rises. The master ran 4.7% below a copy of resonator 2 with the same loads at vtune 1.15 V (tt), about 0.25% per mV of common mode, more than half of the trim range on that side.

The cell now has its own common-mode loop. Part of each top source (about 3.3 uA of 15) is steered by a sense amplifier that compares the node with the cell's vcm pin, and the master ties that pin to its dummy node, the shorted output of the input dummies. That node is held by a transconductor CMFB alone, so it sits where filter node 2 sits. With the loop the master node stays within 1.3 mV of the dummy node. Against a copy of resonator 2 with the master's dummy loads, the master's small-signal frequency now agrees to 0.1% at tt and fast_hot. At slow_cold it is 0.8% low, because in that copy the loaded node sits 3.2 mV below its own dummy node, through the input common mode of the dummies tied to vcm.
