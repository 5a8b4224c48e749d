* Micora master VCO: a copy of resonator 2 with trimmed capacitance, run as a quadrature oscillator
.subckt master_vco ip in qp qn vtune en trim0 trim1 trim2 trim3 vcm vbn vbs vbnc vbp vbpc vdd vss

* The resonator's contents are written out here (mirrors resonator.spice, units=5), because the
* trim must take capacitance away from nominal and resonator.spice holds its full 5 unit capacitors.

* fixed node capacitors, 0.92 of 5 units less 1505 fF
* Each node gives up its 11 output and 11 input units (265 fF), the core's extracted wiring (about
* 1000 fF differential) and the loads of its nonlinear conductance and slicer (about 240 fF), as
* the core bench measured them. Resonator 2 gives up the same units, its own wiring and node 2's
* loads outside the core, so at code 8 a master node carries what filter node 2 carries.
* Each node is cut into ten pieces, as in the resonator.
XCi0 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCi1 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCi2 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCi3 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCi4 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCi5 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCi6 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCi7 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCi8 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCi9 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCq0 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCq1 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCq2 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCq3 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCq4 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCq5 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCq6 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCq7 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCq8 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}
XCq9 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*4.6-0.15-1505/60.3-9*0.1888)/10}

* cross-coupling
Xq2i qp qn in ip in ip vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=5
Xi2q ip in qp qn qp qn vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=5

* dummy loads, 6 units of inputs and 6 of outputs on each node
* They stand for the 3+3 ladder units on filter node 2. The input dummies drive a shorted
* output pair, which their own CMFB holds.
Xdin_i ip in dummy_i dummy_i dummy_i dummy_i vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
Xdout_i vcm vcm ip in ip in vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
Xdin_q qp qn dummy_q dummy_q dummy_q dummy_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
Xdout_q vcm vcm qp qn qp qn vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6

* amplitude control
* Each node is held at its dummy node's level, which is where a node with only transconductors
* on it settles, as filter node 2 does. The master then runs at the filter's common mode.
Xnl_i ip in dummy_i vbn vbs vbnc vbp vbpc vdd vss nonlinear_conductance
Xnl_q qp qn dummy_q vbn vbs vbnc vbp vbpc vdd vss nonlinear_conductance

* trim bits, code k gives (0.92 + 0.01 k) of nominal
* Each side holds 2w of the nominal 5 units, so the series pair adds w differentially.
* Switch widths follow the capacitors, so R C stays near 0.15 ns (w0 R C about 0.002) and an
* open switch leaves about 0.5% of its bit.
XC0ip ip sw0_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=2.865
XC0in in sw0_in sky130_fd_pr__cap_mim_m3_1 w=30 l=2.865
XC0qp qp sw0_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=2.865
XC0qn qn sw0_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=2.865
XS0ip sw0_ip trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0in sw0_in trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0qp sw0_qp trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0qn sw0_qn trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XC1ip ip sw1_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=5.88
XC1in in sw1_in sky130_fd_pr__cap_mim_m3_1 w=30 l=5.88
XC1qp qp sw1_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=5.88
XC1qn qn sw1_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=5.88
XS1ip sw1_ip trim1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1in sw1_in trim1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1qp sw1_qp trim1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1qn sw1_qn trim1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XC2ip ip sw2_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=11.91
XC2in in sw2_in sky130_fd_pr__cap_mim_m3_1 w=30 l=11.91
XC2qp qp sw2_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=11.91
XC2qn qn sw2_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=11.91
XS2ip sw2_ip trim2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2in sw2_in trim2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2qp sw2_qp trim2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2qn sw2_qn trim2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

XC3ip ip sw3_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=23.97
XC3in in sw3_in sky130_fd_pr__cap_mim_m3_1 w=30 l=23.97
XC3qp qp sw3_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=23.97
XC3qn qn sw3_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=23.97
XS3ip sw3_ip trim3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XS3in sw3_in trim3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XS3qp sw3_qp trim3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XS3qn sw3_qn trim3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* slicer dummy on Q
* The slicer's input pair, tail and diode loads on qp and qn, so that Q carries the same
* gate and Miller load as I. The outputs go no further.
XMsd1a sd_left qn sd_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMsd1b sd_right qp sd_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMsd2 sd_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsd3a sd_left sd_left vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsd3b sd_right sd_right vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up kick, with its own en inverter
* While en is low, XMkick holds ip near 0.16 V, so both nodes sit clipped in one fixed state
* and the oscillation always restarts from it. At W/L 2 it sinks more than the cells on ip can source.
XMen0 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen1 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMkick ip en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
