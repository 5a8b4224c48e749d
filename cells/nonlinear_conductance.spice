* Micora nonlinear conductance: negative at small signal, holding the master near 37 mV peak differential
.subckt nonlinear_conductance p n vcm vbn vbs vbnc vbp vbpc vdd vss

* cross-coupled pair
* 0.06 uA/um keeps the pair in deep weak inversion, where its conductance compresses soonest
XM1a p n tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
XM1b n p tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48

* tail, 6.4 uA from vbn and 0.8 uA from the local Vgs / R at tt
* The net negative conductance is a few percent of either side, so 10% of tail current moves the
* amplitude by about 60%. The diode pair runs from vbn, so a tail from vbn tracks it over the
* corners. The Vgs / R share falls 14% at slow_cold against 6% for vbn, so it is kept small. It
* does not follow the bias's V_TUNE boost, which raises vbn by about 60% at slow_hot, so its
* share holds the amplitude down there.
* The sense device is low-threshold for headroom under XMcopy at slow_cold (pump reference note).
XM2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=2.465 as=2.465 pd=17.58 ps=17.58
XM2b tail share vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=2 ad=0.191 as=0.191 pd=1.9 ps=1.9
XMshare share share vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMshare_p share copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcopy copy copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfollow copy sense_d vgs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsense sense_d vgs vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMsense_p sense_d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRvgs1 vgs r_1 vss sky130_fd_pr__res_high_po w=1 l=116
XRvgs2 r_1 vss vss sky130_fd_pr__res_high_po w=1 l=116

* degenerated diode pair, 12 uA each side
* At 0.6 uA/um the pair sits at the edge of weak inversion. Stronger, the start-up margin would
* shrink at fast_hot.
XM3a p p deg_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM3b n n deg_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM4a deg_p vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=3 ad=5.22 as=5.22 pd=37.74 ps=37.74
XM4b deg_n vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=3 ad=5.22 as=5.22 pd=37.74 ps=37.74

* triode degeneration, one half gated from each side
* Gated from p and n, it keeps the same drive as XM3a/b at any common mode of the node.
* The total width sets the amplitude and is steep, about 7 mV for each 0.1 um at L 0.75.
* At 43 mV with the first-cut unit (W 2.3) the master's frequency followed V_TUNE with a lag through its amplitude,
* and the tuning loop rang at its crossover instead of locking.
* L 0.75, not 1: the shorter triode device weakens the degeneration's rise at slow_cold relative
* to the pair (L 1 held 5 mV at slow_cold, L 0.5 left fast_hot without start-up). W 2.95 L 1 before.
* W 2.86, not 2.81: a wider triode device lowers the amplitude; with the extracted core the master
* ran 47.5 mV at fast_hot code 15 at W 2.81 (doc/notes/master-amplitude-extracted-core.md).
XM5a deg_p p deg_n vss sky130_fd_pr__nfet_01v8 w=2.86 l=0.75 ad=0.829 as=0.829 pd=6.3 ps=6.3
XM5b deg_p n deg_n vss sky130_fd_pr__nfet_01v8 w=2.86 l=0.75 ad=0.829 as=0.829 pd=6.3 ps=6.3

* top sources, 11.7 uA fixed and about 3.3 uA from the common-mode loop
XM6a p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=4 ad=3.19 as=3.19 pd=22.58 ps=22.58
XM6b n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=4 ad=3.19 as=3.19 pd=22.58 ps=22.58
XM10a p ctl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10b n ctl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode loop, holding the node at vcm
* Fixed sources alone left 0.9 uA per side over the tails (1.4 uA at slow_cold), which lifted
* the node by 19 mV and, through the tuning device, slowed the master by 4.7%. The loop's
* offset now sets the node's level, so the sense devices are long for matching.
XM7a sense p cm_a vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7b ctl vcm cm_a vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7c sense n cm_b vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7d ctl vcm cm_b vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8a cm_a vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM8b cm_b vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM9a sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9b ctl sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* One unit capacitor makes ctl the dominant pole. A 0.3 uA common-mode step on the master
* node then settles in 0.3 us without ringing at trim codes 0 and 15.
XCc ctl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
