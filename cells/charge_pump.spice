* Micora charge pump: source-switched, about 1 uA each way, with a floor on the down side
.subckt charge_pump up dn out vbn vbp vdd vss

* reference current, Vgs over R
* The pump current is an nfet's Vgs over a res_high_po of the loop filter's R type, so I R
* follows Vgs (0.48, 0.43 and 0.38 V at slow_cold, tt and fast_hot) and is highest where
* K_vco is lowest. The constant-gm lines would make I R rise 60% towards fast_hot, where
* K_vco is highest, and spread the crossover 3.5 to 1.
* XMsense is a low-threshold device in weak inversion at 0.5 to 1.3 uA from vbn. A standard
* nfet left XMfollow no headroom under the reference diode at slow_cold (1.16 V across it).
* XMfollow puts Vgs across XRref (112 kohm) and draws about 4 uA from the reference diode.
XMbias_n bias_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMbias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_p gate_d bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense gate_d vgs vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMfollow ref gate_d vgs vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRref1 vgs r_1 vss sky130_fd_pr__res_high_po w=1 l=57
XRref2 r_1 r_2 vss sky130_fd_pr__res_high_po w=1 l=57
XRref3 r_2 r_3 vss sky130_fd_pr__res_high_po w=1 l=57
XRref4 r_3 r_4 vss sky130_fd_pr__res_high_po w=1 l=57
XRref5 r_4 r_5 vss sky130_fd_pr__res_high_po w=1 l=57
XRref6 r_5 vss vss sky130_fd_pr__res_high_po w=1 l=57

* reference diode, four times the pump current
XMref_p ref ref ref_ps vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMref_ps ref_ps vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2 pF on ref
* up_s steps by about 0.3 V at every up pulse. Without this capacitor the step moved ref by 90 mV
* and the up current reached only 0.75 uA within the reset pulse.
XCref ref vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* up source and its switch, a quarter of the reference diode
Xup_inv up up_b vdd vss inverter
XMup_sw up_s up_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMup out ref up_s vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* down reference, a copy of the leg's current into a local nfet diode
* Both directions are quarter mirrors of the same current with equal finger widths (2 um).
XMdref_p dref ref dref_ps vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMdref_ps dref_ps vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdref_n dref dref dref_ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMdref_ns dref_ns vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* down source and its switch
XMdn steer dref dn_s vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn_sw dn_s dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floor of the down side
* The down current is steered between out and vdd by a pair that compares out with 0.64 VDD,
* about 0.1 V under the lowest locked V_TUNE and above the triode turn-on at every corner. With
* no reference edges the PFD holds dn, and V_TUNE then stops at the floor with the master running.
* W 4 against W 1 puts the split point 40 mV under the divider and gives the whole current to
* out from about 0.08 V above it.
XMfloor_out out out steer vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=36.64 ps=36.64
XMfloor_ref vdd floor steer vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* floor divider, 0.64 VDD, 1.4 uA
* 9 of 14 segments of 100 um, w 0.35.
XRfl1 vdd fl_1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRfl2 fl_1 fl_2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRfl3 fl_2 fl_3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRfl4 fl_3 fl_4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRfl5 fl_4 floor vss sky130_fd_pr__res_high_po w=0.35 l=100
XRfl6 floor fl_6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRfl7 fl_6 fl_7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRfl8 fl_7 fl_8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRfl9 fl_8 fl_9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRfl10 fl_9 fl_10 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRfl11 fl_10 fl_11 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRfl12 fl_11 fl_12 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRfl13 fl_12 fl_13 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRfl14 fl_13 vss vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends
