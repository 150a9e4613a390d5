# armorlane transmit logic in the kit's flow
export DESIGN_NAME = armorlane_tx

# Floorplan: about 2,000 cells packed closely, so that the gearbox's select net and the clock trees stay short
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

# Links, constraints and both power nets' grid, checked after the final report (flow/top_checks.tcl)
export POST_FINAL_REPORT_TCL = $(ARMORLANE_ROOT)/flow/top_checks.tcl
