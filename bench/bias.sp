Micora bias start-up with the filter's bias load, judged on copies of a tail and a top source
.param tramp=1u

vsup vdd 0 pwl(0 0 {tramp} {vdd})
vgnd vss 0 0
vtune vtune 0 1.3

xbias vss vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias

* the filter's bias load, 120 units with their outputs held by their own CMFB
xload vcm vcm outp outn outp outn vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=120

* probes: one tail, one top source and one bottom sink of a unit, drains read through 0 V sources
* at the unit's own drain voltages (tail 0.3 V, top 0.6 V below vdd, sink 0.4 V)
vdt dt 0 0.3
vds ds 0 0.4
vdp dp vdd -0.6
vprobe_tail dt ptail 0
vprobe_sink ds psink 0
vprobe_top ptop dp 0
xprobe_tail ptail vbn vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=2 nf=1 ad=2.262 as=2.262 pd=16.18 ps=16.18
xprobe_sink psink vbs vss vss sky130_fd_pr__nfet_01v8 w=1.37 l=4 nf=1 ad=0.397 as=0.397 pd=3.32 ps=3.32
xprobe_top ptop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6.51 l=4 nf=1 ad=1.89 as=1.89 pd=13.6 ps=13.6

.tran 10n {tramp+40u} 0 50n

.control
set num_threads=1
run

* end of the supply ramp, the first point at the final supply
let vdd_final = v(vdd)[length(v(vdd))-1]
let ramp_done = v(vdd) ge 0.999999*vdd_final
let ramp_end = vecmin(time + 1 - ramp_done)

* windows, uA, about 10% outside the unit's currents at the five corners with V_TUNE at 1.3 V
* (tail 5.6 to 7.6, sink 2.6 to 3.6, top 7.2 to 9.6 from slow_hot to fast_cold, probed at
* the unit's drain voltages at tt)
let tail_ua = i(vprobe_tail)*1e6
let sink_ua = i(vprobe_sink)*1e6
let top_ua = i(vprobe_top)*1e6
let outside = (tail_ua lt 5) + (tail_ua gt 8.4) + (sink_ua lt 2.35) + (sink_ua gt 3.95) + (top_ua lt 6.5) + (top_ua gt 10.6)
* last time any current sits outside its window; the whole record if it ends outside
let last_out = vecmax((outside gt 0)*time)
if last_out lt ramp_end
  let last_out = ramp_end
end
let start_us = (last_out - ramp_end)*1e6
let tail_final_ua = tail_ua[length(tail_ua)-1]
let sink_final_ua = sink_ua[length(sink_ua)-1]
let top_final_ua = top_ua[length(top_ua)-1]
echo "start_us = $&start_us"
echo "tail_final_ua = $&tail_final_ua"
echo "sink_final_ua = $&sink_final_ua"
echo "top_final_ua = $&top_final_ua"
rusage time
.endc
.end
