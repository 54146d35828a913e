# duffel_ctrl through the stock ORFS flow on sky130hd; run by flow/run.tcl, which sets WORK_HOME
export DESIGN_NAME = duffel_ctrl
export PLATFORM = sky130hd

DUFFEL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(DUFFEL_ROOT)/rtl/duffel_decode.sv $(DUFFEL_ROOT)/rtl/duffel_ctrl.sv
export SDC_FILE = $(DUFFEL_ROOT)/flow/constraint.sdc

# SystemVerilog through the read_slang built into yosys
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# 178 registers and about 1760 gates (15000 um2 after synthesis, without ABC) fill 46% of a
# 180 um square core; the six-stage select sequence and its holds outgrew the earlier 100 um core
export DIE_AREA = 0 0 200 200
export CORE_AREA = 10 10 190 190
export PLACE_DENSITY = 0.6

# repair at both sign-off corners, with some hold margin
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

export OR_SEED = 7
export NUM_CORES = 2
