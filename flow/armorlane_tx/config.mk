# armorlane transmit logic in the kit's flow
export DESIGN_NAME = armorlane_tx

# Floorplan: about 2,000 cells, room for the port spread of 470 pins
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
