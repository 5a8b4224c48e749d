* Micora phase-frequency detector
.subckt pfd ref fb en up dn vdd vss

* input buffers
* Both clocks pass through two inverters. An unbuffered fb fell over about 1 ns, and on that slow
* edge the flip-flop's internal loop raced its clock gate and set dn on the falling edge.
Xref_in1 ref ref_b vdd vss inverter
Xref_in2 ref_b ref_ck vdd vss inverter
Xfb_in1 fb fb_b vdd vss inverter
Xfb_in2 fb_b fb_ck vdd vss inverter

* up flip-flop on the rising edge of ref
* Edge-triggered D flip-flop with D high, from NAND gates.
* The latch gates are slow on purpose: nfets L 4 and pfets L 2, W 0.42, give their nodes
* edges of 5 to 15 ns. Minimum-size latches (50 to 150 ps edges) were stepped over at the
* loop's 2 ns step and landed in wrong states. The clocks stay fast from their buffers,
* so the latches' internal loops cannot race a falling clock.
XMr1_p1 r1 r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr1_p2 r1 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr1_n1 r1 r4 r1_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr1_n2 r1_s1 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2_p1 r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2_p2 r2 clr_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2_p3 r2 ref_ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2_n1 r2 r1 r2_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2_n2 r2_s1 clr_b r2_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2_n3 r2_s2 ref_ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr3_p1 r3 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr3_p2 r3 ref_ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr3_p3 r3 r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr3_n1 r3 r2 r3_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr3_n2 r3_s1 ref_ck r3_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr3_n3 r3_s2 r4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr4_p1 r4 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr4_p2 r4 clr_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr4_n1 r4 r3 r4_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr4_n2 r4_s1 clr_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr5_p1 up r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr5_p2 up up_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr5_n1 up r2 r5_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr5_n2 r5_s1 up_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr6_p1 up_b up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr6_p2 up_b r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr6_p3 up_b clr_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr6_n1 up_b up r6_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr6_n2 r6_s1 r3 r6_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr6_n3 r6_s2 clr_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dn flip-flop on the rising edge of fb
XMf1_p1 f1 f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf1_p2 f1 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf1_n1 f1 f4 f1_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf1_n2 f1_s1 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf2_p1 f2 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf2_p2 f2 clr_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf2_p3 f2 fb_ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf2_n1 f2 f1 f2_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf2_n2 f2_s1 clr_b f2_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf2_n3 f2_s2 fb_ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf3_p1 f3 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf3_p2 f3 fb_ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf3_p3 f3 f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf3_n1 f3 f2 f3_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf3_n2 f3_s1 fb_ck f3_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf3_n3 f3_s2 f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf4_p1 f4 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf4_p2 f4 clr_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf4_n1 f4 f3 f4_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf4_n2 f4_s1 clr_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf5_p1 dn f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf5_p2 dn dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf5_n1 dn f2 f5_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf5_n2 f5_s1 dn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf6_p1 dn_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf6_p2 dn_b f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf6_p3 dn_b clr_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf6_n1 dn_b dn f6_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf6_n2 f6_s1 f3 f6_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf6_n3 f6_s2 clr_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset when both are high
XMboth_p1 both_b up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMboth_p2 both_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMboth_n1 both_b up both_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMboth_n2 both_s1 dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dead-zone delay
* L 1.5 inverters add to the slow gates' own delay. Both outputs stay high about 29 ns
* at zero phase error, so both pump currents are fully on before the reset.
XMdly1_n dly1 both_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdly1_p dly1 both_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdly2_n dly2 dly1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdly2_p dly2 dly1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdly3_n dly3 dly2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdly3_p dly3 dly2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdly4_n dly_out dly3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdly4_p dly_out dly3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clear, also held while en is low
* wider clear driver for its six gate loads
XMclr_p1 clr dly_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclr_p2 clr en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclr_n1 clr dly_out clr_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMclr_n2 clr_s1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMclr_n clr_b clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMclr_p clr_b clr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
