* Micora loop filter with precharge and ripple filter
.subckt loop_filter vctl vtune_f en vpre vdd vss

* C2 is the master's 34 triode gates and the wiring on vctl, about 2 pF

* R, 250 kohm in eight segments, the pump reference's resistor type
XR1 vctl r_1 vss sky130_fd_pr__res_high_po w=1 l=95.0
XR2 r_1 r_2 vss sky130_fd_pr__res_high_po w=1 l=95.0
XR3 r_2 r_3 vss sky130_fd_pr__res_high_po w=1 l=95.0
XR4 r_3 r_4 vss sky130_fd_pr__res_high_po w=1 l=95.0
XR5 r_4 r_5 vss sky130_fd_pr__res_high_po w=1 l=95.0
XR6 r_5 r_6 vss sky130_fd_pr__res_high_po w=1 l=95.0
XR7 r_6 r_7 vss sky130_fd_pr__res_high_po w=1 l=95.0
XR8 r_7 hold vss sky130_fd_pr__res_high_po w=1 l=95.0

* C1, 40 pF in 4 plates
XC1a hold vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XC1b hold vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XC1c hold vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XC1d hold vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* ripple filter, 599 kohm into 4 pF and the filter's triode gates (about 6 pF)
* The branch hangs on the pump node, so its resistance is several times R to keep it
* out of the loop's phase near crossover.
XRf1 vctl f_1 vss sky130_fd_pr__res_high_po w=1 l=228.0
XRf2 f_1 f_2 vss sky130_fd_pr__res_high_po w=1 l=228.0
XRf3 f_2 f_3 vss sky130_fd_pr__res_high_po w=1 l=228.0
XRf4 f_3 f_4 vss sky130_fd_pr__res_high_po w=1 l=228.0
XRf5 f_4 f_5 vss sky130_fd_pr__res_high_po w=1 l=228.0
XRf6 f_5 f_6 vss sky130_fd_pr__res_high_po w=1 l=228.0
XRf7 f_6 f_7 vss sky130_fd_pr__res_high_po w=1 l=228.0
XRf8 f_7 vtune_f vss sky130_fd_pr__res_high_po w=1 l=228.0
XCf vtune_f vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* precharge of C1 and vtune_f to 0.75 VDD while en is low, inside every corner's locking range
* The level sits between the lowest lock (0.61 VDD, fast_cold) and the highest (0.83 VDD,
* slow_hot) and nearer the top, because the pump is weakest at slow_hot (0.79 uA).
* The dividers are switched at the rails. A transmission gate from vpre at mid-rail barely conducts
* at slow_cold, so vpre is left unused. vctl follows through R within 0.2 us.
* The switches are L 0.35 because L 0.15 leaked 38 nA into the filter at fast_hot.
* The C1 divider (about 4.1 and 13.0 kohm) brings C1 within 1% by about 2 us after power-up and draws
* about 110 uA while en is low.
Xen_inv en en_b vdd vss inverter
XMhold_top hold_top en vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRhold_top hold_top hold vss sky130_fd_pr__res_high_po w=1 l=10.6
XRhold_bot hold hold_bot vss sky130_fd_pr__res_high_po w=1 l=37.9
XMhold_bot hold_bot en_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtune_top tune_top en vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRtune_top tune_top vtune_f vss sky130_fd_pr__res_high_po w=1 l=83
XRtune_bot vtune_f tune_bot vss sky130_fd_pr__res_high_po w=1 l=262
XMtune_bot tune_bot en_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
