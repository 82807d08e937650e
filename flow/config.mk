export DESIGN_NAME = sinc3_decimator
export DESIGN_NICKNAME = sinc3_decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sinc3_decimator.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow takes ABC's target from the SDC by a pattern that misses a period given as a Tcl
# variable, and then runs ABC with none; give it the period in ps
export ABC_CLOCK_PERIOD_IN_PS = 1562500

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Extraction rules for the final timing in flow.py, which asks make for them; the flow itself
# extracts with the platform's single nominal set
RC_RULES_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
SLOW_RC_RULES = $(RC_RULES_DIR)/rules.openrcx.sky130A.max.calibre
FAST_RC_RULES = $(RC_RULES_DIR)/rules.openrcx.sky130A.min.calibre

# FLOORPLAN
export CORE_UTILIZATION = 40

# ROUTING
export OR_SEED = 1
