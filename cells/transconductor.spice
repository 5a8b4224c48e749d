* Micora unit transconductor (units = parallel fingers of the unit cell)
* Gm = gm1 / (2 + gm1 R_triode), about 23 uS per unit at lock; gm1 R is 2 to 3.
.subckt transconductor inp inn outp outn senp senn vtune vcm vbn vbs vbnc vbp vbpc vdd vss units=1

* input pair
* W 20 / L 0.5 at 6.1 uA runs near gm/Id 22, so gm1 reaches four times the locked Gm
XM1a fold_p inp src_p vss sky130_fd_pr__nfet_01v8 w={20*units} l=0.5 nf={4*units} ad={2.9*units} as={2.9*units} pd={25.8*units} ps={25.8*units}
XM1b fold_n inn src_n vss sky130_fd_pr__nfet_01v8 w={20*units} l=0.5 nf={4*units} ad={2.9*units} as={2.9*units} pd={25.8*units} ps={25.8*units}

* triode degeneration on V_TUNE
* W/L 0.45 needs 0.25 V or more of overdrive for the locked R, away from threshold
XM2 src_p vtune src_n vss sky130_fd_pr__nfet_01v8 w={1.8*units} l=4 nf={units} ad={0.522*units} as={0.522*units} pd={4.18*units} ps={4.18*units}

* phase lead across the degeneration
* 59 fF per unit cancels most of the lag that the source nodes add at 2 MHz.
* That lag raises the upper ripple peak of the ladder by Q enhancement.
XClead src_p src_n sky130_fd_pr__cap_mim_m3_1 w=5.3 l={5.45*units-0.15}

* tails, 6.1 uA each
* density 0.8 uA/um at L 2 keeps Vdsat near 0.11 V
XM3a src_p vbn vss vss sky130_fd_pr__nfet_01v8 w={7.8*units} l=2 nf={units} ad={2.262*units} as={2.262*units} pd={16.18*units} ps={16.18*units}
XM3b src_n vbn vss vss sky130_fd_pr__nfet_01v8 w={7.8*units} l=2 nf={units} ad={2.262*units} as={2.262*units} pd={16.18*units} ps={16.18*units}

* top sources, 7.8 uA fixed and 1.2 uA from the CMFB
* L 4 at 1.2 uA/um runs gm/Id near 6 to keep their noise low
XM6a fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w={6.51*units} l=4 nf={units} ad={1.89*units} as={1.89*units} pd={13.6*units} ps={13.6*units}
XM6b fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w={6.51*units} l=4 nf={units} ad={1.89*units} as={1.89*units} pd={13.6*units} ps={13.6*units}
XM7a fold_p cmfb vdd vdd sky130_fd_pr__pfet_01v8 w={2.1*units} l=0.5 nf={5*units} ad={0.609*units} as={0.609*units} pd={6.3*units} ps={6.3*units}
XM7b fold_n cmfb vdd vdd sky130_fd_pr__pfet_01v8 w={2.1*units} l=0.5 nf={5*units} ad={0.609*units} as={0.609*units} pd={6.3*units} ps={6.3*units}

* cascodes, 2.8 uA each
XM8a outn vbpc fold_p vdd sky130_fd_pr__pfet_01v8 w={6*units} l=0.25 nf={units} ad={1.74*units} as={1.74*units} pd={12.6*units} ps={12.6*units}
XM8b outp vbpc fold_n vdd sky130_fd_pr__pfet_01v8 w={6*units} l=0.25 nf={units} ad={1.74*units} as={1.74*units} pd={12.6*units} ps={12.6*units}
XM4a outn vbnc sink_p vss sky130_fd_pr__nfet_01v8 w={4*units} l=0.5 nf={units} ad={1.16*units} as={1.16*units} pd={8.58*units} ps={8.58*units}
XM4b outp vbnc sink_n vss sky130_fd_pr__nfet_01v8 w={4*units} l=0.5 nf={units} ad={1.16*units} as={1.16*units} pd={8.58*units} ps={8.58*units}

* bottom sinks, 2.8 uA each
* The branch carries 2.8 uA, above the 1.5 uA that a unit delivers at two 30 mV tones; the
* unit's IM3 at slow_cold improves by about 1.7 dB per added uA.
XM5a sink_p vbs vss vss sky130_fd_pr__nfet_01v8 w={1.37*units} l=4 nf={units} ad={0.397*units} as={0.397*units} pd={3.32*units} ps={3.32*units}
XM5b sink_n vbs vss vss sky130_fd_pr__nfet_01v8 w={1.37*units} l=4 nf={units} ad={0.397*units} as={0.397*units} pd={3.32*units} ps={3.32*units}

* common-mode feedback through two differential pairs
* senp and senn are tied to outp and outn at every instance; they are separate pins
* only so that a testbench can break the common-mode loops of a node.
* Each pair runs on 0.45 uA, and the mirror XM11b to XM7 has a gain of 2.5, so the CMFB steers
* 1.2 uA of each 8.7 uA top. The static error is the steering's corner spread over the sense
* pair's gm/Id, so the sense devices run in weak inversion (W 2 L 1), and the steering is kept
* small to hold the crossover down: with 2 uA the loop at node 2 kept 6 to 13 degrees.
* The mirror is short (L 0.5) to keep its pole above the crossover.
XM9a sense senp cm_a vss sky130_fd_pr__nfet_01v8 w={2*units} l=1 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}
XM9b cmfb vcm cm_a vss sky130_fd_pr__nfet_01v8 w={2*units} l=1 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}
XM9c sense senn cm_b vss sky130_fd_pr__nfet_01v8 w={2*units} l=1 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}
XM9d cmfb vcm cm_b vss sky130_fd_pr__nfet_01v8 w={2*units} l=1 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}
XM10a cm_a vbn vss vss sky130_fd_pr__nfet_01v8 w={1.28*units} l=4 nf={units} ad={0.371*units} as={0.371*units} pd={3.14*units} ps={3.14*units}
XM10b cm_b vbn vss vss sky130_fd_pr__nfet_01v8 w={1.28*units} l=4 nf={units} ad={0.371*units} as={0.371*units} pd={3.14*units} ps={3.14*units}
XM11a sense sense vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*units} l=0.5 nf={2*units} ad={0.2436*units} as={0.2436*units} pd={2.84*units} ps={2.84*units}
XM11b cmfb_x cmfb vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*units} l=0.5 nf={2*units} ad={0.2436*units} as={0.2436*units} pd={2.84*units} ps={2.84*units}
* replica of the cascode, so that XM11b sees the drain voltage of XM7 at every corner
XM12 cmfb vbpc cmfb_x vdd sky130_fd_pr__pfet_01v8 w={0.96*units} l=0.25 nf={units} ad={0.278*units} as={0.278*units} pd={2.5*units} ps={2.5*units}
.ends
