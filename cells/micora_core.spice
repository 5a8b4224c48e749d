* Micora core: the master VCO beside the filter's resonator 2
* Both share one layout so that the master copies resonator 2 with matched units and capacitors.
.subckt micora_core n2p_i n2n_i n2p_q n2n_q vco_ip vco_in vco_qp vco_qn vtune vtune_f en trim0 trim1 trim2 trim3 vcm vbn vbs vbnc vbp vbpc vdd vss
Xvco vco_ip vco_in vco_qp vco_qn vtune en trim0 trim1 trim2 trim3 vcm vbn vbs vbnc vbp vbpc vdd vss master_vco
* Node 2 carries 11 output and 11 input units (265 fF), 100 fF differential of wiring between the
* core and the filter and 296 fF of common-mode capacitors (both in complex_filter), and the core's
* extracted wiring, about 860 fF differential.
Xres2 n2p_i n2n_i n2p_q n2n_q vtune_f vcm vbn vbs vbnc vbp vbpc vdd vss resonator units=5 parasitic=1520
.ends
