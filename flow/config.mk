# ------------------------------------------------------------------------------
# config.mk : ORFS settings for dll_logic on sky130hd
# ------------------------------------------------------------------------------

export DESIGN_NAME     = dll_logic
export DESIGN_NICKNAME = dll_logic
export PLATFORM        = sky130hd

export PROJECT_ROOT   ?= $(realpath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dll_reset_sync.sv \
                       $(PROJECT_ROOT)/rtl/dll_tdc_encode.sv \
                       $(PROJECT_ROOT)/rtl/dll_ctrl.sv \
                       $(PROJECT_ROOT)/rtl/dll_regs.sv \
                       $(PROJECT_ROOT)/rtl/dll_logic.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/io.tcl

# SystemVerilog front end
export SYNTH_HDL_FRONTEND = slang

# Corners
# In the kit's tables 0.11 V less supply slows the cells far more than 25 C
# moves them either way, so ss_100C_1v60 covers 1.71 V at 125 C. ff_n40C_1v95 is
# the one fast file at -40 C whose supply is not below 1.89 V.
LIBERTY_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# The SDC is read again once the tree is built, so the port budgets move to
# the registers' mean clock arrival before setup and hold are repaired.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export DLL_LOGIC_SDC          = $(SDC_FILE)

export NUM_CORES ?= 2

# tie cell padding at each step that legalises
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL          = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/padding.tcl

# worst slack of each corner, added to the final report and metrics
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_slack.tcl
