* Micora bias: Vgs/R reference run from a constant-gm core, bias lines and mid-rail levels
.subckt bias en vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss
* en is not used.

* constant-gm core, 2.4 uA per branch at tt
* The nfets run at 0.3 uA/um, in weak inversion, so the sinks mirrored from ng saturate
* with little voltage across them. XMnb is four fingers of XMna. Rdeg sets the current.
XMna ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMnb pg ng deg vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XRdeg deg vss vss sky130_fd_pr__res_high_po w=1 l=64

* core pfets, one 2 um finger per 2 uA
XMpa ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* The long pfet (0.5 uA) holds st high until the core runs, and XMsk pulls pg low meanwhile.
* One core finger then takes st near 0 V, which leaves XMsk off.
XMsp st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsn st ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Vgs/R reference, 4.85 uA at tt
* XMc4 holds ca at the gate-source voltage of XMc3, which runs on a copy of the core at
* 0.075 uA/um, deep in weak inversion, where that voltage falls fastest with temperature.
* The current in Rc then moves by 4% over the corners: the threshold's rise at -40 C offsets
* the resistor's high corner. The constant-gm current alone fell by 28% at slow_cold.
* The diode XMcp and its copy are low-threshold pfets: with pfet_01v8 the stack of XMcp, XMc4
* and Rc needs more than 1.71 V at -40 C.
XMc3src cb pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc3 cb ca vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMc4 pc cb ca vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRc ca vss vss sky130_fd_pr__res_high_po w=0.35 l=110
XMcp pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* loop compensation of the follower
XCc cb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tail boost from V_TUNE
* Hot with slow devices and high passives the tails fall to 5.1 uA, gm1 R drops to 1.5 and the
* master needs 1.74 V of V_TUNE. The pair adds the constant-gm copy to XMcp's diode once V_TUNE
* passes 14/17 of VDD, so gm1 rises there and V_TUNE locks near 1.44 V. Everywhere else V_TUNE
* stays 0.14 V or more under that level and the pair leaves the tails alone. XMst_a sinks from pc,
* the one high node of the reference, because a pfet_01v8 diode sits 1.1 V under vdd.
XMst_a pc vtune st_s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMst_b vdd div3 st_s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMst_tail st_s ng vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=2 nf=2 ad=3.83 as=3.83 pd=27.8 ps=27.8

* copy into nsum, and to the pfet diode psum
XMsum_c nsum pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMnsum nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMpsum_snk psum nsum vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMpsum psum psum vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* bias lines
* Each diode is a unit's device at about a unit's current, repeated. The densities at tt are
* about 20% above the first cut's (vbn 0.8, vbp 1.2, vbs 2.1 uA/um). vbn runs two copies and
* vbp three, because the filter hangs about 30 pF on vbn and 55 pF on vbp.

* vbn, 2 x W 7.5 L 2 at 6 uA
XMbn_src vbn psum vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
XMbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16

* vbs, W 1.25 L 4 at 2.5 uA
XMbs_src vbs psum vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMbs vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* vbnc, W 0.42 L 6 at 2.4 uA
XMbnc_src vbnc psum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vbp, 3 x W 5.5 L 4 at 6.5 uA
XMbp_snk vbp nsum vss vss sky130_fd_pr__nfet_01v8 w=33 l=2 nf=8 ad=9.57 as=9.57 pd=70.16 ps=70.16
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=4 nf=3 ad=4.785 as=4.785 pd=34.58 ps=34.58

* vbpc, W 1 L 6 at 2.4 uA
XMbpc_snk vbpc nsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm (9 of 17), vpre (11 of 17) and the boost level (14 of 17) divider
* 26 um units of 8.8 kohm, 12 uA in all. The string is stiff enough (37 kohm at vcm) for vcm to settle
* within 3.3 us under the gates of a 120-unit load.
XRdiv1 vdd div1 vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv2 div1 div2 vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv3 div2 div3 vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv4 div3 div4 vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv5 div4 div5 vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv6 div5 vpre vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv7 vpre div7 vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv8 div7 vcm vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv9 vcm div9 vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv10 div9 div10 vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv11 div10 div11 vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv12 div11 div12 vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv13 div12 div13 vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv14 div13 div14 vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv15 div14 div15 vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv16 div15 div16 vss sky130_fd_pr__res_high_po w=1 l=26
XRdiv17 div16 vss vss sky130_fd_pr__res_high_po w=1 l=26
.ends
