* Micora complex filter: resonators 1 and 3 and the ladder cells
* Resonator 2 sits beside the master VCO in micora_core, so its nodes are ports here.
.subckt complex_filter inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q n2p_i n2n_i n2p_q n2n_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss

* resonators 1 and 3
* Parasitics per unit cell: 6.8 fF at the outputs and 17.3 fF at the inputs, differential, and
* 50 fF of wiring per node. Node 1 also gives up 296 fF for its common-mode capacitors. Node 1 carries 22 output and 16 input units. Node 3 carries 16 and 16,
* plus the next stage (one input unit and 0.5 pF per side).
Xres1 n1p_i n1n_i n1p_q n1n_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss resonator units=10 parasitic=773
Xres3 outp_i outn_i outp_q outn_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss resonator units=10 parasitic=703

* I ladder
* Input cell of 6 units is twice the ladder G, for 0 dB in the passband.
Xin_i inp_i inn_i n1p_i n1n_i n1p_i n1n_i vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
Xt1_i n1p_i n1n_i n1n_i n1p_i n1n_i n1p_i vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
X21_i n2p_i n2n_i n1n_i n1p_i n1n_i n1p_i vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
X12_i n1p_i n1n_i n2p_i n2n_i n2p_i n2n_i vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
X32_i outp_i outn_i n2n_i n2p_i n2n_i n2p_i vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
X23_i n2p_i n2n_i outp_i outn_i outp_i outn_i vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
Xt3_i outp_i outn_i outn_i outp_i outn_i outp_i vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3

* Q ladder
Xin_q inp_q inn_q n1p_q n1n_q n1p_q n1n_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
Xt1_q n1p_q n1n_q n1n_q n1p_q n1n_q n1p_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
X21_q n2p_q n2n_q n1n_q n1p_q n1n_q n1p_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
X12_q n1p_q n1n_q n2p_q n2n_q n2p_q n2n_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
X32_q outp_q outn_q n2n_q n2p_q n2n_q n2p_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
X23_q n2p_q n2n_q outp_q outn_q outp_q outn_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
Xt3_q outp_q outn_q outn_q outp_q outn_q outp_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3

* estimated wire loads, per side
* Nodes 1 and 3 run about 0.8 mm of metal 2 (0.13 fF/um) per side between their cells, 100 fF,
* which is the 50 fF differential that each node's MIM gives up for wiring.
Cw_n1p_i n1p_i vss 100f
Cw_n1n_i n1n_i vss 100f
Cw_n1p_q n1p_q vss 100f
Cw_n1n_q n1n_q vss 100f
Cw_outp_i outp_i vss 100f
Cw_outn_i outn_i vss 100f
Cw_outp_q outp_q vss 100f
Cw_outn_q outn_q vss 100f

* common-mode capacitors on node 1, 0.59 pF per side
* Node 1 carries the most CMFB per unit of common-mode capacitance (22 driving units). Without
* these its common-mode loop crossed over near 63 MHz with 24 degrees in the whole filter,
* where the I to Q cross-coupling adds phase; node 3 has the next stage's 0.5 pF.
XCcm_n1p_i n1p_i vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCcm_n1n_i n1n_i vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCcm_n1p_q n1p_q vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCcm_n1n_q n1n_q vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* Node 2's nets run from the core to the filter's ladder cells, about 1.5 mm of metal 2 per
* side, 200 fF: 100 fF differential, which resonator 2's MIM gives up. They sit here, on the
* filter's node 2 ports, so that every bench holding the filter carries them.
Cw_n2p_i n2p_i vss 200f
Cw_n2n_i n2n_i vss 200f
Cw_n2p_q n2p_q vss 200f
Cw_n2n_q n2n_q vss 200f

* common-mode capacitors on node 2, 0.59 pF per side
* Without them node 2's common-mode loop kept 5 to 35 degrees in the whole filter: its loop
* crossed over near 56 MHz, where the common-mode resonances of nodes 1 and 3 and of the Q
* side couple in through the ladder and cross-coupling cells. Resonator 2 (in the core) gives up
* 296 fF for them.
XCcm_n2p_i n2p_i vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCcm_n2n_i n2n_i vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCcm_n2p_q n2p_q vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCcm_n2n_q n2n_q vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends
