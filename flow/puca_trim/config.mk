export DESIGN_NAME = puca_trim
export PLATFORM = sky130hd

PUCA_TRIM_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PUCA_TRIM_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(abspath $(PUCA_TRIM_DIR)/../../rtl/puca_trim.sv)
export SDC_FILE = $(PUCA_TRIM_DIR)/constraint.sdc

# synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_HIERARCHICAL = 0
export ABC_AREA = 1

# corners, the Liberty sets nearest the supply of 1.62 to 1.78 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PUCA_TRIM_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PUCA_TRIM_LIBS)/sky130_fd_sc_hd__ff_n40C_1v76.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5

# The SDC is read again after CTS, because its port delays follow the built clock tree, and the
# timing repair of that stage runs from the hook. The stage has no SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PUCA_TRIM_DIR)/post_cts.tcl
export PUCA_TRIM_SDC = $(SDC_FILE)

# conb_1 padding before every legalisation
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PUCA_TRIM_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(PUCA_TRIM_DIR)/padding.tcl
export PRE_CTS_TCL = $(PUCA_TRIM_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PUCA_TRIM_DIR)/padding.tcl
