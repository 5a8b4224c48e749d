Micora loop filter precharge, release and ripple filter

vsup vdd 0 pwl(0 0 1u {vdd})
vgnd vss 0 0
* V_TUNE at the bias's boost input, below its level at every corner
vtune_bias vtune 0 1.3
xbias vss vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias

* en rises at 8 us, after the bias and the load have settled, so the kick is the switches' own.
* The pump then draws 2.5 uA for 2 us.
ven en 0 pwl(0 0 8u 0 8.01u {vdd})
ipump vctl 0 pwl(0 0 30u 0 30.01u 2.5u 32u 2.5u 32.01u 0)
xfilter vctl vtune_f en vpre vdd vss loop_filter

* the filter's triode devices as the ripple filter's load
xload vcm vcm outp outn outp outn vtune_f vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=120

* ripple filter alone, driven by a 10 mV step
ven_hi en_hi 0 {vdd}
vstep vstep 0 pwl(0 1.3 40u 1.3 40.001u 1.31)
xstep vstep vtune_step en_hi vpre vdd vss loop_filter
xload_step vcm vcm outp2 outn2 outp2 outn2 vtune_step vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=120

.tran 10n 50u 0 20n

.control
set num_threads=1
run

* precharge levels at release, and the last time C1 was 1% away from its level
meas tran hold_rel find v(xfilter.hold) at=7.99u
meas tran vctl_rel find v(vctl) at=7.99u
meas tran tune_rel find v(vtune_f) at=7.99u
let charging = time lt 8u
let hold_out = abs(v(xfilter.hold) - hold_rel) gt 0.01*hold_rel
let hold_us = vecmax(hold_out*charging*time)*1e6
let target = 0.72*v(vdd)[length(v(vdd))-1]
echo "precharge_target_v = $&target"
echo "precharge_hold_v = $&hold_rel"
echo "precharge_vctl_v = $&vctl_rel"
echo "precharge_tune_v = $&tune_rel"
echo "precharge_hold_us = $&hold_us"

* kick from the switches, drift with no pump current, then a 2.5 uA, 2 us pump pulse
meas tran vctl_kick find v(vctl) at=8.5u
meas tran vctl_rest find v(vctl) at=29.9u
meas tran vctl_pump find v(vctl) at=32u
meas tran vctl_held find v(vctl) at=39.9u
let kick_mv = (vctl_kick - vctl_rel)*1e3
let drift_mv = (vctl_rest - vctl_kick)*1e3
let pump_jump_mv = (vctl_pump - vctl_rest)*1e3
let pump_held_mv = (vctl_held - vctl_rest)*1e3
echo "kick_mv = $&kick_mv"
echo "drift_mv = $&drift_mv"
echo "pump_jump_mv = $&pump_jump_mv"
echo "pump_held_mv = $&pump_held_mv"

* ripple filter time constant
meas tran t63 when v(vtune_step)=1.306321 rise=1 from=40u
let ripple_tau_us = (t63 - 40u)*1e6
echo "ripple_tau_us = $&ripple_tau_us"
.endc
.end
