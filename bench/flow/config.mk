# micora_ctrl through the OpenROAD flow on sky130hd (bench/flow.py sets MICORA_ROOT and WORK_HOME)
export DESIGN_NAME = micora_ctrl
export DESIGN_NICKNAME = micora_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(MICORA_ROOT)/rtl/micora_ctrl.sv
export SDC_FILE = $(MICORA_ROOT)/bench/flow/constraint.sdc

# Repair at both Liberty corners. Neither library matches the macro's 1.71 to 1.89 V and -40 to
# 85 C, so we take the nearest ones beyond it: 1.60 V at 100 C is slower, 1.95 V at -40 C faster.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# A fixed core wide enough for three of the grid's met4 straps
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.5
