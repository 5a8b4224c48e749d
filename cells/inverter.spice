* Micora inverter
.subckt inverter a y vdd vss

* near-minimum, pfet 2.4 times wider for about equal edges
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
