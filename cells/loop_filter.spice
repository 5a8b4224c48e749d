* Micora loop filter with precharge and ripple filter
.subckt loop_filter vctl vtune_f en vpre vdd vss

* C2, 2 pF
XC2 vctl vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* R, 140 kohm in eight segments
* With 0.63 uA and K_vco of 6 to 8 MHz/V the loop crosses over near 100 kHz, with a damping of 0.9.
XR1 vctl r_1 vss sky130_fd_pr__res_high_po w=1 l=52.75
XR2 r_1 r_2 vss sky130_fd_pr__res_high_po w=1 l=52.75
XR3 r_2 r_3 vss sky130_fd_pr__res_high_po w=1 l=52.75
XR4 r_3 r_4 vss sky130_fd_pr__res_high_po w=1 l=52.75
XR5 r_4 r_5 vss sky130_fd_pr__res_high_po w=1 l=52.75
XR6 r_5 r_6 vss sky130_fd_pr__res_high_po w=1 l=52.75
XR7 r_6 r_7 vss sky130_fd_pr__res_high_po w=1 l=52.75
XR8 r_7 hold vss sky130_fd_pr__res_high_po w=1 l=52.75

* C1, 40 pF in four plates
XC1a hold vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XC1b hold vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XC1c hold vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XC1d hold vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* ripple filter, 100 kohm into 4 pF
* The triode gates on vtune_f add about 6 pF, which varies with V_TUNE and corner. The MIM keeps
* the time constant between 0.77 and 1.1 us.
XRf1 vctl f_1 vss sky130_fd_pr__res_high_po w=1 l=75.8
XRf2 f_1 f_2 vss sky130_fd_pr__res_high_po w=1 l=75.8
XRf3 f_2 f_3 vss sky130_fd_pr__res_high_po w=1 l=75.8
XRf4 f_3 vtune_f vss sky130_fd_pr__res_high_po w=1 l=75.8
XCf vtune_f vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* precharge of C1 and vtune_f to 0.64 VDD while en is low
* The dividers are switched at the rails. A transmission gate from vpre at mid-rail barely conducts
* at slow_cold, so vpre is left unused. vctl follows through R within 0.2 us.
* The switches are L 0.35 because L 0.15 leaked 38 nA into the filter at fast_hot.
* The C1 divider (5.6 and 10.5 kohm) brings C1 within 1% by 1.7 us after power-up and draws
* about 120 uA while en is low.
Xen_inv en en_b vdd vss inverter
XMhold_top hold_top en vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRhold_top hold_top hold vss sky130_fd_pr__res_high_po w=1 l=16
XRhold_bot hold hold_bot vss sky130_fd_pr__res_high_po w=1 l=30.9
XMhold_bot hold_bot en_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtune_top tune_top en vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRtune_top tune_top vtune_f vss sky130_fd_pr__res_high_po w=1 l=118.6
XRtune_bot vtune_f tune_bot vss sky130_fd_pr__res_high_po w=1 l=217.5
XMtune_bot tune_bot en_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
