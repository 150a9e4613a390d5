# armorlane_rx pin sides
# The analog side (demux words and clocks in, codes out) faces the bottom and the received words the core at the
# top, both in wire order, so that each wire's FIFO and word path sit between its two groups of pins.

# Port names of bits first to first + count - 1 of a bus
proc bus_bits {name first count} {
    set names {}
    for {set bit $first} {$bit < $first + $count} {incr bit} { lappend names "$name\[$bit\]" }
    return $names
}

# Analog side, wire by wire, then the controls that all wires share
set analog {}
for {set w 0} {$w < 16} {incr w} {
    lappend analog {*}[bus_bits demux_q [expr {8 * $w}] 8] "ck4\[$w\]" {*}[bus_bits delay_code [expr {7 * $w}] 7] \
        {*}[bus_bits trims [expr {12 * $w}] 12] {*}[bus_bits coarse [expr {5 * $w}] 5]
}
lappend analog cal {*}[bus_bits ctle 0 3] demux_reset
set_io_pin_constraint -region bottom:* -group -order -pin_names $analog

# Received words to the core
set_io_pin_constraint -region top:* -group -order -pin_names [concat [bus_bits rx_data 0 256] rx_valid framing_wanted]

# APB and reset from the chip's bus on the left, rx_div's clocks on the right
set_io_pin_constraint -region left:* -pin_names [concat pclk reset_n psel penable pwrite [bus_bits paddr 0 12] \
    [bus_bits pwdata 0 32] [bus_bits prdata 0 32] pready pslverr]
set_io_pin_constraint -region right:* -pin_names {ck250 ck125}
