* Micora resonator: one I node and one Q node shifted to w0 = gmx/C
* Q lags I at positive frequency, so the I node takes -gmx VQ and the Q node +gmx VI.
* parasitic (fF) is the node's estimated device and wiring capacitance, differential,
* which the MIM capacitor gives up so that every node totals units x 1.82 pF.
.subckt resonator ip in qp qn vtune vcm vbn vbs vbnc vbp vbpc vdd vss units=5 parasitic=0

* node capacitors, units of 30 um x 30 um (1.82 pF) less the parasitic
* The length keeps the area an exact multiple of the unit, edge bias included.
XCi ip in sky130_fd_pr__cap_mim_m3_1 w=30 l={30.15*units-0.15-parasitic/60.3}
XCq qp qn sky130_fd_pr__cap_mim_m3_1 w=30 l={30.15*units-0.15-parasitic/60.3}

* cross-coupling
Xq2i qp qn in ip in ip vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units={units}
Xi2q ip in qp qn qp qn vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units={units}
.ends
