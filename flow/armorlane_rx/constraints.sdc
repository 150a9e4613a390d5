# armorlane receive logic constraints
# Read at synthesis from the project's root, and again after the clock tree (flow/post_cts.tcl). Times in ns,
# capacitance in pF.

# Measured windows and the port-budget procedures
set armorlane_root [expr {[info exists ::env(ARMORLANE_ROOT)] ? $::env(ARMORLANE_ROOT) : [pwd]}]
source $armorlane_root/flow/boundary_windows.tcl
source /opt/signoff/sdc.tcl

set wires 16

# Clocks: the free-running APB clock, rx_div's byte and word clocks, and each wire's demux clock
set apb_period 20.0
set byte_period 4.0
set word_period 8.0
set demux_period 4.0
create_clock -name pclk -period $apb_period [get_ports pclk]
# ck125 is ck250 divided by two in rx_div, rising edges aligned, so the two are timed against each other
create_clock -name ck250 -period $byte_period [get_ports ck250]
create_clock -name ck125 -period $word_period [get_ports ck125]
set demux_clocks {}
for {set w 0} {$w < $wires} {incr w} {
    create_clock -name ck4_$w -period $demux_period [get_ports "ck4\[$w\]"]
    lappend demux_clocks ck4_$w
}

# Jitter and the tree's own noise, and between ck250 and ck125 the skew that rx_div showed on transistors
set base_setup 0.1
set base_hold 0.05
set divider_skew [expr {max($boundary(rx_divider_skew_ss), $boundary(rx_divider_skew_ff))}]
set_clock_uncertainty -setup $base_setup [all_clocks]
set_clock_uncertainty -hold $base_hold [all_clocks]
foreach {from to} {ck250 ck125 ck125 ck250} {
    set_clock_uncertainty -setup [expr {$base_setup + $divider_skew}] -from [get_clocks $from] -to [get_clocks $to]
    set_clock_uncertainty -hold [expr {$base_hold + $divider_skew}] -from [get_clocks $from] -to [get_clocks $to]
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
set_load 0.01 [all_outputs]

# Port groups
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr ctle[*] demux_reset framing_wanted}]
set word_outputs [get_ports {rx_data[*] rx_valid delay_code[*] trims[*] coarse[*] cal}]

# APB side and the analog controls that its registers drive, from the mean pclk arrival at the registers
set apb_side [at_mean_arrival pclk]
set_input_delay {*}$apb_side -max [expr {0.3 * $apb_period}] $apb_inputs
set_input_delay {*}$apb_side -min 0.2 $apb_inputs
set_output_delay {*}$apb_side -max [expr {0.3 * $apb_period}] $apb_outputs
set_output_delay {*}$apb_side -min 0.0 $apb_outputs

# Received words and the trained codes to the analog, from the mean ck125 arrival at the registers
set word_side [at_mean_arrival ck125]
set_output_delay {*}$word_side -max [expr {0.3 * $word_period}] $word_outputs
set_output_delay {*}$word_side -min 0.0 $word_outputs

# Demux words: pin timing against the wire's ck4 pin, whose rising edge launches them in rx_demux; they are
# captured on ck4 falling, and the window measured on transistors at both corners binds at its wider ends
set demux_settled [expr {max($boundary(demux_q_settled_ss), $boundary(demux_q_settled_ff))}]
set demux_start [expr {min($boundary(demux_q_start_ss), $boundary(demux_q_start_ff))}]
for {set w 0} {$w < $wires} {incr w} {
    set names {}
    for {set bit [expr {8 * $w}]} {$bit < 8 * $w + 8} {incr bit} { lappend names "demux_q\[$bit\]" }
    set_input_delay -clock ck4_$w -max $demux_settled [get_ports $names]
    set_input_delay -clock ck4_$w -min $demux_start [get_ports $names]
}

# Reset: asserted asynchronously and released through each domain's synchroniser, so it has no clock
set_input_delay 0.0 [get_ports reset_n]
# asynchronous input: its release reaches every synchroniser within one byte clock period
set_max_delay -ignore_clock_latency -from [get_ports reset_n] $byte_period
# asynchronous input: its synchronisers own the hold side
set_false_path -hold -from [get_ports reset_n]

# Crossings, each bounded to the destination clock's period: the FIFO's Gray write pointer and entries, read two or
# more ck250 edges after the pointer is seen, and the FIFO reset from the APB sequencer's demux_reset
foreach demux_clock $demux_clocks {
    # FIFO write side to read side, any phase
    set_max_delay -ignore_clock_latency -from [get_clocks $demux_clock] -to [get_clocks ck250] $byte_period
    # same crossing: no common edge, so no hold check
    set_false_path -hold -from [get_clocks $demux_clock] -to [get_clocks ck250]
    # demux_reset into the FIFO's write-side reset synchroniser
    set_max_delay -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks $demux_clock] $demux_period
    # same crossing: its synchroniser owns the hold side
    set_false_path -hold -from [get_clocks pclk] -to [get_clocks $demux_clock]
}
# demux_reset into the FIFO's read-side reset synchroniser
set_max_delay -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks ck250] $byte_period
# same crossing: its synchroniser owns the hold side
set_false_path -hold -from [get_clocks pclk] -to [get_clocks ck250]
# sequencer request, command and load values into the word domain; the values hold still while a request is open
set_max_delay -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks ck125] $word_period
# same crossing: no common edge, so no hold check
set_false_path -hold -from [get_clocks pclk] -to [get_clocks ck125]
# acknowledge, alignment, the clock detector's toggle and the trained codes that the registers read
set_max_delay -ignore_clock_latency -from [get_clocks ck125] -to [get_clocks pclk] $apb_period
# same crossing: no common edge, so no hold check
set_false_path -hold -from [get_clocks ck125] -to [get_clocks pclk]
