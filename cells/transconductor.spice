* Micora unit transconductor (units = parallel fingers of the unit cell)
* Gm = gm1 / (2 + gm1 R_triode), about 23 uS per unit near V_TUNE = 1.15 V at tt.
.subckt transconductor inp inn outp outn senp senn vtune vcm vbn vbs vbnc vbp vbpc vdd vss units=1

* input pair
* W 16 / L 0.5 puts 4 uA near weak inversion, so VGS stays low and the tail keeps 0.15 V at slow_cold
XM1a fold_p inp src_p vss sky130_fd_pr__nfet_01v8 w={16*units} l=0.5 nf={4*units} ad={2.32*units} as={2.32*units} pd={20.6*units} ps={20.6*units}
XM1b fold_n inn src_n vss sky130_fd_pr__nfet_01v8 w={16*units} l=0.5 nf={4*units} ad={2.32*units} as={2.32*units} pd={20.6*units} ps={20.6*units}

* triode degeneration on V_TUNE
* W/L 1.5 gives about 25 kohm at V_TUNE = 1.15 V, so gm1 R is near 1.8
XM2 src_p vtune src_n vss sky130_fd_pr__nfet_01v8 w={3*units} l=2 nf={units} ad={0.87*units} as={0.87*units} pd={6.6*units} ps={6.6*units}

* phase lead across the degeneration
* 59 fF per unit cancels most of the 0.37 degree lag that the source nodes add at 2 MHz.
* That lag raises the upper ripple peak of the ladder by Q enhancement.
XClead src_p src_n sky130_fd_pr__cap_mim_m3_1 w=5.3 l={5.45*units-0.15}

* tails, 4 uA each
* L 2 for output resistance, density 0.67 uA/um keeps Vdsat near 0.1 V
XM3a src_p vbn vss vss sky130_fd_pr__nfet_01v8 w={6*units} l=2 nf={units} ad={1.74*units} as={1.74*units} pd={12.6*units} ps={12.6*units}
XM3b src_n vbn vss vss sky130_fd_pr__nfet_01v8 w={6*units} l=2 nf={units} ad={1.74*units} as={1.74*units} pd={12.6*units} ps={12.6*units}

* top sources, 7 uA fixed and 1 uA from the CMFB
* L 4 at 1 uA/um runs gm/Id near 5 to keep their noise low
XM6a fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w={7*units} l=4 nf={units} ad={2.03*units} as={2.03*units} pd={14.6*units} ps={14.6*units}
XM6b fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w={7*units} l=4 nf={units} ad={2.03*units} as={2.03*units} pd={14.6*units} ps={14.6*units}
XM7a fold_p cmfb vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*units} l=1.7 nf={units} ad={0.12*units} as={0.12*units} pd={1.42*units} ps={1.42*units}
XM7b fold_n cmfb vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*units} l=1.7 nf={units} ad={0.12*units} as={0.12*units} pd={1.42*units} ps={1.42*units}

* cascodes, 4 uA each
XM8a outn vbpc fold_p vdd sky130_fd_pr__pfet_01v8 w={6*units} l=0.25 nf={units} ad={1.74*units} as={1.74*units} pd={12.6*units} ps={12.6*units}
XM8b outp vbpc fold_n vdd sky130_fd_pr__pfet_01v8 w={6*units} l=0.25 nf={units} ad={1.74*units} as={1.74*units} pd={12.6*units} ps={12.6*units}
XM4a outn vbnc sink_p vss sky130_fd_pr__nfet_01v8 w={4*units} l=0.5 nf={units} ad={1.16*units} as={1.16*units} pd={8.58*units} ps={8.58*units}
XM4b outp vbnc sink_n vss sky130_fd_pr__nfet_01v8 w={4*units} l=0.5 nf={units} ad={1.16*units} as={1.16*units} pd={8.58*units} ps={8.58*units}

* bottom sinks, 4 uA each
* the branch current equals the tail current, so the output can deliver the whole tail before it clips
XM5a sink_p vbs vss vss sky130_fd_pr__nfet_01v8 w={2*units} l=4 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}
XM5b sink_n vbs vss vss sky130_fd_pr__nfet_01v8 w={2*units} l=4 nf={units} ad={0.58*units} as={0.58*units} pd={4.58*units} ps={4.58*units}

* common-mode feedback through two differential pairs
* senp and senn are tied to outp and outn at every instance; they are separate pins
* only so that a testbench can break the common-mode loops of a node.
* Long sense devices (W/L 1/8) keep the loop gain near 53 dB and its crossover near 20 MHz.
* Only 1 uA of each top source is steered. The mirror devices are short (W/L 1/4 at L 1.7),
* because at L 4 their gate capacitance put a pole near 8 MHz and left 31 degrees of margin.
XM9a sense senp cm_a vss sky130_fd_pr__nfet_01v8 w={0.5*units} l=4 nf={units} ad={0.145*units} as={0.145*units} pd={1.58*units} ps={1.58*units}
XM9b cmfb vcm cm_a vss sky130_fd_pr__nfet_01v8 w={0.5*units} l=4 nf={units} ad={0.145*units} as={0.145*units} pd={1.58*units} ps={1.58*units}
XM9c sense senn cm_b vss sky130_fd_pr__nfet_01v8 w={0.5*units} l=4 nf={units} ad={0.145*units} as={0.145*units} pd={1.58*units} ps={1.58*units}
XM9d cmfb vcm cm_b vss sky130_fd_pr__nfet_01v8 w={0.5*units} l=4 nf={units} ad={0.145*units} as={0.145*units} pd={1.58*units} ps={1.58*units}
XM10a cm_a vbn vss vss sky130_fd_pr__nfet_01v8 w={1.5*units} l=2 nf={units} ad={0.44*units} as={0.44*units} pd={3.58*units} ps={3.58*units}
XM10b cm_b vbn vss vss sky130_fd_pr__nfet_01v8 w={1.5*units} l=2 nf={units} ad={0.44*units} as={0.44*units} pd={3.58*units} ps={3.58*units}
XM11a sense sense vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*units} l=1.7 nf={units} ad={0.12*units} as={0.12*units} pd={1.42*units} ps={1.42*units}
XM11b cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*units} l=1.7 nf={units} ad={0.12*units} as={0.12*units} pd={1.42*units} ps={1.42*units}
.ends
