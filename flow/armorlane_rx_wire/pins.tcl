# armorlane_rx_wire pin sides
# The analog side (demux word and ck4 in, codes out) faces the bottom, toward the wire's demux; everything else
# faces the top, toward the shared logic above the row: the received word, the wire's values to and from the
# top's registers, then what all slices share (clocks, resets, the training's commands). The 20 um channels
# between slices in the top carry no pins this way, only the top's power grid.

# Port names of bits 0 to count - 1 of a bus
proc bus_bits {name count} {
    set names {}
    for {set bit 0} {$bit < $count} {incr bit} { lappend names "$name\[$bit\]" }
    return $names
}

# Analog side
set_io_pin_constraint -region bottom:* -group -order -pin_names [concat ck4 [bus_bits demux_q 8] \
    [bus_bits delay_code 7] [bus_bits trims 12] [bus_bits coarse 5]]

# The wire's own values, then what all slices share
set_io_pin_constraint -region top:* -group -order -pin_names [concat [bus_bits rx_word 16] \
    [bus_bits ones_even 7] [bus_bits ones_odd 7] arrived locked seen marker [bus_bits arrival 2] \
    [bus_bits rotation 4] [bus_bits word_delay 2] [bus_bits window_start 7] [bus_bits window_width 8] \
    [bus_bits offset_flags 2] coarse_flag window_flag align_flag \
    selected [bus_bits load_delay 7] [bus_bits load_trims 12] [bus_bits load_coarse 5] \
    ck250 ck125 reset_fifo reset_byte reset_word \
    count_clear count_enable window_done sweeping [bus_bits step 7] load cal_start sweep_clear centre \
    align_clear rotate align_check flag_unlocked mark_clear mark_active [bus_bits mark_count 2] flag_unseen \
    apply_delay [bus_bits latest 2] write_trims [bus_bits engine_trims 12] write_coarse \
    [bus_bits engine_coarse 5] write_coarse_flag coarse_flag_value write_offset_flags \
    [bus_bits offset_flags_value 2]]
