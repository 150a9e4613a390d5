# armorlane wire slice in the kit's flow, hardened once for the receive top
export DESIGN_NAME = armorlane_rx_wire
# this folder, named before the include changes MAKEFILE_LIST
SLICE_FLOW := $(dir $(lastword $(MAKEFILE_LIST)))

# Floorplan: 140 by 360 um, the wires' pitch in the top less a 20 um gap; about 1,400 cells at under half density
export DIE_AREA = 0 0 140 360
export CORE_AREA = 4.6 5.44 135.24 354.96
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export IO_CONSTRAINTS := $(SLICE_FLOW)pins.tcl

# Routes on met1 to met4 with the grid's pins on met4, so that the top's met5 straps cross the slice
export MAX_ROUTING_LAYER = met4
export PDN_TCL := $(SLICE_FLOW)pdn.tcl
# Signal pins on met2, whose pitch gives the top edge's 139 pins room
export IO_PLACER_H = met3
export IO_PLACER_V = met2

# A diode on every input but the clocks, beside its pin, so that the top's long nets into the slice see diffusion
export POST_GLOBAL_PLACE_TCL := $(SLICE_FLOW)port_diodes.tcl

include $(SLICE_FLOW)../common.mk

# The slice's grid has no met5, so global routing's layer list stops at met4; a met5 wire would become an
# obstruction over the whole slice in its abstract
export FASTROUTE_TCL := $(SLICE_FLOW)fastroute.tcl
