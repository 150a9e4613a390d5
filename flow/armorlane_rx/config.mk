# armorlane receive logic in the kit's flow
export DESIGN_NAME = armorlane_rx

# Floorplan: a low density for a route that converges quickly
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
