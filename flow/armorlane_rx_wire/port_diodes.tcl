# Wire slice input diodes
# Read after global placement (POST_GLOBAL_PLACE_TCL). Each input port's net but the clocks' gets a diode placed
# at its pin, so that a top's net into the slice meets diffusion at the pin; detailed placement legalises them. The slice's LEF
# copy for the top (flow/slice_lef.py) then carries the diode's area on the pin.
set diode_master_name sky130_fd_sc_hd__diode_2
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $diode_master_name]
if {$master eq "NULL"} { error "port_diodes: no $diode_master_name in the libraries" }
set core [$block getCoreArea]
set count 0
# The clock inputs have none: the tree would take each diode behind its buffers
set clock_inputs {ck4 ck250 ck125}
foreach bterm [$block getBTerms] {
    if {[$bterm getIoType] ne "INPUT" || [$bterm getSigType] ne "SIGNAL"} continue
    if {[$bterm getName] in $clock_inputs} continue
    set net [$bterm getNet]
    if {$net eq "NULL"} { error "port_diodes: input [$bterm getName] has no net" }
    set name "port_diode_[regsub -all {[^A-Za-z0-9_]} [$bterm getName] _]"
    set instance [odb::dbInst_create $block $master $name]
    [$instance findITerm DIODE] connect $net

    # at the pin, pulled inside the core
    set box [$bterm getBBox]
    set x [expr {max([$core xMin], min([$core xMax] - [$master getWidth], ([$box xMin] + [$box xMax]) / 2))}]
    set y [expr {max([$core yMin], min([$core yMax] - [$master getHeight], ([$box yMin] + [$box yMax]) / 2))}]
    $instance setLocation $x $y
    $instance setPlacementStatus PLACED
    incr count
}
puts "port_diodes: $count input diodes placed at their pins"
