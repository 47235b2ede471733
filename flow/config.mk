export DESIGN_NAME = hebsplit_ctrl
export PLATFORM    = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/hebsplit_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/hebsplit_ctrl.sdc

# CORNERS
# The kit has no views at the macro's own ends (ss, 1.62 V, -40 C and ff, 1.98 V, 85 C), so we
# take its usual pair: ss at 1.60 V and 100 C, and ff at 1.95 V and -40 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# PLATE DRIVERS
# flow/plates.tcl builds every UP and DN driver after the floorplan and places it under its pin
# before global placement. The port buffers skip the plate lines, whose nets are dont_touch.
export POST_FLOORPLAN_TCL = $(FLOW_DIR)/plate_build.tcl
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(FLOW_DIR)/plate_place.tcl

# CLOCK TREE
# The tree is built from CLK only: the plate flops' own clock buffer (flow/plates.tcl) is one of
# its sinks, and its output net is left as placed.
export PRE_CTS_TCL = $(FLOW_DIR)/plate_cts.tcl
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets CLK

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
