* Micora charge pump: source-switched, 0.63 uA each way at tt
.subckt charge_pump up dn out vbn vbp vdd vss

* up reference leg
* The up source mirrors a wide local diode fed from vbn, and vbp is left unused. A vbp mirror
* needs about 0.3 V across it and loses 10% of its current at VDD - 0.25 V.
* The leg runs 2.6 uA, four times the up current, so its diode holds ref firmly between pulses.
* W 4.2 (against 4 for the same density) makes up for the leg's lower drain voltage, about 0.77 V.
XMref_n ref vbn ref_ns vss sky130_fd_pr__nfet_01v8 w=4.2 l=2 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMref_ns ref_ns vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref_p ref ref ref_ps vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMref_ps ref_ps vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2 pF on ref
* up_s steps by about 0.3 V at every up pulse. Without this capacitor the step moved ref by 90 mV
* and the up current reached only 0.75 uA within the reset pulse.
XCref ref vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* up source and its switch
* A quarter of the reference diode (W 2 against W 8 in four fingers, both L 1), 0.65 uA. The pump current was
* cut from 2.5 uA so that the I R step of a pulse moves the VCO by about 0.5 MHz, not 1.3 MHz.
Xup_inv up up_b vdd vss inverter
XMup_sw up_s up_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMup out ref up_s vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* down reference, a copy of the leg's current into a local nfet diode
* Both directions are quarter mirrors of the same 2.6 uA with equal finger widths (2 um), because
* a W 1 nfet on vbn ran 17% under its density and left up and down 45% apart.
XMdref_p dref ref dref_ps vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMdref_ps dref_ps vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdref_n dref dref dref_ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMdref_ns dref_ns vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* down source and its switch
XMdn out dref dn_s vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn_sw dn_s dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
