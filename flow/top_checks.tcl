# Logic top checks
# Read after the final report (POST_FINAL_REPORT_TCL) with the routed design, its parasitics and both corners.
# Writes top_checks.txt among the run's reports, one item a line, for the flow bench: instances without a
# library cell, endpoints that no clock constrains, the grid check of both power nets, and in a top that places
# wire slices the slices' skew budget and each slice's ck250 and ck125 pin latency at slow and fast (ns).

set checks_path $::env(REPORTS_DIR)/top_checks.txt
set checks [open $checks_path w]
puts $checks "# $::env(DESIGN_NAME)'s checks: linking, constraints, power grid, and the clock latency at each slice's pins (ns)"

# Instances without a library cell
set unlinked 0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    # physical-only cells (taps, fill) have no timing view
    if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP ENDCAP_PRE ENDCAP_POST}} continue
    if {[sta::find_liberty_cell [$master getName]] eq "NULL"} {
        puts "top_checks: [$instance getName] ([$master getName]) has no library cell"
        incr unlinked
    }
}
puts $checks "unlinked_instances $unlinked"

# Unconstrained endpoints, from the timer's own setup check
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints
set setup_text [sta::redirect_string_end]
set unconstrained 0
if {[regexp {There (?:are|is) ([0-9]+) unconstrained endpoints?} $setup_text -> count]} {
    set unconstrained $count
    puts $setup_text
}
puts $checks "unconstrained_endpoints $unconstrained"

# Power grid, both nets; the stock grid script leaves this check out
foreach net {VDD VSS} {
    set state connected
    if {[catch {check_power_grid -net $net -error_file $::env(REPORTS_DIR)/power_grid_$net.rpt} result] || !$result} {
        puts "top_checks: power grid $net: $result"
        set state unconnected
    }
    puts $checks "power_grid $net $state"
}

# Clock latency of a rising edge at a pin, at one scene: midway between its earliest and latest arrival
proc pin_latency {pin_name clock_name scene} {
    set pin [get_pins $pin_name]
    set clock [sta::find_clock $clock_name]
    set vertex [lindex [$pin vertices] 0]
    set times {}
    foreach side {min max} {
        set paths [$vertex path_iterator rise $side]
        while {[$paths has_next]} {
            set path [$paths next]
            if {![regexp "^\\S+ $scene \\S+ $clock_name \\^" [$path tag]]} continue
            lappend times [expr {[$path arrival] - [$clock time rise]}]
        }
        $paths finish
    }
    if {![llength $times]} { error "top_checks: no $clock_name arrival at $pin_name at $scene" }
    return [expr {([tcl::mathfunc::min {*}$times] + [tcl::mathfunc::max {*}$times]) / 2e-9}]
}

# Slices' clock pins
set slices {}
foreach instance [[ord::get_db_block] getInsts] {
    if {[[$instance getMaster] getName] eq "armorlane_rx_wire"} { lappend slices [$instance getName] }
}
puts $checks "slices [llength $slices]"
if {[llength $slices]} {
    source $::env(ARMORLANE_ROOT)/flow/armorlane_rx_wire/skew_budget.tcl
    puts $checks "skew_budget_ns [format %.4f $slice_skew_budget]"
    sta::worst_slack_cmd max
    foreach scene {slow fast} {
        foreach slice [lsort -dictionary $slices] {
            set ck250 [pin_latency $slice/ck250 ck250 $scene]
            set ck125 [pin_latency $slice/ck125 ck125 $scene]
            puts $checks [format "slice_latency %s %s %.4f %.4f" $scene [string map {\\ ""} $slice] $ck250 $ck125]
        }
    }
}
close $checks
puts "top_checks: wrote $checks_path"
