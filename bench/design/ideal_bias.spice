* Ideal bias for design benches only: current sources into diodes of the bias block's sizes
* The signed-off benches use cells/bias.spice.
ibn vdd vbn 4u
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2
ibs vdd vbs 4u
xbs vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
ibp vbp vss 7u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=4
ibnc vdd vbnc 2u
xbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6
ibpc vbpc vss 2u
xbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6
vcm vcm vss {0.53*vdd}
