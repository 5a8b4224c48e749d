Micora control logic in ngspice through d_cosim and Icarus (run from the project's root after make rtl)

* ref at 2 MHz, the master's fb slightly fast with slow edges (16.08 edges a window), en at 2 us,
* trim code 11 on the pins
vref ref 0 pulse(0 1.8 0 1n 1n 249n 500n)
vvco vco 0 pulse(0 1.8 103n 3n 3n 245.7n 497.5n)
ven en 0 pwl(0 0 2u 0 2.001u 1.8)
vtrim3 trim_pin3 0 1.8
vtrim2 trim_pin2 0 0
vtrim1 trim_pin1 0 1.8
vtrim0 trim_pin0 0 1.8

* One threshold at mid-supply, so that no input passes through X: 0 to X and X to 1 are both
* rising edges to Icarus, and one slow edge would clock the logic twice. The bridges' 1 ns
* default delays are cut to 10 ps.
aadc [trim_pin3 trim_pin2 trim_pin1 trim_pin0 vco ref en] [d_trim_pin3 d_trim_pin2 d_trim_pin1 d_trim_pin0 d_vco d_ref d_en] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-11 fall_delay=1e-11

* vectors: inputs {trim_pins[3:0], vco, ref, en}, outputs {trim[3:0], lock}, MSB first
actrl [d_trim_pin3 d_trim_pin2 d_trim_pin1 d_trim_pin0 d_vco d_ref d_en] [d_trim3 d_trim2 d_trim1 d_trim0 d_lock] micora_ctrl
.model micora_ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/micora_ctrl_cosim.vvp"] delay=1e-10

adac [d_trim3 d_trim2 d_trim1 d_trim0 d_lock] [trim3 trim2 trim1 trim0 lock] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1e-10 t_fall=1e-10

.control
set num_threads=1
tran 5n 40u
meas tran lock_at when v(lock)=0.9 rise=1
meas tran trim3_early find v(trim3) at=1.5u
meas tran trim2_early find v(trim2) at=1.5u
meas tran trim1_early find v(trim1) at=1.5u
meas tran trim0_early find v(trim0) at=1.5u
meas tran trim3_late find v(trim3) at=40u
meas tran trim2_late find v(trim2) at=40u
meas tran trim1_late find v(trim1) at=40u
meas tran trim0_late find v(trim0) at=40u
* codes read at 1.5 us, while en is still low, and at the end
let lock_us = lock_at * 1e6
let trim_before_en = (trim3_early gt 0.9) * 8 + (trim2_early gt 0.9) * 4 + (trim1_early gt 0.9) * 2 + (trim0_early gt 0.9)
let trim_code = (trim3_late gt 0.9) * 8 + (trim2_late gt 0.9) * 4 + (trim1_late gt 0.9) * 2 + (trim0_late gt 0.9)
print lock_us trim_before_en trim_code
.endc
.end
