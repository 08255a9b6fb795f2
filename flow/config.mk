# trim_ctrl on sky130hd

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM        = sky130hd

# Read the SystemVerilog through yosys-slang
# The state register keeps its fsm_encoding "none", so the flow's FSM pass
# leaves the encoding as written.
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/trim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Keep every run under build/flow
export WORK_HOME    ?= $(PROJECT_ROOT)/build/flow
export FLOW_VARIANT ?= base
export TMPDIR       = /tmp

# Use at most two threads; raise FLOW_MAX_CORES to use more
FLOW_MAX_CORES ?= 2
export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < $(FLOW_MAX_CORES) ? n : $(FLOW_MAX_CORES) )))

# Repair timing at both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Place in a small die
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# Magic flags licon.8a inside this delay buffer's own layout, so the flow never places it
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_*
