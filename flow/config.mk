# ==============================================================================
# config.mk    ORFS settings for the wolvane encoder
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design and build folders
# ------------------------------------------------------------------------------

export DESIGN_NAME        = wolvane_encoder
export DESIGN_NICKNAME    = encoder
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/encoder.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc
export WORK_HOME          = $(abspath $(FLOW_DIR)/../build/flow)
export NUM_CORES          = 2

# The kit's full adders are slow at the slow corner (1.1 ns each, four in a
# chain gave 0.26 ns of setup slack), so ABC maps the ones count into gates
# instead, which gave about 2.4 ns.
export ADDER_MAP_FILE :=

# ------------------------------------------------------------------------------
# Timing corners and repair
# ------------------------------------------------------------------------------
# Timing repair after the tree is moved to post_cts.tcl, which sources the SDC
# again once the tree is built. The SDC path goes under a name of its own
# because the flow unsets SDC_FILE before that step.

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export ENCODER_SDC            = $(FLOW_DIR)/constraint.sdc
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# A 30 um core is too narrow for the kit's met5 power straps (PDN-0185).

export DIE_AREA  = 0 0 45 45
export CORE_AREA = 5 5 40 40
