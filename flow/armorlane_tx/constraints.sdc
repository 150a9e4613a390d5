# armorlane transmit logic constraints
# Read at synthesis from the project's root, and again after the clock tree (flow/post_cts.tcl). Times in ns,
# capacitance in pF.

# Measured windows and the port-budget procedures
set armorlane_root [expr {[info exists ::env(ARMORLANE_ROOT)] ? $::env(ARMORLANE_ROOT) : [pwd]}]
source $armorlane_root/flow/boundary_windows.tcl
source /opt/signoff/sdc.tcl

# Clocks: the free-running APB clock, and tx_clkdiv's byte and word clocks
set apb_period 20.0
set byte_period 4.0
set word_period 8.0
create_clock -name pclk -period $apb_period [get_ports pclk]
create_clock -name ck250 -period $byte_period [get_ports ck250]
create_clock -name ck125 -period $word_period [get_ports ck125]

# ck125 toggles on ck250 rising inside tx_clkdiv, so its edges reach the pin after ck250's by the lag measured on
# transistors: the fast corner's lag as its source latency, and the slow corner's extra lag as setup uncertainty from
# ck125 to ck250 (an early and a late source latency would also split ck125 against itself)
set lag_spread [expr {$boundary(tx_ck125_lag_ss) - $boundary(tx_ck125_lag_ff)}]
set_clock_latency -source $boundary(tx_ck125_lag_ff) [get_clocks ck125]

# Jitter and the tree's own noise
set base_setup 0.1
set base_hold 0.05
set_clock_uncertainty -setup $base_setup [all_clocks]
set_clock_uncertainty -hold $base_hold [all_clocks]
set_clock_uncertainty -setup [expr {$base_setup + $lag_spread}] -from [get_clocks ck125] -to [get_clocks ck250]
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
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set word_inputs [get_ports {tx_data[*]}]
set serializer_outputs [get_ports {tx_bytes[*]}]

# APB budgets from the mean pclk arrival at the registers
set apb_side [at_mean_arrival pclk]
set_input_delay {*}$apb_side -max [expr {0.3 * $apb_period}] $apb_inputs
set_input_delay {*}$apb_side -min 0.2 $apb_inputs
set_output_delay {*}$apb_side -max [expr {0.3 * $apb_period}] $apb_outputs
set_output_delay {*}$apb_side -min 0.0 $apb_outputs

# Mission words from the core, from the mean ck125 arrival at the registers
set word_side [at_mean_arrival ck125]
set_input_delay {*}$word_side -max [expr {0.3 * $word_period}] $word_inputs
set_input_delay {*}$word_side -min 0.2 $word_inputs

# Serializer inputs: pin timing against the ck250 pin, whose edge the serializer also takes; each byte must change
# inside the window measured on transistors at both corners, so the narrower edge of the two binds
set serializer_latest [expr {min($boundary(serializer_latest_ss), $boundary(serializer_latest_ff))}]
set serializer_earliest [expr {max($boundary(serializer_earliest_ss), $boundary(serializer_earliest_ff))}]
set_output_delay -clock ck250 -max [expr {$byte_period - $serializer_latest}] $serializer_outputs
set_output_delay -clock ck250 -min [expr {-$serializer_earliest}] $serializer_outputs

# Reset: asserted asynchronously and released through each domain's synchroniser, so it has no clock
set_input_delay 0.0 [get_ports reset_n]
# asynchronous input: its release reaches every synchroniser within one byte clock period
set_max_delay -ignore_clock_latency -from [get_ports reset_n] $byte_period
# asynchronous input: its synchronisers own the hold side
set_false_path -hold -from [get_ports reset_n]

# Crossing: the mode register to its synchroniser in the word domain, bounded to one word clock period
set_max_delay -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks ck125] $word_period
# same crossing: no common edge, so no hold check
set_false_path -hold -from [get_clocks pclk] -to [get_clocks ck125]
