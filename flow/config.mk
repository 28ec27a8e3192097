# snogmc sequencer, stock OpenROAD flow on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = snogmc_seq
export PLATFORM = sky130hd

# Read the SystemVerilog with the slang front end built into Yosys
export VERILOG_FILES = $(PROJECT_DIR)/rtl/snogmc_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair and time both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree against port budgets that follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQ_SDC = $(FLOW_DIR)/constraint.sdc

# Pad the tie cell at every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# Floorplan
# The core is wider than the 27 um pitch of the met4 and met5 straps, so both
# grids reach it.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# Keep the pins on the top and bottom edges in met2
# A met3 pin on a side edge reaches the GDS without drawn metal, and the short
# stub that the router leaves inside it broke m3.6.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Buffer the ports with buf_2
# The resizer picks clkdlybuf4s15_1 by itself, about 1 ns slower at ss.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export NUM_CORES = 2
