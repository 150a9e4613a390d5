# Flow settings shared by both tops
# Each top's config.mk sets DESIGN_NAME and its floorplan, then includes this file.

ARMORLANE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export ARMORLANE_ROOT

export PLATFORM = sky130hd
export DESIGN_NICKNAME = $(DESIGN_NAME)

# Sources, read by Yosys's slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(ARMORLANE_ROOT)/rtl/*.sv))

# Constraints; the flow unsets SDC_FILE before the tree, so the path also goes under a name of its own
export SDC_FILE = $(ARMORLANE_ROOT)/flow/$(DESIGN_NAME)/constraints.sdc
export ARMORLANE_SDC = $(SDC_FILE)

# Slow and fast corners for every timing step
SKY130_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis: ABC aims at the byte clock, and adders stay open to ABC's restructuring
export ABC_CLOCK_PERIOD_IN_PS = 4000
export ADDER_MAP_FILE :=

# Cells: from select, sky130's mux2 and mux4 are slow at the slow corner (about 0.75 ns for mux2_2 and over 1.2 ns
# for mux4_2), which synthesis against the typical library does not weigh; and-or gates and mux2i take their place
export DONT_USE_CELLS = sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__mux2_2 sky130_fd_sc_hd__mux2_4 sky130_fd_sc_hd__mux2_8 \
    sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__mux4_2 sky130_fd_sc_hd__mux4_4

# Repair margins: setup is repaired past zero, since the routed parasitics move the slack by a few tens of ps
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.15
export TNS_END_PERCENT = 100

# Clock trees: larger sink clusters give the word clock's tree one level less, which the gearbox's path from ck125
# to ck250 needs
export CTS_CLUSTER_SIZE = 40
export CTS_CLUSTER_DIAMETER = 120

# Global routing's layer capacities
export FASTROUTE_TCL = $(ARMORLANE_ROOT)/flow/fastroute.tcl

# Antenna diodes with a margin before detailed routing
export PRE_DETAIL_ROUTE_TCL = $(ARMORLANE_ROOT)/flow/pre_detail_route.tcl

# Port budgets follow the built tree: timing repair after the tree runs in POST_CTS_TCL
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ARMORLANE_ROOT)/flow/post_cts.tcl
