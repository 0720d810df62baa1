# ==============================================================================
# config.mk  ORFS design configuration of fscv_ctrl
# ==============================================================================
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = fscv_ctrl
export DESIGN_NICKNAME = fscv_ctrl
export PLATFORM        = sky130hd

# design
export VERILOG_FILES      = $(ROOT_DIR)/rtl/fscv_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# repair at both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT   = 100
