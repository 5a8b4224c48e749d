Micora common-mode loops of the whole filter and the master, every CMFB loop of a node broken at once
* Each cell's sense pins go to its output node through a 0 V source (vz) beside a 0 A source (iz),
* so the circuit is whole until one node's pair of sources is excited. The double injection then
* breaks every CMFB loop that senses that node, with the rest of the filter and master closed,
* the I to Q cross-coupling included. Nodes 1, 2 and 3 and the master's I node are measured; the
* Q side is their mirror image. Cells and capacitors follow complex_filter, resonator, micora_core
* and master_vco (code 8, en high); a change there must be copied here.

vdd vdd 0 {vdd}
vss vss 0 0
xbias vss vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias
* about the locked V_TUNE at tt (1.19, 1.31 and 1.38 V at slow_cold, tt and fast_hot)
vtune vtune 0 1.3
vtrim3 trim3 0 {vdd}

* resonator 1, node 1 (n1 I, q1 Q)
xr1q2i q1p q1n n1n n1p n1nb n1pb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=10
xr1i2q n1p n1n q1p q1n q1pb q1nb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=10
xr1ci n1p n1n sky130_fd_pr__cap_mim_m3_1 w=30 l={30.15*10-0.15-773/60.3}
xr1cq q1p q1n sky130_fd_pr__cap_mim_m3_1 w=30 l={30.15*10-0.15-773/60.3}
* common-mode capacitors on node 1
xcmn1p n1p vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcmn1n n1n vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcmq1p q1p vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcmq1n q1n vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* resonator 2, node 2 (n2 I, q2 Q)
xr2q2i q2p q2n n2n n2p n2nb n2pb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=5
xr2i2q n2p n2n q2p q2n q2pb q2nb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=5
xr2ci n2p n2n sky130_fd_pr__cap_mim_m3_1 w=30 l={30.15*5-0.15-661/60.3}
xr2cq q2p q2n sky130_fd_pr__cap_mim_m3_1 w=30 l={30.15*5-0.15-661/60.3}
* common-mode capacitors on node 2
xcmn2p n2p vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcmn2n n2n vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcmq2p q2p vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcmq2n q2n vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* resonator 3, node 3 (n3 I, q3 Q), the outputs
xr3q2i q3p q3n n3n n3p n3nb n3pb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=10
xr3i2q n3p n3n q3p q3n q3pb q3nb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=10
xr3ci n3p n3n sky130_fd_pr__cap_mim_m3_1 w=30 l={30.15*10-0.15-703/60.3}
xr3cq q3p q3n sky130_fd_pr__cap_mim_m3_1 w=30 l={30.15*10-0.15-703/60.3}
* I ladder, inputs at rest
xin_i vcm vcm n1p n1n n1pb n1nb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
xt1_i n1p n1n n1n n1p n1nb n1pb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
x21_i n2p n2n n1n n1p n1nb n1pb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
x12_i n1p n1n n2p n2n n2pb n2nb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
x32_i n3p n3n n2n n2p n2nb n2pb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
x23_i n2p n2n n3p n3n n3pb n3nb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
xt3_i n3p n3n n3n n3p n3nb n3pb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
* next stage: one input unit and 0.5 pF per side
xnext_i n3p n3n next_i next_i next_i next_i vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=1
cnext_ip n3p 0 0.5p
cnext_in n3n 0 0.5p
* Q ladder, inputs at rest
xin_q vcm vcm q1p q1n q1pb q1nb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
xt1_q q1p q1n q1n q1p q1nb q1pb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
x21_q q2p q2n q1n q1p q1nb q1pb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
x12_q q1p q1n q2p q2n q2pb q2nb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
x32_q q3p q3n q2n q2p q2nb q2pb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
x23_q q2p q2n q3p q3n q3pb q3nb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
xt3_q q3p q3n q3n q3p q3nb q3pb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=3
* next stage: one input unit and 0.5 pF per side
xnext_q q3p q3n next_q next_q next_q next_q vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=1
cnext_qp q3p 0 0.5p
cnext_qn q3n 0 0.5p
* master VCO at code 8
xmci mip min sky130_fd_pr__cap_mim_m3_1 w=30 l={30.15*4.6-0.15-467/60.3}
xmcq mqp mqn sky130_fd_pr__cap_mim_m3_1 w=30 l={30.15*4.6-0.15-467/60.3}
xmq2i mqp mqn min mip minb mipb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=5
xmi2q mip min mqp mqn mqpb mqnb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=5
xmdin_i mip min mdi mdi mdi mdi vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
xmdout_i vcm vcm mip min mipb minb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
xmdin_q mqp mqn mdq mdq mdq mdq vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
xmdout_q vcm vcm mqp mqn mqpb mqnb vtune vcm vbn vbs vbnc vbp vbpc vdd vss transconductor units=6
xmnl_i mip min mdi vbn vbs vbnc vbp vbpc vdd vss nonlinear_conductance
xmnl_q mqp mqn mdq vbn vbs vbnc vbp vbpc vdd vss nonlinear_conductance
* trim bits, bit 3 on
xmc0mip mip msw0mip sky130_fd_pr__cap_mim_m3_1 w=30 l=2.865
xms0mip msw0mip vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc0min min msw0min sky130_fd_pr__cap_mim_m3_1 w=30 l=2.865
xms0min msw0min vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc0mqp mqp msw0mqp sky130_fd_pr__cap_mim_m3_1 w=30 l=2.865
xms0mqp msw0mqp vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc0mqn mqn msw0mqn sky130_fd_pr__cap_mim_m3_1 w=30 l=2.865
xms0mqn msw0mqn vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1mip mip msw1mip sky130_fd_pr__cap_mim_m3_1 w=30 l=5.88
xms1mip msw1mip vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1min min msw1min sky130_fd_pr__cap_mim_m3_1 w=30 l=5.88
xms1min msw1min vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1mqp mqp msw1mqp sky130_fd_pr__cap_mim_m3_1 w=30 l=5.88
xms1mqp msw1mqp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1mqn mqn msw1mqn sky130_fd_pr__cap_mim_m3_1 w=30 l=5.88
xms1mqn msw1mqn vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2mip mip msw2mip sky130_fd_pr__cap_mim_m3_1 w=30 l=11.91
xms2mip msw2mip vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2min min msw2min sky130_fd_pr__cap_mim_m3_1 w=30 l=11.91
xms2min msw2min vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2mqp mqp msw2mqp sky130_fd_pr__cap_mim_m3_1 w=30 l=11.91
xms2mqp msw2mqp vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2mqn mqn msw2mqn sky130_fd_pr__cap_mim_m3_1 w=30 l=11.91
xms2mqn msw2mqn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc3mip mip msw3mip sky130_fd_pr__cap_mim_m3_1 w=30 l=23.97
xms3mip msw3mip trim3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmc3min min msw3min sky130_fd_pr__cap_mim_m3_1 w=30 l=23.97
xms3min msw3min trim3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmc3mqp mqp msw3mqp sky130_fd_pr__cap_mim_m3_1 w=30 l=23.97
xms3mqp msw3mqp trim3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmc3mqn mqn msw3mqn sky130_fd_pr__cap_mim_m3_1 w=30 l=23.97
xms3mqn msw3mqn trim3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* start-up kick, off while en is high
xmkick mip vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire capacitors, per side, as in the cells
cwn1p n1p 0 100f
cwn1n n1n 0 100f
cwq1p q1p 0 100f
cwq1n q1n 0 100f
cwn3p n3p 0 100f
cwn3n n3n 0 100f
cwq3p q3p 0 100f
cwq3n q3n 0 100f
cwn2p n2p 0 200f
cwn2n n2n 0 200f
cwq2p q2p 0 200f
cwq2n q2n 0 200f
cwmip mip 0 100f
cwmin min 0 100f
cwmqp mqp 0 100f
cwmqn mqn 0 100f

* injection pairs between each node (a) and its cells' sense pins (b)
vzn1p n1p n1pb dc 0 ac 0
izn1p 0 n1pb dc 0 ac 0
vzn1n n1n n1nb dc 0 ac 0
izn1n 0 n1nb dc 0 ac 0
vzq1p q1p q1pb dc 0 ac 0
izq1p 0 q1pb dc 0 ac 0
vzq1n q1n q1nb dc 0 ac 0
izq1n 0 q1nb dc 0 ac 0
vzn2p n2p n2pb dc 0 ac 0
izn2p 0 n2pb dc 0 ac 0
vzn2n n2n n2nb dc 0 ac 0
izn2n 0 n2nb dc 0 ac 0
vzq2p q2p q2pb dc 0 ac 0
izq2p 0 q2pb dc 0 ac 0
vzq2n q2n q2nb dc 0 ac 0
izq2n 0 q2nb dc 0 ac 0
vzn3p n3p n3pb dc 0 ac 0
izn3p 0 n3pb dc 0 ac 0
vzn3n n3n n3nb dc 0 ac 0
izn3n 0 n3nb dc 0 ac 0
vzq3p q3p q3pb dc 0 ac 0
izq3p 0 q3pb dc 0 ac 0
vzq3n q3n q3nb dc 0 ac 0
izq3n 0 q3nb dc 0 ac 0
vzmip mip mipb dc 0 ac 0
izmip 0 mipb dc 0 ac 0
vzmin min minb dc 0 ac 0
izmin 0 minb dc 0 ac 0
vzmqp mqp mqpb dc 0 ac 0
izmqp 0 mqpb dc 0 ac 0
vzmqn mqn mqnb dc 0 ac 0
izmqn 0 mqnb dc 0 ac 0

.control
set num_threads=1
op
* node common mode, mV from vcm
let cm_n1 = 1000 * ((v(n1p) + v(n1n)) / 2 - v(vcm))
let cm_n1_mv = cm_n1
echo "node_cm_n1_mv = $&cm_n1_mv"
let cm_n2 = 1000 * ((v(n2p) + v(n2n)) / 2 - v(vcm))
let cm_n2_mv = cm_n2
echo "node_cm_n2_mv = $&cm_n2_mv"
let cm_n3 = 1000 * ((v(n3p) + v(n3n)) / 2 - v(vcm))
let cm_n3_mv = cm_n3
echo "node_cm_n3_mv = $&cm_n3_mv"
let cm_mi = 1000 * ((v(mip) + v(min)) / 2 - v(vcm))
let cm_mi_mv = cm_mi
echo "node_cm_mi_mv = $&cm_mi_mv"
* node n1
alter vzn1p ac = 1
alter vzn1n ac = 1
ac dec 20 100k 1g
let tv = -(v(n1p) + v(n1n)) / (v(n1pb) + v(n1nb))
alter vzn1p ac = 0
alter vzn1n ac = 0
alter izn1p ac = 1
alter izn1n ac = 1
ac dec 20 100k 1g
let iab = i(vzn1p) + i(vzn1n)
let ti = -iab / (2 + iab)
let tvp = ac1.tv
let t_n1 = (tvp * ti - 1) / (tvp + ti + 2)
alter izn1p ac = 0
alter izn1n ac = 0
* node n2
alter vzn2p ac = 1
alter vzn2n ac = 1
ac dec 20 100k 1g
let tv = -(v(n2p) + v(n2n)) / (v(n2pb) + v(n2nb))
alter vzn2p ac = 0
alter vzn2n ac = 0
alter izn2p ac = 1
alter izn2n ac = 1
ac dec 20 100k 1g
let iab = i(vzn2p) + i(vzn2n)
let ti = -iab / (2 + iab)
let tvp = ac3.tv
let t_n2 = (tvp * ti - 1) / (tvp + ti + 2)
alter izn2p ac = 0
alter izn2n ac = 0
* node n3
alter vzn3p ac = 1
alter vzn3n ac = 1
ac dec 20 100k 1g
let tv = -(v(n3p) + v(n3n)) / (v(n3pb) + v(n3nb))
alter vzn3p ac = 0
alter vzn3n ac = 0
alter izn3p ac = 1
alter izn3n ac = 1
ac dec 20 100k 1g
let iab = i(vzn3p) + i(vzn3n)
let ti = -iab / (2 + iab)
let tvp = ac5.tv
let t_n3 = (tvp * ti - 1) / (tvp + ti + 2)
alter izn3p ac = 0
alter izn3n ac = 0
* node mi
alter vzmip ac = 1
alter vzmin ac = 1
ac dec 20 100k 1g
let tv = -(v(mip) + v(min)) / (v(mipb) + v(minb))
alter vzmip ac = 0
alter vzmin ac = 0
alter izmip ac = 1
alter izmin ac = 1
ac dec 20 100k 1g
let iab = i(vzmip) + i(vzmin)
let ti = -iab / (2 + iab)
let tvp = ac7.tv
let t_mi = (tvp * ti - 1) / (tvp + ti + 2)
alter izmip ac = 0
alter izmin ac = 0
setplot ac8
let t_n1 = ac2.t_n1
let t_n2 = ac4.t_n2
let t_n3 = ac6.t_n3
set wr_singlescale
set wr_vecnames
wrdata cmfb.txt t_n1 t_n2 t_n3 t_mi
rusage time
.endc
.end
