* Micora top: complex band-pass filter with master-slave tuning
.subckt micora inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q vcm ref en trim0 trim1 trim2 trim3 lock vdd vss

* bias and levels
Xbias en vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias

* filter, with resonator 2 in the core
Xfilter inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q n2p_i n2n_i n2p_q n2n_q vtune_f vcm vbn vbs vbnc vbp vbpc vdd vss complex_filter
Xcore n2p_i n2n_i n2p_q n2n_q vco_ip vco_in vco_qp vco_qn vtune vtune_f en code0 code1 code2 code3 vcm vbn vbs vbnc vbp vbpc vdd vss micora_core

* tuning loop
Xslicer vco_ip vco_in fb vbn vdd vss slicer
Xpfd ref fb en up dn vdd vss pfd
Xpump up dn vtune vbn vbp vdd vss charge_pump
Xloop vtune vtune_f en vpre vdd vss loop_filter

* control logic: trim register and lock detector (rtl/micora_ctrl.sv), run by Icarus through d_cosim
* The bench defines the model micora_ctrl (d_cosim) with the compiled logic's path. The bridges stand
* for the logic's input and output cells: one threshold at mid-supply, so that no slow edge passes
* through X and clocks the logic twice, and 10 ps delays in place of XSPICE's 1 ns defaults.
* The master's clock reaches the logic through two inverters, as it reaches the PFD, because the
* slicer's own edges (several ns) are slower than a standard cell's clock input allows.
Xvco_buf1 fb fb_logic_b vdd vss inverter
Xvco_buf2 fb_logic_b fb_logic vdd vss inverter
actrl_in [trim3 trim2 trim1 trim0 fb_logic ref en] [d_trim3 d_trim2 d_trim1 d_trim0 d_fb d_ref d_en] micora_to_logic
actrl [d_trim3 d_trim2 d_trim1 d_trim0 d_fb d_ref d_en] [d_code3 d_code2 d_code1 d_code0 d_lock] micora_ctrl
actrl_out [d_code3 d_code2 d_code1 d_code0 d_lock] [code3 code2 code1 code0 lock] micora_from_logic
.model micora_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-11 fall_delay=1e-11
.model micora_from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-10 t_fall=1e-10

* estimated wire loads
* Bias lines and vtune_f run about 1.5 mm across the filter in metal 2 (0.13 fF/um).
Cw_vtune_f vtune_f vss 0.2p
Cw_vbn vbn vss 0.2p
Cw_vbs vbs vss 0.2p
Cw_vbnc vbnc vss 0.2p
Cw_vbp vbp vss 0.2p
Cw_vbpc vbpc vss 0.2p
Cw_vcm vcm vss 0.2p
* The master's own wiring is in the core (its extraction, or the allowance that its schematic's
* node capacitors give up).
* The loop nets stay within the core, about 300 um each.
Cw_vtune vtune vss 40f
Cw_fb fb vss 40f
Cw_fb_logic fb_logic vss 40f
Cw_up up vss 20f
Cw_dn dn vss 20f
.ends
