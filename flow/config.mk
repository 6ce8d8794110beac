export DESIGN_NAME = aclk_logic
export DESIGN_NICKNAME = aclk_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(foreach file,$(RTL_SOURCES),$(ACLK_ROOT)/$(file))
export SDC_FILE = $(ACLK_ROOT)/flow/aclk_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The port delays are set against the mean clock arrival, which exists only once the tree is
# built, so the repair after the tree runs in our own step after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ACLK_ROOT)/flow/post_cts.tcl
export ACLK_SDC = $(SDC_FILE)
