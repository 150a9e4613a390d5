# rx_frontend layout

proc draw_rx_tia {} {
    # rectangle in um
    set rect {{layer x1 y1 x2 y2} {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}
    # via box in um, drawn by the kit's helper
    set via {{kind x1 y1 x2 y2} {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        sky130::${kind}_draw
    }}
    # place a generated cell with its origin at (x, y)
    set place {{cell x y} {
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell $cell child 0 0
    }}

    # Cell outline and floorplan
    set width 136.0
    # centres of the left and right half rows, either side of the output spine
    set left_x 34.85
    set right_x 101.95
    set spine_x1 67.9
    set spine_x2 68.9
    # NMOS row origins; rows 1 and 3 have their gate contacts below, and
    # rows 2 and 3 share one row of gate contacts
    set n_base 35.6
    set n_y [list $n_base [expr {$n_base + 2.5}] [expr {$n_base + 3.74}] [expr {$n_base + 6.24}]]
    set n_gate_down [list 1 0 1 0]
    set n_pitch 1.29
    set n_fingers 50
    # PMOS row origin, gate contacts below
    set p_y [expr {$n_base + 14.155}]
    set p_pitch 0.64
    set p_fingers 100
    # resistor band between the NMOS and PMOS rows
    set resistor_y [expr {$n_base + 10.355}]
    set wire_y1 [expr {$resistor_y - 1.555}]
    set wire_y2 [expr {$resistor_y - 1.055}]
    set feedback_x 70.6
    # input capacitors: side, lower edge of the plate and pitch
    set mim_side 28
    set mim_bottom 1.2
    set mim_pitch 33.0
    set mim_x0 18.53
    set height [expr {$p_y + 2.745}]
    set vdd_y [expr {$p_y + 0.945}]

    # Generated devices
    # The generator's odd strips (its sources) become the drains on out;
    # viasrc 20 shortens their met1 to a stub under the via.
    set n_up [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 1 l 1 nf $n_fingers m 1 guard 0 topc 1 botc 0 viasrc 20]
    set n_down [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 1 l 1 nf $n_fingers m 1 guard 0 topc 0 botc 1 viasrc 20]
    set p_down [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
        w 0.9 l 0.35 nf $p_fingers m 1 guard 0 topc 0 botc 1 viasrc 20]
    set series [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
        l 0.55 guard 0]
    # The schematic's l=0.5 draws a 0.34 um body, under Magic's 0.35 um
    # xhrpoly width (P+ poly.1a); 0.51 is the shortest that passes.
    set feedback [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
        l 0.51 guard 0]
    set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_side l $mim_side]

    # The parts are drawn in a scratch cell and flattened into rx_tia at the end.
    cellname create rx_tia_parts
    load rx_tia_parts
    box values 0 0 0 0

    # Supply rails
    apply $rect metal1 0 0 $width 1.6
    apply $rect metal2 0 0 $width 1.6
    apply $via via1 0.5 1.1 [expr {$width - 0.5}] 1.36
    apply $rect metal1 0 $vdd_y $width $height
    apply $rect metal2 0 $vdd_y $width $height
    apply $via via1 0.5 [expr {$p_y + 2.145}] [expr {$width - 0.5}] [expr {$p_y + 2.405}]

    # Input capacitors
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$mim_x0 + $k * $mim_pitch}]
        set half [expr {$mim_side / 2.0}]
        apply $place $mim $x [expr {$mim_bottom + $half}]
        # bottom plate down to the vss rail
        apply $rect metal3 [expr {$x - $half - 0.93}] 0.2 [expr {$x + $half + 0.93}] 1.1
        apply $via via2 [expr {$x - $half - 0.5}] 0.3 [expr {$x + $half + 0.5}] 0.58
        # top plate up to the gate bar of NMOS row 1
        # The landing pad keeps 1.2 um from the bottom plate (capm.2b) and
        # 1.34 um from the capacitor (capm.11).
        apply $rect metal4 [expr {$x - 0.4}] [expr {$mim_bottom + $mim_side - 0.4}] [expr {$x + 0.4}] 33.2
        apply $via via3 [expr {$x - 0.16}] 32.75 [expr {$x + 0.16}] 33.07
        apply $rect metal3 [expr {$x - 0.4}] 32.65 [expr {$x + 0.4}] 33.75
        apply $via via2 [expr {$x - 0.14}] 33.35 [expr {$x + 0.14}] 33.63
        apply $rect metal2 [expr {$x - 0.3}] 33.25 [expr {$x + 0.3}] 34.65
        apply $via via1 [expr {$x - 0.13}] 34.25 [expr {$x + 0.13}] 34.51
        apply $rect metal1 [expr {$x - 0.3}] 34.15 [expr {$x + 0.3}] [expr {$n_base - 0.7}]
    }

    # NMOS rows
    foreach y $n_y down $n_gate_down {
        foreach centre [list $left_x $right_x] {
            if {$down} {
                apply $place $n_down $centre $y
            } else {
                apply $place $n_up $centre $y
            }
            for {set i 0} {$i <= $n_fingers} {incr i} {
                set x [expr {$centre + ($i - $n_fingers / 2) * $n_pitch}]
                if {$i % 2 == 0} {
                    # source strip out to the shared vss bar
                    if {$down} {
                        apply $rect metal1 [expr {$x - 0.115}] [expr {$y + 0.6}] [expr {$x + 0.115}] [expr {$y + 1.0}]
                    } else {
                        apply $rect metal1 [expr {$x - 0.115}] [expr {$y - 1.0}] [expr {$x + 0.115}] [expr {$y - 0.6}]
                    }
                } else {
                    # The drain via is drawn by hand: its wider met1 enclosure
                    # runs along the strip and its wider met2 enclosure along
                    # the bar, so neither reaches over a gate and the bar
                    # stays 0.26 um.
                    set yc [expr {$down ? $y + 0.155 : $y - 0.155}]
                    apply $rect metal1 [expr {$x - 0.13}] [expr {$yc - 0.18}] [expr {$x + 0.13}] [expr {$yc + 0.18}]
                    apply $rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
                }
            }
        }
        # drain bars into the spine
        set yc [expr {$down ? $y + 0.155 : $y - 0.155}]
        apply $rect metal2 [expr {$left_x - 31.14}] [expr {$yc - 0.13}] $spine_x1 [expr {$yc + 0.13}]
        apply $rect metal2 $spine_x2 [expr {$yc - 0.13}] [expr {$right_x + 31.14}] [expr {$yc + 0.13}]
        # gate bar along the row
        if {$down} {
            apply $rect metal1 1.0 [expr {$y - 0.735}] 134.04 [expr {$y - 0.505}]
        } else {
            apply $rect metal1 1.0 [expr {$y + 0.505}] 134.04 [expr {$y + 0.735}]
        }
    }

    # Substrate taps under the vss bars
    foreach yc [list [expr {[lindex $n_y 0] + 1.25}] [expr {[lindex $n_y 2] + 1.25}]] {
        apply $rect metal1 2.3 [expr {$yc - 0.3}] 135.4 [expr {$yc + 0.3}]
        apply $rect psubdiff 2.4 [expr {$yc - 0.2}] 134.4 [expr {$yc + 0.2}]
        apply $rect psubdiffcont 2.6 [expr {$yc - 0.085}] 134.2 [expr {$yc + 0.085}]
        apply $via mcon 2.6 [expr {$yc - 0.085}] 134.2 [expr {$yc + 0.085}]
    }
    # vss strap down to the rail
    apply $rect metal1 134.6 0 135.4 [expr {[lindex $n_y 2] + 1.55}]

    # PMOS row
    foreach centre [list $left_x $right_x] {
        apply $place $p_down $centre $p_y
        for {set i 0} {$i <= $p_fingers} {incr i} {
            set x [expr {$centre + ($i - $p_fingers / 2) * $p_pitch}]
            if {$i % 2 == 0} {
                # source strip up to the vdd rail
                apply $rect metal1 [expr {$x - 0.115}] [expr {$p_y + 0.55}] [expr {$x + 0.115}] [expr {$vdd_y + 0.05}]
            } else {
                set yc [expr {$p_y + 0.18}]
                apply $rect metal1 [expr {$x - 0.13}] [expr {$yc - 0.18}] [expr {$x + 0.13}] [expr {$yc + 0.18}]
                apply $rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
            }
        }
    }
    set yc [expr {$p_y + 0.18}]
    apply $rect metal2 [expr {$left_x - 31.54}] [expr {$yc - 0.13}] $spine_x1 [expr {$yc + 0.13}]
    apply $rect metal2 $spine_x2 [expr {$yc - 0.13}] [expr {$right_x + 31.54}] [expr {$yc + 0.13}]
    apply $rect metal1 1.0 [expr {$p_y - 0.705}] 134.0 [expr {$p_y - 0.475}]
    # n-well and its taps under the vdd rail
    apply $rect nwell 2.2 [expr {$p_y - 0.77}] 134.6 [expr {$p_y + 2.045}]
    apply $rect nsubdiff 2.6 [expr {$p_y + 1.245}] 134.0 [expr {$p_y + 1.645}]
    apply $rect nsubdiffcont 2.8 [expr {$p_y + 1.36}] 133.8 [expr {$p_y + 1.53}]
    apply $via mcon 2.8 [expr {$p_y + 1.36}] 133.8 [expr {$p_y + 1.53}]

    # Output spine and arm to the right edge
    apply $rect metal2 $spine_x1 [expr {[lindex $n_y 0] - 0.025}] $spine_x2 [expr {$p_y + 0.36}]
    apply $rect metal2 $spine_x1 $wire_y1 $width $wire_y2

    # Gate strap on the left edge
    apply $rect metal1 1.0 [expr {[lindex $n_y 0] - 0.735}] 1.6 [expr {$p_y - 0.475}]

    # Series resistors
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {5.865 + $k * 6.8}]
        apply $place $series $x $resistor_y
        # lower head to the input wire, upper head to the PMOS gate bar
        apply $via via1 [expr {$x - 0.13}] [expr {$resistor_y - 1.43}] [expr {$x + 0.13}] [expr {$resistor_y - 1.17}]
        apply $rect metal1 [expr {$x - 1.0}] [expr {$resistor_y + 2.15}] [expr {$x + 1.0}] [expr {$p_y - 0.6}]
    }
    apply $rect metal2 0 $wire_y1 [expr {5.865 + 5 * 6.8 + 0.3}] $wire_y2

    # Feedback resistor beside the spine
    apply $place $feedback $feedback_x $resistor_y
    apply $via via1 [expr {$feedback_x - 0.13}] [expr {$resistor_y - 1.43}] [expr {$feedback_x + 0.13}] [expr {$resistor_y - 1.17}]
    apply $rect metal1 [expr {$feedback_x - 0.5}] [expr {$resistor_y + 2.15}] [expr {$feedback_x + 0.5}] [expr {$p_y - 0.6}]

    # Flatten into rx_tia
    select top cell
    flatten rx_tia
    load rx_tia
    cellname delete rx_tia_parts

    # Pins for the parent
    return [dict create width $width height $height \
        in [list 0 $wire_y1 0.6 $wire_y2] out [list [expr {$width - 0.6}] $wire_y1 $width $wire_y2] \
        vdd [list 0 $vdd_y $width $height] vss [list 0 0 $width 1.6]]
}

proc draw_rx_ctle {} {
    # Cell setup
    snap internal
    load rx_ctle_probe
    load rx_ctle_draft
    set height 60.0
    set nbase 1.9
    set ptop [expr {$height - 1.9}]
    set gap 1.4

    # Painting helpers
    set rect {{layer x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}
    set via {{kind x y size} {
        set half [expr {$size / 2.0}]
        box [format %.3fum [expr {$x - $half}]] [format %.3fum [expr {$y - $half}]] \
            [format %.3fum [expr {$x + $half}]] [format %.3fum [expr {$y + $half}]]
        sky130::${kind}_draw
    }}

    # Device placement
    # Each kit cell is probed once in a scratch cell to learn its size before it is placed.
    set probe 0
    set extent {{cell} {
        upvar 1 probe probe
        load rx_ctle_probe
        incr probe 40000
        box $probe 0 $probe 0
        getcell $cell child 0 0
        lassign [box values] x0 y0 x1 y1
        load rx_ctle_draft
        return [list [expr {$x0 - $probe}] $y0 [expr {$x1 - $probe}] $y1]
    }}
    set mos {{model w l nf left row base} {
        upvar 1 probe probe extent extent
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf m 1 \
            guard 1 topc 1 botc 1]
        set size [apply $extent $cell]
        set halfwidth [expr {([lindex $size 2] - [lindex $size 0]) * 0.0025}]
        set halfheight [expr {([lindex $size 3] - [lindex $size 1]) * 0.0025}]
        set cx [expr {$left + $halfwidth}]
        set cy [expr {$row eq "n" ? $base + $halfheight : $base - $halfheight}]
        box [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
        getcell $cell child 0 0
        set x0 [expr {$cx - $halfwidth}]
        set x1 [expr {$cx + $halfwidth}]
        set stripes {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend stripes [expr {$x0 + 0.835 + $i * (2 * $halfwidth - 1.67) / $nf}]
        }
        return [dict create x0 $x0 x1 $x1 y0 [expr {$cy - $halfheight}] \
            y1 [expr {$cy + $halfheight}] cy $cy w $w l $l nf $nf row $row stripes $stripes]
    }}

    # Source and drain straps
    # A strap joins the stripes of one parity with via1 and a met2 bar; place is low, high or middle.
    set strap {{device parity place} {
        set cy [dict get $device cy]
        set half [expr {[dict get $device w] / 2.0}]
        set stripes [dict get $device stripes]
        if {$place eq "middle" || [string is double -strict $place]} {
            # Two vias side by side on a one-finger device crowd met1, so each stripe
            # steps out sideways to a via beyond its ring.
            set x [lindex $stripes $parity]
            set outer [expr {$parity == 0 ? [dict get $device x0] - 0.25 : [dict get $device x1] + 0.25}]
            if {$place ne "middle"} {set outer $place}
            box [format %.3fum [expr {min($x, $outer) - 0.13}]] [format %.3fum [expr {$cy - 0.13}]] \
                [format %.3fum [expr {max($x, $outer) + 0.13}]] [format %.3fum [expr {$cy + 0.13}]]
            paint metal1
            box [format %.3fum [expr {$outer - 0.13}]] [format %.3fum [expr {$cy - 0.13}]] \
                [format %.3fum [expr {$outer + 0.13}]] [format %.3fum [expr {$cy + 0.13}]]
            sky130::via1_draw
            return [list [list $outer] $cy]
        }
        # The channel-side strap keeps clear of the gate vias above it.
        switch $place {
            low {set y [expr {$cy - $half + ([dict get $device row] eq "p" ? 0.24 : 0.19)}]}
            high {set y [expr {$cy + $half - ([dict get $device row] eq "n" ? 0.24 : 0.19)}]}
        }
        set chosen {}
        for {set i $parity} {$i < [llength $stripes]} {incr i 2} {
            set x [lindex $stripes $i]
            lappend chosen $x
            box [format %.3fum [expr {$x - 0.13}]] [format %.3fum [expr {$y - 0.13}]] \
                [format %.3fum [expr {$x + 0.13}]] [format %.3fum [expr {$y + 0.13}]]
            sky130::via1_draw
        }
        box [format %.3fum [expr {[lindex $chosen 0] - 0.13}]] [format %.3fum [expr {$y - 0.13}]] \
            [format %.3fum [expr {[lindex $chosen end] + 0.13}]] [format %.3fum [expr {$y + 0.13}]]
        paint metal2
        return [list $chosen $y]
    }}

    # Gate bar on the channel side
    # Gates shorter than 0.26 um get alternate contacts, so a poly bar joins every finger first.
    set gate {{device} {
        set stripes [dict get $device stripes]
        set half [expr {[dict get $device w] / 2.0}]
        set cy [dict get $device cy]
        if {[dict get $device row] eq "n"} {
            set edge [expr {$cy + $half}]
            set metal [list [expr {$edge + 0.16}] [expr {$edge + 0.39}]]
            set poly [list [expr {$edge + 0.11}] [expr {$edge + 0.44}]]
        } else {
            set edge [expr {$cy - $half}]
            set metal [list [expr {$edge - 0.435}] [expr {$edge - 0.205}]]
            set poly [list [expr {$edge - 0.485}] [expr {$edge - 0.11}]]
        }
        if {[dict get $device l] < 0.26 && [dict get $device nf] > 1} {
            set first [expr {([lindex $stripes 0] + [lindex $stripes 1]) / 2.0 - 0.165}]
            set last [expr {([lindex $stripes end-1] + [lindex $stripes end]) / 2.0 + 0.165}]
            box [format %.3fum $first] [format %.3fum [lindex $poly 0]] \
                [format %.3fum $last] [format %.3fum [lindex $poly 1]]
            paint poly
        }
        set x0 [expr {[dict get $device x0] + 0.35}]
        set x1 [expr {[dict get $device x1] - 0.35}]
        box [format %.3fum $x0] [format %.3fum [lindex $metal 0]] \
            [format %.3fum $x1] [format %.3fum [lindex $metal 1]]
        paint metal1
        # The far side's contacts are single pads below the met1 minimum area, so they get a bar too.
        set far [expr {2 * $cy - [lindex $metal 0]}]
        set near [expr {2 * $cy - [lindex $metal 1]}]
        box [format %.3fum $x0] [format %.3fum $near] [format %.3fum $x1] [format %.3fum $far]
        paint metal1
        return [expr {([lindex $metal 0] + [lindex $metal 1]) / 2.0}]
    }}

    # Ring tie to its rail
    set tie {{device height} {
        set x0 [expr {[dict get $device x0] + 0.6}]
        set x1 [expr {[dict get $device x1] - 0.6}]
        if {[dict get $device row] eq "n"} {
            set ring [expr {[dict get $device y0] + 0.265}]
            set rail 0.6
        } else {
            set ring [expr {[dict get $device y1] - 0.265}]
            set rail [expr {$height - 0.6}]
        }
        box [format %.3fum $x0] [format %.3fum [expr {$ring - 0.085}]] \
            [format %.3fum $x1] [format %.3fum [expr {$ring + 0.085}]]
        sky130::mcon_draw
        box [format %.3fum $x0] [format %.3fum [expr {min($rail, $ring - 0.085)}]] \
            [format %.3fum $x1] [format %.3fum [expr {max($rail, $ring + 0.085)}]]
        paint metal1
    }}

    # Strap to the rail
    set rail {{bar height row} {
        set target [expr {$row eq "n" ? 0.7 : $height - 0.7}]
        foreach x [lindex $bar 0] {
            set y [lindex $bar 1]
            box [format %.3fum [expr {$x - 0.13}]] [format %.3fum [expr {min($y, $target)}]] \
                [format %.3fum [expr {$x + 0.13}]] [format %.3fum [expr {max($y, $target)}]]
            paint metal2
        }
    }}

    # Drops to the channel tracks
    # A drop is a met2 line from a point down or up to its net's track; tracks are drawn last,
    # each as long as its drops. A drop that overlaps another net's is an error, not a short.
    set drops {}
    set drop {{x y net} {
        upvar 1 drops drops track track
        set ty [dict get $track $net]
        foreach item $drops {
            lassign $item xo yo neto
            if {$neto eq $net} continue
            set to [dict get $track $neto]
            if {abs($x - $xo) < 0.65 && min(max($y, $ty), max($yo, $to)) + 0.5 > max(min($y, $ty), min($yo, $to))} {
                error "the drop of $net at x $x overlaps the drop of $neto at x $xo"
            }
        }
        lappend drops [list $x $y $net]
        return $x
    }}

    # Drops moved right of their first place to clear another net's, in um
    set moved {bias_ep 0.1 keep_n1 0.1 keep_n0 0.4 coupling_p2 2.0 coupling_n2 1.0 coupling_n1 5.5
        coupling_n0 0.5 return_n2 0.2 return_p2 1.9 return_n1 0.2 return_n0 1.2 return_p0 2.8 feedback 0.2}
    set shift {{name} {
        upvar 1 moved moved
        return [expr {[dict exists $moved $name] ? [dict get $moved $name] : 0.0}]
    }}

    # Column placement
    set devices [dict create]
    set left 1.5
    set columns {
        {buffer {{buffer_n nfet_01v8 1 1 8}} {{buffer_p pfet_01v8_lvt 0.9 0.35 4}}}
        {drive {{drive_n nfet_01v8 2 0.15 12}} {{drive_p pfet_01v8_lvt 3 0.35 12}}}
        {main {{main_n nfet_01v8 2 0.15 1}} {{main_p pfet_01v8_lvt 3 0.35 1}}}
        {branch2 {{high_n2 nfet_01v8 2 0.15 8} {enable_n2 nfet_01v8 4 0.15 16} {keep_p2 nfet_01v8 0.42 0.15 1}}
                 {{high_p2 pfet_01v8_lvt 3 0.35 8} {enable_p2 pfet_01v8 12 0.15 16} {keep_n2 pfet_01v8 0.84 0.15 1}}}
        {branch1 {{high_n1 nfet_01v8 2 0.15 4} {enable_n1 nfet_01v8 4 0.15 8} {keep_p1 nfet_01v8 0.42 0.15 1}}
                 {{high_p1 pfet_01v8_lvt 3 0.35 4} {enable_p1 pfet_01v8 12 0.15 8} {keep_n1 pfet_01v8 0.84 0.15 1}}}
        {branch0 {{high_n0 nfet_01v8 2 0.15 2} {enable_n0 nfet_01v8 4 0.15 4} {keep_p0 nfet_01v8 0.42 0.15 1}}
                 {{high_p0 pfet_01v8_lvt 3 0.35 2} {enable_p0 pfet_01v8 12 0.15 4} {keep_n0 pfet_01v8 0.84 0.15 1}}}
        {load {{load_n nfet_01v8 2 0.15 8}} {{load_p pfet_01v8_lvt 3 0.35 8}}}
        {bias {{bias_n nfet_01v8 2 0.15 4} {bias_en nfet_01v8 4 0.15 8}}
              {{bias_p pfet_01v8_lvt 3 0.35 4} {bias_ep pfet_01v8 12 0.15 8}}}
        {invert {{invert0_n nfet_01v8 0.42 0.15 1} {invert1_n nfet_01v8 0.42 0.15 1} {invert2_n nfet_01v8 0.42 0.15 1}}
                {{invert0_p pfet_01v8 0.84 0.15 1} {invert1_p pfet_01v8 0.84 0.15 1} {invert2_p pfet_01v8 0.84 0.15 1}}}
    }
    set columnspan [dict create]
    foreach column $columns {
        set right $left
        foreach row {n p} list [lrange $column 1 2] {
            set x $left
            foreach spec $list {
                lassign $spec name model w l nf
                set base [expr {$row eq "n" ? $nbase : $ptop}]
                set device [apply $mos $model $w $l $nf $x $row $base]
                dict set devices $name $device
                set x [expr {[dict get $device x1] + $gap}]
                set right [expr {max($right, $x)}]
            }
        }
        dict set columnspan [lindex $column 0] [list $left [expr {$right - $gap}]]
        set left [expr {$right + 0.8}]
    }
    set width [expr {$left - $gap + 1.6}]

    # Channel tracks
    set ntop 0
    set pbottom $height
    dict for {name device} $devices {
        if {[dict get $device row] eq "n"} {
            set ntop [expr {max($ntop, [dict get $device y1])}]
        } else {
            set pbottom [expr {min($pbottom, [dict get $device y0])}]
        }
    }
    set order {vss gate_n0 gate_n1 gate_n2 buffer_sum sum out drive source_n source_p
        ctle0 ctle1 ctle2 ctle0_b ctle1_b ctle2_b bias gate_p0 gate_p1 gate_p2 vdd in}
    set track [dict create]
    set y [expr {$ntop + 1.0}]
    foreach net $order {
        dict set track $net $y
        set y [expr {$y + 0.7}]
    }
    foreach k {0 1 2} {
        dict set track source_n$k [dict get $track source_n]
        dict set track source_p$k [dict get $track source_p]
    }
    set channeltop $y

    # Rings and gates
    set gates [dict create]
    dict for {name device} $devices {
        apply $tie $device $height
        dict set gates $name [apply $gate $device]
    }

    # Device wiring
    # Each entry: device, net of the channel-side strap, net of the far strap, gate net.
    # A far strap on a supply goes to the rail; a far strap on another net is joined to the next device.
    set wiring {
        buffer_n buffer_sum vss in      buffer_p buffer_sum vdd in
        drive_n drive vss buffer_sum    drive_p drive vdd buffer_sum
        main_n sum vss drive            main_p sum vdd drive
        load_n out vss sum              load_p out vdd sum
        bias_n bias bias_sn bias        bias_en bias_sn vss vdd
        bias_p bias bias_sp bias        bias_ep bias_sp vdd vss
        high_n2 sum source_n2 gate_n2   enable_n2 source_n2 vss ctle2
        high_n1 sum source_n1 gate_n1   enable_n1 source_n1 vss ctle1
        high_n0 sum source_n0 gate_n0   enable_n0 source_n0 vss ctle0
        high_p2 sum source_p2 gate_p2   enable_p2 source_p2 vdd ctle2_b
        high_p1 sum source_p1 gate_p1   enable_p1 source_p1 vdd ctle1_b
        high_p0 sum source_p0 gate_p0   enable_p0 source_p0 vdd ctle0_b
        keep_p2 source_p2 vss ctle2_b    keep_n2 source_n2 vdd ctle2
        keep_p1 source_p1 vss ctle1_b    keep_n1 source_n1 vdd ctle1
        keep_p0 source_p0 vss ctle0_b    keep_n0 source_n0 vdd ctle0
        invert0_n ctle0_b vss ctle0     invert0_p ctle0_b vdd ctle0
        invert1_n ctle1_b vss ctle1     invert1_p ctle1_b vdd ctle1
        invert2_n ctle2_b vss ctle2     invert2_p ctle2_b vdd ctle2
    }
    set farbars [dict create]
    set gatedrops [dict create]
    foreach {name near far net} $wiring {
        set device [dict get $devices $name]
        set row [dict get $device row]
        set nf [dict get $device nf]
        # The far strap holds the outer stripes; with one finger the left stripe.
        set farparity 0
        set nearparity 1
        if {$nf == 1 && [dict get $device w] < 1} {
            # The via of the channel-side stripe steps further out where its drop is moved.
            set outer [expr {[dict get $device x1] + 0.25 + [apply $shift $name]}]
            apply $drop $outer [dict get $device cy] $near
            set nearbar [apply $strap $device $nearparity $outer]
            set farbar [apply $strap $device $farparity middle]
        } else {
            set nearbar [apply $strap $device $nearparity [expr {$row eq "n" ? "high" : "low"}]]
            set farbar [apply $strap $device $farparity [expr {$row eq "n" ? "low" : "high"}]]
        }
        if {[dict exists $track $near] && !($nf == 1 && [dict get $device w] < 1)} {
            apply $drop [lindex $nearbar 0 end] [lindex $nearbar 1] $near
        }
        if {$far in {vss vdd}} {
            apply $rail $farbar $height $row
        } else {
            dict set farbars $name $farbar
        }
        set gx [expr {[dict get $device x0] + 0.45 + [apply $shift $name]}]
        apply $drop $gx [dict get $gates $name] $net
        apply $via via1 $gx [dict get $gates $name] 0.26
        dict set gatedrops $name $gx
    }

    # Stacked sources
    # The high-pass and bias devices hand their far strap to the channel-side strap of the switch
    # beside them, through a met2 jog in the gap between the two rings.
    foreach {upper lower} {high_n2 enable_n2 high_n1 enable_n1 high_n0 enable_n0
            high_p2 enable_p2 high_p1 enable_p1 high_p0 enable_p0 bias_n bias_en bias_p bias_ep} {
        set bar [dict get $farbars $upper]
        set first [dict get $devices $upper]
        set second [dict get $devices $lower]
        set jog [expr {([dict get $first x1] + [dict get $second x0]) / 2.0}]
        set y1 [lindex $bar 1]
        set cy [dict get $second cy]
        set half [expr {[dict get $second w] / 2.0}]
        set y2 [expr {[dict get $second row] eq "n" ? $cy + $half - 0.24 : $cy - $half + 0.24}]
        apply $rect metal2 [expr {[lindex $bar 0 end] - 0.13}] [expr {$y1 - 0.16}] [expr {$jog + 0.15}] [expr {$y1 + 0.16}]
        apply $rect metal2 [expr {$jog - 0.15}] [expr {min($y1, $y2) - 0.16}] [expr {$jog + 0.15}] [expr {max($y1, $y2) + 0.16}]
        apply $rect metal2 [expr {$jog - 0.15}] [expr {$y2 - 0.16}] [expr {[lindex [dict get $second stripes] 1] + 0.13}] [expr {$y2 + 0.16}]
    }

    # Supply feeds for the bias switch gates
    set feed [expr {[lindex [dict get $columnspan bias] 1] + 0.5}]
    apply $drop $feed 0.7 vss
    apply $drop [expr {$feed + 0.7}] [expr {$height - 0.7}] vdd

    # Resistors
    # A resistor stands in the band above the tracks; its lower head drops to one track and its
    # upper head jogs right on met1 and drops to the other.
    set resistors {
        {buffer_feedback res_high_po_1p41 1.41 8 buffer_sum drive drive}
        {return_n2 res_high_po_0p35 0.35 1.04 gate_n2 bias branch2}
        {return_p2 res_high_po_1p41 1.41 1.73 gate_p2 bias branch2}
        {return_n1 res_high_po_0p35 0.35 3.06 gate_n1 bias branch1}
        {return_p1 res_high_po_0p69 0.69 1.75 gate_p1 bias branch1}
        {return_n0 res_high_po_0p35 0.35 7.08 gate_n0 bias branch0}
        {return_p0 res_high_po_0p35 0.35 1.75 gate_p0 bias branch0}
        {feedback res_high_po_1p41 1.41 1.50 out sum load}
    }
    set previous 0
    foreach resistor $resistors {
        lassign $resistor name model w l lower upper column
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l guard 0]
        set half [expr {($l - 0.16) / 2.0}]
        set y [expr {$channeltop + 1.0 + $half + 2.2}]
        set bottom [expr {$y - $half - 1.08}]
        set top [expr {$y + $half + 1.08}]
        set x [expr {max([lindex [dict get $columnspan $column] 0] + 1.0, $previous + $w / 2.0 + 1.0) + [apply $shift $name]}]
        set jog [expr {$x + $w / 2.0 + 0.5}]
        apply $drop $x $bottom $lower
        apply $drop $jog $top $upper
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell $cell child 0 0
        apply $via via1 $x $bottom 0.26
        apply $rect metal1 [expr {$x - 0.13}] [expr {$top - 0.13}] [expr {$jog + 0.13}] [expr {$top + 0.13}]
        apply $via via1 $jog $top 0.26
        set previous [expr {$jog + 0.5}]
    }

    # Bias capacitor
    # Eight equal units in parallel make the 55 x 55 um plate, since a MIM unit stops at 30 um;
    # the array is wide and low so the coupling capacitors fit above it.
    set unitwidth 20.0
    set unitlength [format %.3f [expr {3025.0 / 8 / $unitwidth}]]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unitwidth l $unitlength nx 4 ny 2]
    set size [apply $extent $cell]
    set capwidth [expr {([lindex $size 2] - [lindex $size 0]) * 0.005}]
    set biasx0 0.5
    set biasx1 [expr {$biasx0 + $capwidth}]
    set biasbottom 1.5
    set cx [expr {$biasx0 - [lindex $size 0] * 0.005}]
    set cy [expr {$biasbottom - [lindex $size 1] * 0.005}]
    box [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
    getcell $cell child 0 0
    set biastop [expr {$cy + [lindex $size 3] * 0.005}]
    set pitch [expr {$unitwidth + 3.06}]
    # Bottom plates down to the vss rail
    for {set unit 0} {$unit < 4} {incr unit} {
        set start [expr {$biasx0 + $unit * $pitch}]
        apply $rect metal3 [expr {$start + 1.0}] 0.4 [expr {$start + $unitwidth - 1.0}] [expr {$biasbottom + 0.8}]
        for {set x [expr {$start + 1.5}]} {$x < $start + $unitwidth - 1.4} {set x [expr {$x + 1.5}]} {
            apply $via via2 $x 0.8 0.4
        }
        # Top plate stub down to the bias bar
        set middle [expr {$start + 0.395 + $unitwidth / 2.0}]
        apply $rect metal4 [expr {$middle - 0.26}] 0.5 [expr {$middle + 0.26}] [expr {$biasbottom + 0.1}]
    }
    # Bias bar below the array and up its right side
    set biasstack [apply $drop [expr {$biasx1 + 1.6}] [expr {$channeltop + 0.5}] bias]
    apply $rect metal4 [expr {$biasx0 + 0.5}] 0.1 [expr {$biasstack + 0.4}] 1.1
    apply $rect metal4 [expr {$biasstack - 0.4}] 0.1 [expr {$biasstack + 0.4}] [expr {$channeltop + 0.9}]
    apply $via via3 $biasstack [expr {$channeltop + 0.5}] 0.4
    apply $rect metal3 [expr {$biasstack - 0.3}] [expr {$channeltop + 0.2}] [expr {$biasstack + 0.3}] [expr {$channeltop + 0.8}]
    apply $via via2 $biasstack [expr {$channeltop + 0.5}] 0.4
    puts "bias capacitor from $biasx0 to $biasx1, top $biastop"

    # Coupling capacitors
    set couplings {{p2 9.44 branch2} {n2 6.01 branch2} {p1 6.63 branch1} {n1 4.21 branch1} {p0 4.65 branch0} {n0 2.93 branch0}}
    # MIM bottom plates keep 1.2 um from other met3, so the stacks sit in a gap of their own.
    set islandy [expr {$biastop + 1.0}]
    set capbottom [expr {$biastop + 2.6}]
    set drivebar [expr {$height - 2.0}]
    set x [expr {[lindex [dict get $columnspan drive] 0]}]
    set first 1
    foreach coupling $couplings {
        lassign $coupling name side column
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
        set size [apply $extent $cell]
        set cx [expr {$x - [lindex $size 0] * 0.005}]
        set cy [expr {$capbottom - [lindex $size 1] * 0.005}]
        box [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
        getcell $cell child 0 0
        set x1 [expr {$cx + [lindex $size 2] * 0.005}]
        set y1 [expr {$cy + [lindex $size 3] * 0.005}]
        # Top plate down to its stack
        # The stack may sit beyond the plate, reached by a met4 jog below the plate.
        set stub [expr {$x + 0.9}]
        set stackx [apply $drop [expr {$stub + [apply $shift coupling_$name]}] $islandy gate_$name]
        apply $rect metal4 [expr {$stub - 0.4}] [expr {$islandy - 0.4}] [expr {$stub + 0.4}] [expr {$cy}]
        apply $rect metal4 [expr {min($stub, $stackx) - 0.4}] [expr {$islandy - 0.4}] [expr {max($stub, $stackx) + 0.4}] [expr {$islandy + 0.4}]
        apply $via via3 $stackx $islandy 0.4
        apply $rect metal3 [expr {$stackx - 0.3}] [expr {$islandy - 0.3}] [expr {$stackx + 0.3}] [expr {$islandy + 0.3}]
        apply $via via2 $stackx $islandy 0.4
        # Drive tab under the first plate
        if {$first} {
            set tab [apply $drop [expr {$stackx + 2.2}] $islandy drive]
            apply $rect metal3 [expr {$tab - 0.3}] [expr {$islandy - 0.3}] [expr {$tab + 0.3}] [expr {$capbottom + 1.0}]
            apply $via via2 $tab $islandy 0.4
            set first 0
        }
        # Bottom plate up to the drive bar
        apply $rect metal3 [expr {$x + 0.5}] [expr {$y1 - 0.5}] [expr {$x1 - 1.0}] [expr {$drivebar + 0.4}]
        set x [expr {$x1 + 4.0}]
    }
    apply $rect metal3 [expr {[lindex [dict get $columnspan drive] 0] + 0.5}] [expr {$drivebar - 0.4}] [expr {$x - 5.0}] [expr {$drivebar + 0.4}]
    puts "coupling capacitors end at $x of $width"

    # Rails
    apply $rect metal1 0 0 $width 1.4
    apply $rect metal2 0 0 $width 1.4
    apply $rect metal1 0 [expr {$height - 1.4}] $width $height
    apply $rect metal2 0 [expr {$height - 1.4}] $width $height
    for {set x 0.5} {$x < $width - 0.5} {set x [expr {$x + 1.0}]} {
        apply $via via1 $x 0.7 0.4
        apply $via via1 $x [expr {$height - 0.7}] 0.4
    }

    # Drops and tracks
    set extent [dict create]
    foreach item $drops {
        lassign $item x y net
        set ty [dict get $track $net]
        apply $rect metal2 [expr {$x - 0.15}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $ty) + 0.15}]
        if {$net ne "in"} {
            apply $via via1 $x $ty 0.3
        }
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] low high
            dict set extent $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set extent $net [list $x $x]
        }
    }
    dict for {net span} $extent {
        if {$net eq "in"} continue
        set ty [dict get $track $net]
        lassign $span low high
        if {$net in {out ctle0 ctle1 ctle2}} {set high [expr {$width - 0.5}]}
        apply $rect metal1 [expr {$low - 0.15}] [expr {$ty - 0.15}] [expr {$high + 0.15}] [expr {$ty + 0.15}]
    }

    # Pins
    set gx [dict get $gatedrops buffer_n]
    set pins [dict create in [list 0 [dict get $track in] [expr {$gx + 0.15}]]]
    foreach net {out ctle2 ctle1 ctle0} {
        set ty [dict get $track $net]
        apply $via via1 [expr {$width - 0.65}] $ty 0.3
        dict set pins $net [list [expr {$width - 1.0}] $ty $width]
    }
    dict for {net pin} $pins {
        lassign $pin x0 ty x1
        apply $rect metal2 $x0 [expr {$ty - 0.15}] $x1 [expr {$ty + 0.15}]
    }

    # Flatten
    flatten rx_ctle
    load rx_ctle
    cellname delete rx_ctle_draft
    cellname delete rx_ctle_probe
    puts "cell rx_ctle is $width by $height um"

    # Pins for the parent
    set found [dict create width $width height $height vdd [list 0 [expr {$height - 1.4}] $width $height] \
        vss [list 0 0 $width 1.4]]
    dict for {net pin} $pins {
        lassign $pin x0 ty x1
        dict set found $net [list $x0 [expr {$ty - 0.15}] $x1 [expr {$ty + 0.15}]]
    }
    return $found
}

# Parent
snap internal
set tia [draw_rx_tia]
set ctle [draw_rx_ctle]
set rect {{layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}}

# Blocks side by side
# The CTLE's input buffer sits at its left edge, so tia_out runs only across the gap.
set gap 4.0
set ctle_x [expr {[dict get $tia width] + $gap}]
cellname create rx_frontend_parts
load rx_frontend_parts
box values 0um 0um 0um 0um
getcell rx_tia child 0 0
box values [format %.3fum $ctle_x] 0um [format %.3fum $ctle_x] 0um
getcell rx_ctle child 0 0

# tia_out across the gap
lassign [dict get $tia out] x1 y1 x2 y2
lassign [dict get $ctle in] in_x1 in_y1 in_x2 in_y2
set jog_x [expr {$x2 + 1.5}]
apply $rect metal2 $x1 $y1 [expr {$jog_x + 0.5}] $y2
apply $rect metal2 $jog_x $in_y1 [expr {$jog_x + 0.5}] $y2
apply $rect metal2 $jog_x $in_y1 [expr {$ctle_x + $in_x1 + 0.5}] $in_y2
set tia_out [list $jog_x [expr {($in_y2 + $y1) / 2.0}] [expr {$jog_x + 0.5}] [expr {($in_y2 + $y1) / 2.0 + 0.5}]]

# Supplies across the gap
apply $rect metal1 [dict get $tia width] 0 $ctle_x [lindex [dict get $ctle vss] 3]
apply $rect metal2 [dict get $tia width] 0 $ctle_x [lindex [dict get $ctle vss] 3]
lassign [dict get $tia vdd] - vdd_y1 - vdd_y2
lassign [dict get $ctle vdd] - - - ctle_top
foreach layer {metal1 metal2} {
    apply $rect $layer [dict get $tia width] $vdd_y1 $ctle_x $vdd_y2
    apply $rect $layer [expr {$ctle_x - 1.5}] $vdd_y1 $ctle_x $ctle_top
}

# Flatten
select top cell
flatten rx_frontend
load rx_frontend
cellname delete rx_frontend_parts

# Ports in the schematic's order
set number 1
foreach {net part pin} [list in $tia in out $ctle out tia_out {} {} ctle2 $ctle ctle2 ctle1 $ctle ctle1 \
        ctle0 $ctle ctle0 vdd $tia vdd vss $tia vss] {
    if {$net eq "tia_out"} {
        lassign $tia_out x1 y1 x2 y2
    } else {
        lassign [dict get $part $pin] x1 y1 x2 y2
        if {$part eq $ctle} {
            set x1 [expr {$x1 + $ctle_x}]
            set x2 [expr {$x2 + $ctle_x}]
        }
    }
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $net c metal2
    port make $number
    incr number
}

# Views
save rx_frontend
gds write rx_frontend
puts "rx_frontend: [dict get $tia width] + $gap + [dict get $ctle width] by [dict get $ctle height] um"
quit -noprompt
