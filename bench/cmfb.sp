Micora common-mode loop at filter node 1, every CMFB loop on it broken at once
* Node 1 carries the most CMFB transconductance per unit of common-mode capacitance:
* 22 units of outputs (input cell 6, termination 3, ladder 3, cross-coupling 10) against
* 16 units of inputs. Every driving cell senses node b, the far side of the injection.

vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vbn vbs vbnc vbp vbpc vcm vpre vdd vss bias
vtune vtune 0 1.3

* cells that drive node 1, inputs at rest
xin vcm vcm ap an bp bn vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
xt1 vcm vcm an ap bn bp vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
x21 vcm vcm an ap bn bp vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
xq2i vcm vcm an ap bn bp vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=10

* cells that read node 1, each closed on its own outputs
xt1_in ap an r1p r1n r1p r1n vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
x12_in ap an r2p r2n r2p r2n vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
xi2q_in ap an r3p r3n r3p r3n vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=10

* node capacitor and wiring
xc1 ap an sky130_fd_pr__cap_mim_m3_1 w=30 l=301.35
* about 0.8 mm of metal 2 per side at 0.13 fF/um
cwp ap 0 0.1p
cwn an 0 0.1p

* double injection between the outputs (a) and the sense pins (b)
vzp ap bp dc 0 ac 1
vzn an bn dc 0 ac 1
izp 0 bp dc 0 ac 0
izn 0 bn dc 0 ac 0

.control
set num_threads=1
ac dec 20 1k 1g
let tv = -(v(ap) + v(an)) / (v(bp) + v(bn))
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 1
alter izn ac = 1
ac dec 20 1k 1g
let iab = i(vzp) + i(vzn)
let ti = -iab / (2 + iab)
let tv = ac1.tv
let t = (tv * ti - 1) / (tv + ti + 2)
set wr_singlescale
set wr_vecnames
wrdata cmfb.txt t
.endc
.end
