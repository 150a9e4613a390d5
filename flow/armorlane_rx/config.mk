# armorlane receive logic in the kit's flow
export DESIGN_NAME = armorlane_rx

# Floorplan: a low density for a route that converges quickly, pins grouped by side and by wire
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50
export IO_CONSTRAINTS := $(dir $(lastword $(MAKEFILE_LIST)))pins.tcl

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
