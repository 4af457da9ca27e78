# halrail_ctrl on sky130hd

HALRAIL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
HALRAIL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = halrail_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(HALRAIL_FLOW)/../halrail_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before clock tree synthesis, so the repair after
# the tree finds the same file under a name of its own.
export SDC_FILE = $(HALRAIL_FLOW)/halrail_ctrl.sdc
export HALRAIL_SDC = $(SDC_FILE)

# floorplan, wide enough for one met4 and one met5 pair of the power grid
export DIE_AREA = 0 0 46 46
export CORE_AREA = 4.6 5.44 41.4 40.8
export PLACE_DENSITY = 0.4

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HALRAIL_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(HALRAIL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree, with the propagated clock
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HALRAIL_FLOW)/post_cts.tcl

# tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(HALRAIL_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(HALRAIL_FLOW)/padding.tcl
export PRE_CTS_TCL = $(HALRAIL_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(HALRAIL_FLOW)/padding.tcl

# figures by corner and the unrouted nets, for the report bench
export POST_FINAL_REPORT_TCL = $(HALRAIL_FLOW)/final_report.tcl
