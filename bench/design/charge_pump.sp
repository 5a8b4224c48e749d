Micora charge pump current against output voltage

vsup vdd 0 {vdd}
vgnd vss 0 0
* V_TUNE at the bias's boost input, below its level at every corner
vtune_bias vtune 0 1.3
xbias vss vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias

* one pump pumping up, one pumping down, outputs held at vout
vout out 0 1.2
vmeas_up out out_up 0
vmeas_dn out out_dn 0
xpump_up vdd vss out_up vbn vbp vdd vss charge_pump
xpump_dn vss vdd out_dn vbn vbp vdd vss charge_pump

.control
set num_threads=1
op
let vgs_v = v(xpump_up.vgs)
echo "vgs_v = $&vgs_v"
dc vout 0.8 1.8 0.01

* keep 0.8 V to VDD - 0.25 V
let up_ua = -i(vmeas_up)*1e6
let dn_ua = i(vmeas_dn)*1e6
let window = (v(out) le v(vdd) - 0.25 + 1e-6) & (v(out) ge 1.25)
let far = 1e3*(1 - window)
let up_min = vecmin(up_ua + far)
let up_max = vecmax(up_ua - far)
let dn_min = vecmin(dn_ua + far)
let dn_max = vecmax(dn_ua - far)
let mismatch = abs(up_ua - dn_ua)/(up_ua + dn_ua)*200*window
let mismatch_pct = vecmax(mismatch)
let up_typ = up_ua[40]
let dn_typ = dn_ua[40]
meas dc up_at_1v45 find up_ua at=1.45
meas dc dn_at_1v0 find dn_ua at=1.0
meas dc dn_at_0v9 find dn_ua at=0.9
meas dc dn_at_1v1 find dn_ua at=1.1
meas dc dn_at_1v2 find dn_ua at=1.2
meas dc dn_at_1v3 find dn_ua at=1.3
meas dc dn_at_1v4 find dn_ua at=1.4
meas dc up_at_1v3 find up_ua at=1.3
meas dc floor_half when dn_ua=$&dn_typ/2 rise=1
meas dc floor_90 when dn_ua=0.9*$&dn_typ rise=1

echo "up_ua_at_1v2 = $&up_typ"
echo "dn_ua_at_1v2 = $&dn_typ"
echo "up_min_ua = $&up_min"
echo "up_max_ua = $&up_max"
echo "dn_min_ua = $&dn_min"
echo "dn_max_ua = $&dn_max"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
