Micora charge pump current against output voltage

vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vss vbn vbs vbnc vbp vbpc vcm vpre vdd vss bias

* one pump pumping up, one pumping down, outputs held at vout
vout out 0 1.2
vmeas_up out out_up 0
vmeas_dn out out_dn 0
xpump_up vdd vss out_up vbn vbp vdd vss charge_pump
xpump_dn vss vdd out_dn vbn vbp vdd vss charge_pump

.control
set num_threads=1
dc vout 0.9 1.8 0.01

* keep 0.9 V to VDD - 0.25 V
let up_ua = -i(vmeas_up)*1e6
let dn_ua = i(vmeas_dn)*1e6
let window = v(out) le v(vdd) - 0.25 + 1e-6
let far = 1e3*(1 - window)
let up_min = vecmin(up_ua + far)
let up_max = vecmax(up_ua - far)
let dn_min = vecmin(dn_ua + far)
let dn_max = vecmax(dn_ua - far)
let mismatch = abs(up_ua - dn_ua)/(up_ua + dn_ua)*200*window
let mismatch_pct = vecmax(mismatch)
let up_typ = up_ua[30]
let dn_typ = dn_ua[30]

echo "up_ua_at_1v2 = $&up_typ"
echo "dn_ua_at_1v2 = $&dn_typ"
echo "up_min_ua = $&up_min"
echo "up_max_ua = $&up_max"
echo "dn_min_ua = $&dn_min"
echo "dn_max_ua = $&dn_max"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
