# Worst setup and hold slack of the routed micora_ctrl at one Liberty corner, with a 5% derate
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_units
check_setup -verbose
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
