Micora phase-frequency detector and charge pump near zero phase difference

vsup vdd 0 {vdd}
vgnd vss 0 0
* V_TUNE at the bias's boost input, below its level at every corner
vtune_bias vtune 0 1.3
xbias vss vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias

* gate load of the filter on the pump's bias lines
cload_vbn vbn vss 30p
cload_vbp vbp vdd 55p

* en rises before the first edges
ven en 0 pwl(0 0 540n 0 550n {vdd})
vref ref 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)

* fb lagging and leading by 20 ns, aligned, lagging and leading by 2 ns
vfb_lag fb_lag 0 pulse(0 {vdd} 120n 1n 1n 249n 500n)
vfb_lead fb_lead 0 pulse(0 {vdd} 80n 1n 1n 249n 500n)
vfb_zero fb_zero 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
vfb_lag2 fb_lag2 0 pulse(0 {vdd} 102n 1n 1n 249n 500n)
vfb_lead2 fb_lead2 0 pulse(0 {vdd} 98n 1n 1n 249n 500n)

* each detector drives a pump into an output held at 1.3 V, inside the locking range
xlag ref fb_lag en up_lag dn_lag vdd vss pfd
xlead ref fb_lead en up_lead dn_lead vdd vss pfd
xzero ref fb_zero en up_zero dn_zero vdd vss pfd
xlag2 ref fb_lag2 en up_lag2 dn_lag2 vdd vss pfd
xlead2 ref fb_lead2 en up_lead2 dn_lead2 vdd vss pfd
vout_lag out_lag 0 1.3
vout_lead out_lead 0 1.3
vout_zero out_zero 0 1.3
vout_lag2 out_lag2 0 1.3
vout_lead2 out_lead2 0 1.3
xpump_lag up_lag dn_lag out_lag vbn vbp vdd vss charge_pump
xpump_lead up_lead dn_lead out_lead vbn vbp vdd vss charge_pump
xpump_zero up_zero dn_zero out_zero vbn vbp vdd vss charge_pump
xpump_lag2 up_lag2 dn_lag2 out_lag2 vbn vbp vdd vss charge_pump
xpump_lead2 up_lead2 dn_lead2 out_lead2 vbn vbp vdd vss charge_pump

.tran 20p 2.2u 0 100p

.control
set num_threads=1
run
let half = v(vdd)[length(v(vdd))-1]/2

* outputs while en is low
meas tran held_up max v(up_lag) from=0 to=540n
meas tran held_dn max v(dn_lead) from=0 to=540n
let held_mv = max(held_up, held_dn)*1e3
echo "held_mv = $&held_mv"

* pulse widths on the edge pair at 1.6 us
foreach case lag lead zero
  meas tran up_w trig v(up_$case) val=$&half rise=1 from=1.5u targ v(up_$case) val=$&half fall=1 from=1.5u
  meas tran dn_w trig v(dn_$case) val=$&half rise=1 from=1.5u targ v(dn_$case) val=$&half fall=1 from=1.5u
  let up_ns = up_w*1e9
  let dn_ns = dn_w*1e9
  echo "up_ns_$case = $&up_ns"
  echo "dn_ns_$case = $&dn_ns"
end

* charge per reference period, and the gain between -2 ns and +2 ns
foreach case lag lead zero lag2 lead2
  meas tran charge integ i(vout_$case) from=1.2u to=2.2u
  let q_fc = charge/2*1e15
  echo "charge_fc_$case = $&q_fc"
  let q_$case = charge
end
let gain_ua = (q_lag2 - q_lead2)/2/4e-9*1e6
echo "gain_near_zero_ua = $&gain_ua"
.endc
.end
