* Micora resonator: one I node and one Q node shifted to w0 = gmx/C
* Q lags I at positive frequency, so the I node takes -gmx VQ and the Q node +gmx VI.
* parasitic (fF) is the node's estimated device and wiring capacitance, differential,
* which the MIM capacitor gives up so that every node totals units x 1.82 pF.
.subckt resonator ip in qp qn vtune vcm vbn vbs vbnc vbp vbpc vdd vss units=5 parasitic=0

* node capacitors, units of 30 um x 30 um (1.82 pF) less the parasitic
* The length keeps the area an exact multiple of the unit, edge bias included. Each node is cut
* into ten equal pieces for the core's common-centroid array. Every piece past the first adds
* 11.4 fF of edge, so the pieces give up 0.1888 um of length each to keep the node's total.
XCi0 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCi1 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCi2 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCi3 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCi4 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCi5 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCi6 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCi7 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCi8 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCi9 ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCq0 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCq1 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCq2 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCq3 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCq4 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCq5 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCq6 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCq7 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCq8 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}
XCq9 qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={(30.15*units-0.15-parasitic/60.3-9*0.1888)/10}

* cross-coupling
Xq2i qp qn in ip in ip vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units={units}
Xi2q ip in qp qn qp qn vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units={units}
.ends
