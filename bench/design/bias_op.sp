Micora bias operating point

vsup vdd 0 {vdd}
vgnd vss 0 0

* V_TUNE at the bias's boost input, below its level at every corner
vtune_bias vtune 0 1.3
xbias vss vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias

.control
set num_threads=1
op

let vbn_v = v(vbn)
let vbs_v = v(vbs)
let vbnc_v = v(vbnc)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vcm_v = v(vcm)
let vpre_v = v(vpre)
let startup_v = v(xbias.st)

* currents per diode copy
let vbn_ua = @m.xbias.xmbn.msky130_fd_pr__nfet_01v8[id]*1e6/2
let vbs_ua = @m.xbias.xmbs.msky130_fd_pr__nfet_01v8[id]*1e6
let vbnc_ua = @m.xbias.xmbnc.msky130_fd_pr__nfet_01v8[id]*1e6
let vbp_ua = @m.xbias.xmbp.msky130_fd_pr__pfet_01v8[id]*1e6/3
let vbpc_ua = @m.xbias.xmbpc.msky130_fd_pr__pfet_01v8[id]*1e6
let core_ua = @m.xbias.xmna.msky130_fd_pr__nfet_01v8[id]*1e6
let idd_ua = -i(vsup)*1e6

echo "vbn_v = $&vbn_v"
echo "vbs_v = $&vbs_v"
echo "vbnc_v = $&vbnc_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vcm_v = $&vcm_v"
echo "vpre_v = $&vpre_v"
echo "startup_v = $&startup_v"
echo "core_ua = $&core_ua"
echo "vbn_ua = $&vbn_ua"
echo "vbs_ua = $&vbs_ua"
echo "vbnc_ua = $&vbnc_ua"
echo "vbp_ua = $&vbp_ua"
echo "vbpc_ua = $&vbpc_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
