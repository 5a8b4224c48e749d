* Micora slicer: master VCO sine to a CMOS square wave, high while inp is above inn
.subckt slicer inp inn out vbn vdd vss

* input pair, 4 uA tail
* W 8 at 0.25 uA/um is near weak inversion, so 30 mV peak swings the pair over most of its range
XM1a left inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM1b right inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* diode loads
* The pair's drains must not swing. With a mirror load here the Miller effect of XM1b put
* 80 fF on the master's I node, and only on that side.
XM3a left left vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3b right right vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* both halves mirrored onto one node, 2 uA each
XM4 stage2 right vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 return left vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 return return vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 stage2 return vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, long channels
* Its nodes move over several nanoseconds, so the simulator resolves every edge at the
* loop's 2 ns step. The first inverter keeps a low threshold, which evens out the rise and
* fall delays of the slow stage2 edges.
XM8 buf stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 buf stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 out buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 out buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
