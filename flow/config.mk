export DESIGN_NAME = daufrac_ctrl
export DESIGN_NICKNAME = daufrac_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/band_search.sv \
                       $(RTL_DIR)/fb_counter.sv \
                       $(RTL_DIR)/gain_calibration.sv \
                       $(RTL_DIR)/lock_detect.sv \
                       $(RTL_DIR)/daufrac_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/daufrac_ctrl.sdc

# SYNTHESIS
# The platform's adder map and Yosys's own quick ABC pass both turn the counters' subtractions into
# ripple chains, about 9 ns at the slow corner. Without them the timing-driven ABC pass keeps the
# prefix adders.
export ADDER_MAP_FILE :=
export SYNTH_ARGS = -noabc

# CORNERS
# The kit has no Liberty at 1.71 V or 1.89 V. The slow corner takes 1.60 V at 100 C, whose lower
# supply outweighs the 5 C short of 105 C, and the fast corner 1.95 V at -40 C.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 38
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# REPAIR
export HOLD_SLACK_MARGIN = 0.25
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# Written after the final report: one SPEF for each corner, from the kit's own extraction rules.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_spef.tcl
export RCX_MAX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
export RCX_MIN_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre

export OR_SEED = 7
