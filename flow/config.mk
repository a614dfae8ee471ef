export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = logic
export PLATFORM    = sky130hd

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/phase_gen.sv $(PROJECT_DIR)/rtl/logic.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc

# floorplan
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.5

# No adder cells, as in rtl/synth.ys. The wake-up counter mapped to a half adder leaves its sum
# output open, and an open output carries no parasitics in the final timing.
export ADDER_MAP_FILE =

# Timing-driven placement only buffered dout, whose slack is over 200 ns.
export GPL_TIMING_DRIVEN = 0

# corners, with the extraction rules that run.py reads for each
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
RCX_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
SLOW_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.max.calibre
FAST_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.min.calibre

# repair
export HOLD_SLACK_MARGIN = 0.1
export PRE_FLOORPLAN_TCL = $(PROJECT_DIR)/flow/keep.tcl

# The outputs drive the switches directly, so a port buffer would add delay to one line of a
# phase pair and undo the matched drivers.
export DONT_BUFFER_PORTS = 1

# The clock net is left as it is (four registers and the two NOR gates of the generator). A tree
# would put buffers in front of the generator, and the stock tree builder stops on a kept gate.
export PRE_CTS_TCL = $(PROJECT_DIR)/flow/cts.tcl
