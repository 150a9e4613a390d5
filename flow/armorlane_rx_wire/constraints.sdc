# armorlane_rx_wire constraints
# Read at synthesis from the project's root, and again after the clock tree (flow/post_cts.tcl). Times in ns,
# capacitance in pF. The slice's ports are registers' pins, so each boundary budget leaves the far side most of
# the period.

# Measured windows, the port-budget procedures and the slice's skew budget
set armorlane_root [expr {[info exists ::env(ARMORLANE_ROOT)] ? $::env(ARMORLANE_ROOT) : [pwd]}]
source $armorlane_root/flow/boundary_windows.tcl
source $armorlane_root/flow/armorlane_rx_wire/skew_budget.tcl
source /opt/signoff/sdc.tcl

# Clocks: rx_div's byte and word clocks, and the wire's demux clock
set byte_period 4.0
set word_period 8.0
set demux_period 4.0
create_clock -name ck250 -period $byte_period [get_ports ck250]
create_clock -name ck125 -period $word_period [get_ports ck125]
create_clock -name ck4 -period $demux_period [get_ports ck4]

# Jitter and the tree's own noise; between ck250 and ck125 also rx_div's measured skew and the budget for the
# top's two trees at this slice's pins, either way, since the byte pair enters the word register here and no
# later run times that path again
set base_setup 0.1
set base_hold 0.05
set divider_skew [expr {max($boundary(rx_divider_skew_ss), $boundary(rx_divider_skew_ff))}]
set_clock_uncertainty -setup $base_setup [all_clocks]
set_clock_uncertainty -hold $base_hold [all_clocks]
foreach {from to} {ck250 ck125 ck125 ck250} {
    set_clock_uncertainty -setup [expr {$base_setup + $divider_skew + $slice_skew_budget}] \
        -from [get_clocks $from] -to [get_clocks $to]
    set_clock_uncertainty -hold [expr {$base_hold + $divider_skew + $slice_skew_budget}] \
        -from [get_clocks $from] -to [get_clocks $to]
}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# On-chip variation, cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port groups
set demux_ports [get_ports {demux_q[*]}]
set word_inputs {}
foreach port [all_inputs] {
    set name [get_full_name $port]
    if {$name in {ck250 ck125 ck4 reset_fifo reset_byte reset_word} || [string match {demux_q*} $name]} continue
    lappend word_inputs $port
}

# The training's commands, the loads and the wire's values, from the mean ck125 arrival at the slice's registers.
# The commands (sweeping, step, count window) enter the slice's logic before its registers, so inputs leave the
# top 30 % of the word period, as the top's APB inputs have. Outputs are registers' pins, which the top's
# training sums over all sixteen wires within the same word, so they leave the top 70 %.
set word_side [at_mean_arrival ck125]
set_input_delay {*}$word_side -max [expr {0.3 * $word_period}] $word_inputs
set_input_delay {*}$word_side -min 0.0 $word_inputs
set_output_delay {*}$word_side -max [expr {0.7 * $word_period}] [all_outputs]
set_output_delay {*}$word_side -min 0.0 [all_outputs]

# Synchronised resets, each released by its own domain's register in the top, with the commands' 30 %
set_input_delay -clock ck250 -max [expr {0.3 * $byte_period}] [get_ports reset_byte]
set_input_delay -clock ck250 -min 0.0 [get_ports reset_byte]
set_input_delay {*}$word_side -max [expr {0.3 * $word_period}] [get_ports reset_word]
set_input_delay {*}$word_side -min 0.0 [get_ports reset_word]

# FIFO reset: asserted asynchronously and released through the FIFO's own synchronisers
set_input_delay 0.0 [get_ports reset_fifo]
# asynchronous input: its release reaches both synchronisers within one byte clock period
set_max_delay -ignore_clock_latency -from [get_ports reset_fifo] $byte_period
# asynchronous input: its synchronisers own the hold side
set_false_path -hold -from [get_ports reset_fifo]

# Demux word: pin timing against ck4, whose rising edge launches it in rx_demux; captured on ck4 falling, with
# the window measured on transistors at both corners bound at its wider ends
set demux_settled [expr {max($boundary(demux_q_settled_ss), $boundary(demux_q_settled_ff))}]
set demux_start [expr {min($boundary(demux_q_start_ss), $boundary(demux_q_start_ff))}]
set_input_delay -clock ck4 -max $demux_settled $demux_ports
set_input_delay -clock ck4 -min $demux_start $demux_ports

# FIFO write side to read side, any phase, bounded to the byte period
set_max_delay -ignore_clock_latency -from [get_clocks ck4] -to [get_clocks ck250] $byte_period
# same crossing: no common edge, so no hold check
set_false_path -hold -from [get_clocks ck4] -to [get_clocks ck250]

# Held pair into the word register: loaded only on the ck250 edges between ck125 edges, so the hold check
# against the ck250 edge that meets each ck125 edge is false; the next change comes a byte period after it
set held_pair [get_cells {lane.pair_held*}]
if {[llength $held_pair] != 16} { error "constraints: [llength $held_pair] held-pair registers, not 16" }
set_multicycle_path -hold -start 1 -from $held_pair -to [get_clocks ck125]
