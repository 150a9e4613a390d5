# armorlane receive logic in the kit's flow
export DESIGN_NAME = armorlane_rx

# Floorplan: a low density for a route that converges quickly, pins grouped by side and by wire
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50
# Two sites of padding in global placement and one in detailed placement; without them detailed routing of the
# dense per-wire logic took 115 CPU minutes instead of 77
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export IO_CONSTRAINTS := $(dir $(lastword $(MAKEFILE_LIST)))pins.tcl

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

# Links, constraints and both power nets' grid, checked after the final report (flow/top_checks.tcl)
export POST_FINAL_REPORT_TCL = $(ARMORLANE_ROOT)/flow/top_checks.tcl
