export DESIGN_NAME = lane_logic
export DESIGN_NICKNAME = lane_logic
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4500

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
# Every pin is reached from Metal2, whose tracks fall one to a site, so each
# cell keeps a free site on both sides for the router's pin access.
# A denser placement slows detailed routing (60% utilisation at a density of
# 0.78 took two thirds longer a pass), so the cells are spread over the core.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree, leaves and root alike.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
# Repair after global routing only worked on the setup margin of a few dozen
# paths and found no hold miss, so it is skipped. The routed setup slack fell
# from 0.57 to 0.31 ns without it.
export SKIP_INCREMENTAL_REPAIR = 1

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
# One diode placed after global routing spares a second detailed-routing pass
# of about 400 CPU s.
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)diode.tcl

# FILL
# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
# IR drop analysis, clock skew and the flow's timing and power reports after
# each stage serve no row, so they are left out. The final hook writes the
# cell count and core area that report_metrics would have given.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export REPORT_CLOCK_SKEW = 0
export SKIP_REPORT_METRICS = 1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_report.tcl

export OR_SEED = 1
