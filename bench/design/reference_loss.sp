Micora whole circuit: the reference stops after lock and returns, with no tone
.include $ROOT/cells/resonator.spice
.include $ROOT/cells/complex_filter.spice
.include $ROOT/cells/micora.spice
.model micora_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/micora_ctrl_cosim.vvp"] delay=1e-10

.param tone=0 image_tone=0
.param t_pos=200u t_neg=200u t_end=110u

* supply, enable and trim code 8
vsup vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
ven en_src 0 pulse(0 {vdd} 2u 1n 1n 1 2)
ren en_src en 100
vt3 trim3 vdd 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* 2 MHz reference, 1 ns edges through 100 ohm, stopped low from 34 us to 44 us
* The first source gives 68 cycles; the second, in series, starts again at 44 us.
vref ref_mid 0 pulse(0 {vdd} 0 1n 1n 249n 500n 68)
vref_back ref_src ref_mid pulse(0 {vdd} 44u 1n 1n 249n 500n)
rref ref_src ref 100

* quadrature mixer model, 1 kohm per side, common mode from the macro's vcm
* +2 MHz: Q lags I by 90 degrees; -2 MHz: Q leads I. Each tone is switched off by its negative.
vpi1 sp_i1 vcm sin(0 {tone/2} 2meg {t_pos} 0 90)
vpi2 sp_i sp_i1 sin(0 {-tone/2} 2meg {t_neg} 0 90)
vpi3 sp_i3 sp_i sin(0 {image_tone/2} 2meg {t_neg} 0 90)
vni1 sn_i1 vcm sin(0 {-tone/2} 2meg {t_pos} 0 90)
vni2 sn_i sn_i1 sin(0 {tone/2} 2meg {t_neg} 0 90)
vni3 sn_i3 sn_i sin(0 {-image_tone/2} 2meg {t_neg} 0 90)
vpq1 sp_q1 vcm sin(0 {tone/2} 2meg {t_pos} 0 0)
vpq2 sp_q sp_q1 sin(0 {-tone/2} 2meg {t_neg} 0 0)
vpq3 sp_q3 sp_q sin(0 {-image_tone/2} 2meg {t_neg} 0 0)
vnq1 sn_q1 vcm sin(0 {-tone/2} 2meg {t_pos} 0 0)
vnq2 sn_q sn_q1 sin(0 {tone/2} 2meg {t_neg} 0 0)
vnq3 sn_q3 sn_q sin(0 {image_tone/2} 2meg {t_neg} 0 0)
rsip sp_i3 inp_i 1k
rsin sn_i3 inn_i 1k
rsqp sp_q3 inp_q 1k
rsqn sn_q3 inn_q 1k

xdut inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q vcm ref en trim0 trim1 trim2 trim3 lock vdd vss micora

* next stage: one transconductor input and 0.5 pF per side, biased by its own bias block
vsupl vddl 0 pwl(0 0 1u {vdd})
xbias_load vddl lvbn lvbs lvbnc lvbp lvbpc lvcm lvpre vtune_l vddl vss bias
vtl vtune_l 0 1.15
xload_i outp_i outn_i lo1 lo2 lo1 lo2 vtune_l lvcm lvbn lvbs lvbnc lvbp lvbpc vddl vss transconductor units=1
xload_q outp_q outn_q lo3 lo4 lo3 lo4 vtune_l lvcm lvbn lvbs lvbnc lvbp lvbpc vddl vss transconductor units=1
cl1 outp_i 0 0.5p
cl2 outn_i 0 0.5p
cl3 outp_q 0 0.5p
cl4 outn_q 0 0.5p

.save v(xdut.vtune_f) v(xdut.vco_ip) v(xdut.vco_in)
.save v(ref) v(lock)
* The loop logic is slow enough for a 2 ns step (lock bench and the note on the time step).
.tran 2n {t_end} 0 2n

.control
set num_threads=1
run
rusage time
let vco = v(xdut.vco_ip) - v(xdut.vco_in)
let vtune_f = v(xdut.vtune_f)
let ref = v(ref)
let lock = v(lock)
set wr_singlescale
set wr_vecnames
wrdata loss.txt vco vtune_f ref lock
.endc
.end
