# Integrator: transmission gates and a 4 x 4 MIM array beside the OTA

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Via tile centred on (x, y) with the metal on both sides grown around it
proc via {level x y {size 0.2}} {
    set lower [dict get {1 m1 2 m2 3 m3 4 m4 5 m5} $level]
    set upper [dict get {1 m2 2 m3 3 m4 4 m5 5 m6} $level]
    set half [expr {$size / 2.0}]
    set grow_lower [expr {$level == 5 ? 0.1 : 0.05}]
    set grow_upper [expr {$level == 5 ? 0.32 : 0.05}]
    rect $lower [expr {$x - $half - $grow_lower}] [expr {$y - $half - $grow_lower}] \
        [expr {$x + $half + $grow_lower}] [expr {$y + $half + $grow_lower}]
    rect $upper [expr {$x - $half - $grow_upper}] [expr {$y - $half - $grow_upper}] \
        [expr {$x + $half + $grow_upper}] [expr {$y + $half + $grow_upper}]
    rect [lindex {- via1 via2 via3 via4 via5} $level] \
        [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stacked vias, with the metals between them padded to their minimum area
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y [expr {$level == 5 ? 0.62 : 0.2}]
        if {$level > $from} {
            set metal [lindex {- m1 m2 m3 m4 m5} $level]
            rect $metal [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $name c $layer
    select area label
    port make
    select clear
}

# Bounding box and label rectangles of a cell, keyed by label text
proc cell_labels {cell} {
    load $cell
    select top cell
    set bounds [box values]
    select area labels
    set found [dict create]
    foreach text [setlabel text] rect [setlabel box] {
        dict set found $text $rect
    }
    select clear
    return [list $bounds $found]
}

# Generated device with its cell origin at (x, y); returns the terminal centres
proc device {top name type x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set definition [instance list celldef $name]
    delete
    set terminals [dict create]
    dict for {text rect} [lindex [cell_labels $definition] 1] {
        lassign $rect x1 y1 x2 y2
        dict set terminals $text [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$y + ($y1 + $y2) / 2.0}]]
    }
    load $top
    box values 0 0 0 0
    select cell [getcell $definition child 0 0 parent $x $y]
    identify $name
    select clear
    return $terminals
}

# Centres of the MIM units. The two halves of the array sit further apart to
# make room for a grounded TopMetal1 shield between the sum and out plates.
proc row_y {row} {
    global array_y pitch half_plate shield_gap
    return [expr {$array_y + $half_plate + $row * $pitch + ($row > 1 ? $shield_gap : 0)}]
}

proc column_x {column} {
    global array_x pitch half_plate
    return [expr {$array_x + $half_plate + $column * $pitch}]
}

proc clamp {value low high} {
    return [expr {min(max($value, $low), $high)}]
}

# Point of the nearest span to value, each span given as {low high}
proc nearest {value spans} {
    set best {}
    foreach span $spans {
        set candidate [clamp $value {*}$span]
        if {$best eq {} || abs($candidate - $value) < abs($best - $value)} {
            set best $candidate
        }
    }
    return $best
}

if {[catch {
    drc off

    # OTA as drawn, pads read from its labels
    if {![file exists ota.gds]} {
        error "ota.gds is missing from [pwd]"
    }
    gds readonly true
    gds read ota.gds
    gds readonly false
    lassign [cell_labels ota] ota_bounds ota_labels
    lassign $ota_bounds - - ota_width ota_height
    foreach pin {inp inn out ibias} {
        lassign [dict get $ota_labels $pin] - y1 - y2
        if {$y2 - $y1 < 1.0} {
            error "OTA pad $pin is [expr {$y2 - $y1}] um tall, the pad rectangle must be labelled"
        }
        set pad_y($pin) [expr {($y1 + $y2) / 2.0}]
    }

    load integrator
    box values 0 0 0 0
    getcell ota child 0 0 parent 0 0

    # floorplan
    set rail 3.0
    set gate_pitch 5.0
    set track_sum [expr {$ota_width + 1.9}]
    set track_vcm [expr {$ota_width + 3.1}]
    set track_out [expr {$ota_width + 4.3}]
    set gate_x0 [expr {$ota_width + 8.0}]
    set array_x [expr {$gate_x0 + 2 * $gate_pitch + 5.5}]
    set array_y [expr {$rail + 1.5}]

    # MIM unit, placed by its centre
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim unit w 12.86 l 12.86
    select cell unit
    set unit_cell [instance list celldef unit]
    delete
    set plate [expr {[lindex [lindex [cell_labels $unit_cell] 0] 2] * 2.0}]
    load integrator
    set half_plate [expr {$plate / 2.0}]
    set half_top [expr {$half_plate - 0.8}]
    set pitch [expr {$plate + 0.6}]
    set shield_gap 3.0
    set array_top [expr {$array_y + 4 * $pitch - 0.6 + $shield_gap}]
    set array_right [expr {$array_x + 4 * $pitch - 0.6}]
    set height [expr {max($ota_height, $array_top + 1.5 + 2 * $rail)}]
    set width [expr {$array_right + 4.5}]

    # Ci takes the two rows on the side of the inverting input, so sum stays short
    if {$pad_y(inn) > ($array_y + $array_top) / 2.0} {
        set ci_rows {2 3}
        set load_rows {0 1}
    } else {
        set ci_rows {0 1}
        set load_rows {2 3}
    }

    # 4 x 4 array: Ci in two rows, six load units and two spares in the others
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            if {$row in $ci_rows} {
                set name c_integrate
            } elseif {$column < 3} {
                set name c_load
            } else {
                set name c_spare
            }
            box values 0 0 0 0
            select cell [getcell $unit_cell child 0 0 parent [column_x $column] [row_y $row]]
            identify ${name}_${row}_${column}
            select clear
        }
    }

    # bottom plates: Ci on feedback, load and spares on vss
    foreach rows [list $ci_rows $load_rows] {
        foreach row $rows {
            for {set column 0} {$column < 3} {incr column} {
                set y [row_y $row]
                rect m5 [expr {[column_x $column] + $half_plate - 0.1}] [expr {$y - 1.5}] \
                    [expr {[column_x [expr {$column + 1}]] - $half_plate + 0.1}] [expr {$y + 1.5}]
            }
        }
        for {set column 0} {$column < 4} {incr column} {
            set x [column_x $column]
            rect m5 [expr {$x - 1.5}] [expr {[row_y [lindex $rows 0]] + $half_plate - 0.1}] \
                [expr {$x + 1.5}] [expr {[row_y [lindex $rows 1]] - $half_plate + 0.1}]
        }
    }

    # top plates: Ci on sum, load on out, spares tied to vss
    foreach rows [list $ci_rows $load_rows] last [list 3 2] {
        foreach row $rows {
            for {set column 0} {$column < $last} {incr column} {
                set y [row_y $row]
                rect m6 [expr {[column_x $column] + $half_top - 0.2}] [expr {$y - 1.0}] \
                    [expr {[column_x [expr {$column + 1}]] - $half_top + 0.2}] [expr {$y + 1.0}]
            }
        }
        for {set column 0} {$column < 4} {incr column} {
            set x [column_x $column]
            rect m6 [expr {$x - 1.0}] [expr {[row_y [lindex $rows 0]] + $half_top - 0.2}] \
                [expr {$x + 1.0}] [expr {[row_y [lindex $rows 1]] - $half_top + 0.2}]
        }
    }

    # shield between the halves, tied to the spare beside it
    set shield_y [expr {([row_y 1] + [row_y 2]) / 2.0}]
    rect m6 [expr {[column_x 0] - $half_top}] [expr {$shield_y - 0.9}] \
        [expr {[column_x 3] + $half_top}] [expr {$shield_y + 0.9}]
    set spare_row [expr {[lindex $load_rows 0] == 0 ? 1 : 2}]
    rect m6 [expr {[column_x 3] - 1.0}] $shield_y [expr {[column_x 3] + 1.0}] [row_y $spare_row]

    # vss taps on the right: plate tabs down to a Metal2 strap, spares tied on top
    set strap_x [expr {$array_right + 2.75}]
    foreach row $load_rows {
        set y [row_y $row]
        rect m5 [expr {$array_right - 0.1}] [expr {$y - 1.5}] [expr {$strap_x + 0.6}] [expr {$y + 1.5}]
        stack 2 5 $strap_x [expr {$y - 0.8}]
        stack 2 5 $strap_x [expr {$y + 0.8}]
    }
    set y [row_y [lindex $load_rows 0]]
    rect m6 [expr {[column_x 3] + $half_top - 0.2}] [expr {$y - 1.0}] \
        [expr {$array_right + 1.9}] [expr {$y + 1.0}]
    via 5 [expr {$array_right + 1.2}] $y 0.62

    # substrate tie ring along the array, tied to the vss strap on its right
    set ring_left [expr {$array_x - 1.0}]
    set ring_top [expr {$array_top + 1.0}]
    box values $ring_left 1.5 $strap_x $ring_top
    sg13g2::subconn_guard_draw
    rect m2 [expr {$strap_x - 0.75}] 0 [expr {$strap_x + 0.75}] [expr {$ring_top + 0.4}]
    for {set y 4.0} {$y < $ring_top - 1.0} {set y [expr {$y + 3.0}]} {
        via 1 $strap_x $y
    }
    via 1 $strap_x $ring_top
    for {set x [expr {$ring_left + 1.0}]} {$x < $strap_x - 1.0} {set x [expr {$x + 3.0}]} {
        via 1 $x 1.5
    }

    # transmission gates, PMOS above NMOS: vcm|top, top|sum, sum|feedback
    # The gates sit level with the inverting input where a Ci row allows, and clear
    # of the rails, so that the gate contacts never land on them.
    set spans {}
    foreach row $ci_rows {
        lappend spans [list [expr {[row_y $row] - $half_plate + 3.0}] [expr {[row_y $row] + $half_plate - 3.0}]]
    }
    set sum_y [clamp [nearest $pad_y(inn) $spans] [expr {$rail + 7.0}] [expr {$height - $rail - 7.0}]]
    set link_y [expr {$sum_y - 0.8}]
    set low_y [expr {$link_y - 0.8}]
    set nmos_y [expr {$link_y - 2.5}]
    set pmos_y [expr {$link_y + 2.5}]
    set gates {{phase1 phase1_b} {phase2 phase2_b} {reset reset_b}}
    for {set index 0} {$index < 3} {incr index} {
        set x [expr {$gate_x0 + $index * $gate_pitch}]
        set nmos [device integrator n_$index sg13_hv_nmos $x $nmos_y w 1 l 0.45 nf 1 guard 1]
        set pmos [device integrator p_$index sg13_hv_pmos $x $pmos_y w 1.2 l 0.4 nf 1 guard 1]

        # drains and sources joined on Metal3
        foreach terminal {D S} {
            lassign [dict get $nmos $terminal] low_x low_y
            lassign [dict get $pmos $terminal] high_x high_y
            via 2 $low_x $low_y
            via 2 $high_x $high_y
            rect m3 [expr {min($low_x, $high_x) - 0.15}] $low_y [expr {max($low_x, $high_x) + 0.15}] $high_y
            set terminal_x($terminal,$index) [expr {($low_x + $high_x) / 2.0}]
        }

        # Gate lines leave from the outer contacts, NMOS down and PMOS up. The
        # inner contacts only get enough Metal2 to meet the minimum area.
        lassign [lindex $gates $index] nmos_gate pmos_gate
        lassign [dict get $nmos G] gate_x gate_y
        set offset [expr {abs($gate_y - $nmos_y)}]
        rect m2 [expr {$gate_x - 0.115}] [expr {$nmos_y + $offset}] [expr {$gate_x + 0.115}] [expr {$nmos_y + 1.3}]
        rect m2 [expr {$gate_x - 0.115}] [expr {$nmos_y - 2.3}] [expr {$gate_x + 0.115}] [expr {$nmos_y - $offset}]
        via 2 $gate_x [expr {$nmos_y - 2.2}]
        rect m3 [expr {$gate_x - 0.15}] 0 [expr {$gate_x + 0.15}] [expr {$nmos_y - 2.2}]
        port_label $nmos_gate m3 [expr {$gate_x - 0.15}] 0 [expr {$gate_x + 0.15}] 0.5
        lassign [dict get $pmos G] gate_x gate_y
        set offset [expr {abs($gate_y - $pmos_y)}]
        rect m2 [expr {$gate_x - 0.115}] [expr {$pmos_y - 1.4}] [expr {$gate_x + 0.115}] [expr {$pmos_y - $offset}]
        rect m2 [expr {$gate_x - 0.115}] [expr {$pmos_y + $offset}] [expr {$gate_x + 0.115}] [expr {$pmos_y + 2.3}]
        via 2 $gate_x [expr {$pmos_y + 2.2}]
        rect m3 [expr {$gate_x - 0.15}] [expr {$pmos_y + 2.2}] [expr {$gate_x + 0.15}] $height
        port_label $pmos_gate m3 [expr {$gate_x - 0.15}] [expr {$height - 0.5}] [expr {$gate_x + 0.15}] $height
    }

    # links between neighbouring gates, top and sum
    rect m3 $terminal_x(S,0) [expr {$link_y - 0.15}] $terminal_x(D,1) [expr {$link_y + 0.15}]
    port_label top m3 $terminal_x(S,0) [expr {$link_y - 0.15}] $terminal_x(D,1) [expr {$link_y + 0.15}]
    rect m3 $terminal_x(S,1) [expr {$link_y - 0.15}] $terminal_x(D,2) [expr {$link_y + 0.15}]
    set sum_x [expr {($terminal_x(S,1) + $terminal_x(D,2)) / 2.0}]
    rect m3 [expr {$sum_x - 0.15}] $link_y [expr {$sum_x + 0.15}] $sum_y
    via 3 $sum_x $sum_y

    # body ties: NMOS rings down to vss, PMOS rings up to vdda
    for {set index 0} {$index < 2} {incr index} {
        set x [expr {$gate_x0 + ($index + 0.5) * $gate_pitch}]
        rect m1 [expr {$x - $gate_pitch / 2.0 + 0.8}] [expr {$nmos_y - 0.3}] \
            [expr {$x + $gate_pitch / 2.0 - 0.8}] [expr {$nmos_y + 0.3}]
        rect m1 [expr {$x - 0.3}] 0.5 [expr {$x + 0.3}] $nmos_y
        via 1 $x 1.5
        rect m1 [expr {$x - $gate_pitch / 2.0 + 0.8}] [expr {$pmos_y - 0.3}] \
            [expr {$x + $gate_pitch / 2.0 - 0.8}] [expr {$pmos_y + 0.3}]
        rect m1 [expr {$x - 0.3}] $pmos_y [expr {$x + 0.3}] [expr {$height - 0.5}]
        via 1 $x [expr {$height - 1.5}]
    }

    # Pads to the gates and the array through a channel beside the OTA. Our Metal4
    # keeps 0.75 um off the OTA's edge, where its own Metal4 may reach a pad.
    foreach pin {inn inp out ibias} {
        set y $pad_y($pin)
        rect m3 [expr {$ota_width - 0.5}] [expr {$y - 0.5}] [expr {$ota_width + 1.2}] [expr {$y + 0.5}]
    }
    port_label ibias m3 $ota_width [expr {$pad_y(ibias) - 0.5}] [expr {$ota_width + 1.2}] [expr {$pad_y(ibias) + 0.5}]
    set spans {}
    foreach row $load_rows {
        lappend spans [list [expr {[row_y $row] - $half_plate + 2.0}] [expr {[row_y $row] + $half_plate - 2.0}]]
    }
    set out_y [nearest $pad_y(out) $spans]
    foreach {pin track target_y} [list inn $track_sum $sum_y inp $track_vcm $low_y out $track_out $out_y] {
        set y $pad_y($pin)
        via 3 [expr {$ota_width + 0.9}] $y
        rect m4 [expr {$ota_width + 0.75}] [expr {$y - 0.2}] $track [expr {$y + 0.2}]
        via 3 $track $y
        rect m3 [expr {$track - 0.15}] [expr {min($y, $target_y) - 0.3}] \
            [expr {$track + 0.15}] [expr {max($y, $target_y) + 0.3}]
        via 3 $track $target_y
    }
    port_label vcm m3 [expr {$track_vcm - 0.15}] [expr {$low_y - 0.1}] [expr {$track_vcm + 0.15}] [expr {$low_y + 0.1}]
    port_label out m3 [expr {$track_out - 0.15}] [expr {$out_y - 0.1}] [expr {$track_out + 0.15}] [expr {$out_y + 0.1}]

    # vcm into the first gate
    rect m4 $track_vcm [expr {$low_y - 0.2}] $terminal_x(D,0) [expr {$low_y + 0.2}]
    via 3 $terminal_x(D,0) $low_y

    # sum from the pad through the gates to the Ci top plates
    set stack_x [expr {$array_x - 2.6}]
    rect m4 $track_sum [expr {$sum_y - 0.2}] $stack_x [expr {$sum_y + 0.2}]
    port_label sum m4 $sum_x [expr {$sum_y - 0.2}] [expr {$sum_x + 0.4}] [expr {$sum_y + 0.2}]
    stack 4 6 $stack_x $sum_y
    rect m5 [expr {$stack_x - 0.6}] [expr {$sum_y - 0.6}] [expr {$stack_x + 0.6}] [expr {$sum_y + 0.6}]
    rect m6 [expr {$stack_x - 0.8}] [expr {$sum_y - 1.0}] [expr {[column_x 0] - $half_top + 1.0}] [expr {$sum_y + 1.0}]

    # feedback from the reset gate to the Ci bottom plates
    via 3 $terminal_x(S,2) $low_y
    set tab_x [expr {$array_x - 1.2}]
    rect m4 $terminal_x(S,2) [expr {$low_y - 0.2}] $tab_x [expr {$low_y + 0.2}]
    port_label feedback m4 [expr {$tab_x - 0.6}] [expr {$low_y - 0.2}] $tab_x [expr {$low_y + 0.2}]
    via 4 $tab_x $low_y
    rect m5 [expr {$tab_x - 0.4}] [expr {$low_y - 0.4}] [expr {$array_x + 0.1}] [expr {$low_y + 0.4}]

    # out to the load top plates
    rect m4 $track_out [expr {$out_y - 0.2}] $stack_x [expr {$out_y + 0.2}]
    stack 4 6 $stack_x $out_y
    rect m5 [expr {$stack_x - 0.6}] [expr {$out_y - 0.6}] [expr {$stack_x + 0.6}] [expr {$out_y + 0.6}]
    rect m6 [expr {$stack_x - 0.8}] [expr {$out_y - 1.0}] [expr {[column_x 0] - $half_top + 1.0}] [expr {$out_y + 1.0}]

    # supply rails continue the OTA's
    rect m2 [expr {$ota_width - 1.0}] 0 $width $rail
    port_label vss m2 [expr {$width - 2.0}] 0 $width $rail
    rect m2 [expr {$ota_width - 1.0}] [expr {$height - $rail}] $width $height
    rect m2 [expr {$ota_width - 1.0}] [expr {$ota_height - $rail}] [expr {$ota_width + 1.0}] $height
    port_label vdda m2 [expr {$width - 2.0}] [expr {$height - $rail}] $width $height

    select top cell
    gds write integrator.gds
} message]} {
    puts stderr "integrator.tcl: $message"
    exit 1
}
quit -noprompt
