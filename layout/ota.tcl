# Vasil-count OTA, placed from the SG13G2 device generators

set width 52.0
set height 79.5
set rail 3.2
set pad_size 1.6
set gap 0.6

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Vias are painted last, so that no later wire paints over a cut.
set vias {}

proc via {level x y} {
    global vias
    lappend vias [list $level $x $y]
}

proc paint_vias {} {
    global vias
    foreach item $vias {
        lassign $item level x y
        set lower m$level
        set upper m[expr {$level + 1}]
        rect $lower [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        rect $upper [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Devices

# Places a device with its diffusion's upper left corner at (left, top) and
# returns the diffusion's right edge. Every device has its gate contacts on top
# and its strips open below. The first strip and the gate contact row are found
# from the generator's port labels, and the other strips follow at the kit's
# contact pitch.
proc device {name model w l nf left top} {
    global placed
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0]
    load $cell
    if {$nf == 1} {set first D; set gate G} else {set first D0; set gate G0}
    findlabel $first
    lassign [box values] strip_x center_y
    findlabel $gate
    set gate_y [lindex [box values] 1]
    load ota

    set pitch [expr {$l + 0.38}]
    set origin_x [snap [expr {$left + 0.15 - $strip_x}]]
    set origin_y [snap [expr {$top - $w / 2.0 - $center_y}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $origin_x $origin_y
    identify $name

    set strips {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [snap [expr {$left + 0.15 + $k * $pitch}]]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [snap [expr {$left + 0.15 + ($k + 0.5) * $pitch}]]
    }
    set placed($name,strips) $strips
    set placed($name,gates) $gates
    set placed($name,l) $l
    set placed($name,bottom) [snap [expr {$top - $w}]]
    set placed($name,top) $top
    set placed($name,gate_y) [snap [expr {$origin_y + $gate_y}]]
    return [snap [expr {$left + 0.3 + $nf * $pitch}]]
}

# Channels and tracks

# Each row has a gate channel above it and a source-drain channel below it.
# Strips and gates drop vias onto Metal2 tracks there, and Metal3 columns join
# the tracks of a net across rows. A segment name such as vdda.left is one of
# two separate pieces of a net in one channel.

proc channel {name ys} {
    global channel_y
    set channel_y($name) $ys
}

proc track {channel index segments} {
    global track_of
    foreach segment $segments {
        set track_of($channel,$segment) $index
    }
}

proc track_y {channel segment} {
    global channel_y track_of
    return [lindex $channel_y($channel) $track_of($channel,$segment)]
}

proc reach {channel segment x} {
    global reach
    lappend reach($channel,$segment) $x
}

# A plain label on a track names its net for layout/centroid.py.
proc net_label {channel segment} {
    global reach
    set x [snap [tcl::mathfunc::min {*}$reach($channel,$segment)]]
    set y [snap [track_y $channel $segment]]
    box values $x $y $x $y
    label $segment center m2
}

# Source and drain strips drop to their track below the row.
proc strip {name index channel segment} {
    global placed
    set x [lindex $placed($name,strips) $index]
    set y [track_y $channel $segment]
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$placed($name,bottom) + 0.07}]
    via 1 $x $y
    reach $channel $segment $x
}

# Strips on vss run straight down onto the substrate tie below the row.
proc strip_to_tie {name index tie_y} {
    global placed
    set x [lindex $placed($name,strips) $index]
    rect m1 [expr {$x - 0.13}] [expr {$tie_y + 0.15}] [expr {$x + 0.13}] [expr {$placed($name,bottom) + 0.07}]
}

proc gate_bar {name {first 0} {last end}} {
    global placed
    set half [expr {$placed($name,l) / 2.0 - 0.02}]
    set y $placed($name,gate_y)
    rect m1 [expr {[lindex $placed($name,gates) $first] - $half}] [expr {$y - 0.1}] \
        [expr {[lindex $placed($name,gates) $last] + $half}] [expr {$y + 0.1}]
}

proc gate {name channel segment {first 0} {last end}} {
    global placed
    gate_bar $name $first $last
    set x [lindex $placed($name,gates) $first]
    set y [track_y $channel $segment]
    rect m1 [expr {$x - 0.13}] $placed($name,gate_y) [expr {$x + 0.13}] $y
    via 1 $x $y
    reach $channel $segment $x
}

# A dummy has its gate strapped to both strips in Metal1, so that all of its
# terminals sit on the rail that its strips are wired to.
proc dummy_gate {name} {
    global placed
    gate_bar $name
    set y $placed($name,gate_y)
    foreach x $placed($name,strips) {
        rect m1 [expr {$x - 0.13}] [expr {$placed($name,top) - 0.07}] [expr {$x + 0.13}] [expr {$y + 0.1}]
    }
    set first [lindex $placed($name,strips) 0]
    set last [lindex $placed($name,strips) end]
    rect m1 [expr {$first - 0.13}] [expr {$y - 0.1}] [expr {$last + 0.13}] [expr {$y + 0.1}]
}

# The end fingers of a mirror diffusion are dummies. Each has its gate strapped
# to its outer strip, which the caller wires to the rail.
proc end_dummies {name} {
    global placed
    set half [expr {$placed($name,l) / 2.0 - 0.02}]
    set y $placed($name,gate_y)
    foreach gate_index {0 end} strip_index {0 end} side {-1 1} {
        set gate_x [lindex $placed($name,gates) $gate_index]
        set strip_x [lindex $placed($name,strips) $strip_index]
        rect m1 [expr {$strip_x - 0.13}] [expr {$placed($name,top) - 0.07}] \
            [expr {$strip_x + 0.13}] [expr {$y + 0.1}]
        set outer [expr {$strip_x + $side * 0.13}]
        set inner [expr {$gate_x - $side * $half}]
        rect m1 [expr {min($outer, $inner)}] [expr {$y - 0.1}] [expr {max($outer, $inner)}] [expr {$y + 0.1}]
    }
}

proc draw_tracks {} {
    global reach track_of channel_y
    set used [dict create]
    foreach key [lsort [array names reach]] {
        lassign [split $key ,] channel segment
        set index $track_of($channel,$segment)
        set y [lindex $channel_y($channel) $index]
        set x1 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.19}]
        set x2 [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.19}]
        rect m2 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
        dict lappend used "$channel $index" [list $x1 $x2 $segment]
    }

    # Segments that share a track must keep clear of each other.
    dict for {place spans} $used {
        set spans [lsort -real -index 0 $spans]
        for {set k 1} {$k < [llength $spans]} {incr k} {
            lassign [lindex $spans [expr {$k - 1}]] a1 a2 first
            lassign [lindex $spans $k] b1 b2 second
            if {$b1 - $a2 < 0.4} {
                error "$first and $second overlap on track $place"
            }
        }
    }
}

# Metal3 columns

# Items: {track CHANNEL SEGMENT}, {metal2 Y} for a rail or a tie's via and
# {metal4 Y} for a Metal4 crossing.
proc column {x items} {
    set ys {}
    foreach item $items {
        lassign $item kind a b
        switch $kind {
            track {
                set y [track_y $a $b]
                reach $a $b $x
                via 2 $x $y
            }
            metal2 {
                set y $a
                via 2 $x $y
            }
            metal4 {
                set y $a
                via 3 $x $y
            }
        }
        lappend ys $y
    }
    rect m3 [expr {$x - 0.19}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
        [expr {$x + 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}

# Ties

proc along {direction layer from to middle half} {
    if {$direction eq "vertical"} {
        rect $layer [expr {$middle - $half}] $from [expr {$middle + $half}] $to
    } else {
        rect $layer $from [expr {$middle - $half}] $to [expr {$middle + $half}]
    }
}

# A tie strip runs from FROM to TO along its direction, centred on AT. Its
# contact stops short of every via on the strip, because a via must land on
# plain Metal1.
proc tie {kind direction from to at vias} {
    if {$kind eq "substrate"} {
        set diffusion hvpsd
        set contact hvpsc
    } else {
        set diffusion hvnsd
        set contact hvnsc
    }
    along $direction m1 [expr {$from + 0.23}] [expr {$to - 0.23}] $at 0.15
    set start [expr {$from + 0.3}]
    foreach position [concat [lsort -real $vias] [expr {$to + 0.5}]] {
        set stop [expr {min($position - 0.5, $to - 0.3)}]
        if {$stop - $start >= 0.3} {
            along $direction $contact $start $stop $at 0.08
        }
        set start [expr {$position + 0.5}]
    }
    along $direction $diffusion $from $to $at 0.2
    foreach position $vias {
        if {$direction eq "vertical"} {
            via 1 $at $position
        } else {
            via 1 $position $at
        }
    }
}

# Ties under a rail get a via every 4 um.
proc tie_under_rail {kind from to at} {
    set vias {}
    for {set x [expr {$from + 1.5}]} {$x < $to - 1.0} {set x [expr {$x + 4.0}]} {
        lappend vias [snap $x]
    }
    tie $kind horizontal $from $to $at $vias
}

proc pad {name index y} {
    global width pad_size
    set x1 [expr {$width - $pad_size}]
    rect m3 $x1 [expr {$y - $pad_size / 2.0}] $width [expr {$y + $pad_size / 2.0}]
    box values [snap $x1] [snap [expr {$y - $pad_size / 2.0}]] $width [snap [expr {$y + $pad_size / 2.0}]]
    label $name center m3
    port make $index
}

if {[catch {
    cellname create ota
    load ota
    drc off

    set pad_x [expr {$width - $pad_size / 2.0}]

    # Rows, bottom up
    set rail_tie_y 1.6
    channel n2_sd {4.0 4.8}
    set n2_top 10.4
    channel n2_gate {11.3 12.1}
    set n2_tie_y 13.1
    channel n1_sd {14.1 14.9 15.7}
    set n1_top 24.3
    channel n1_gate {25.2 26.0}
    set n1_tie_y 27.0
    set tail_tie_low 28.75
    channel p3_sd {29.8 30.6 31.4}
    set p3_top 40.0
    channel p3_gate {40.9 41.7 42.5}
    channel p2_sd {43.5 44.3 45.1}
    set p2_top 53.7
    channel p2_gate {54.6 55.4 56.2}
    set tail_tie_high 57.2
    channel p1_sd {59.6 60.4 61.2 62.0}
    set p1_top 72.6
    channel p1_gate {73.5 74.3}
    set vdda_tie_y 77.5
    set out_bus_y 27.9

    # Input pair columns. The middle gap is wider, so that the turn and out
    # columns pass between the units and no unit has wiring over its gate.
    set unit_left 12.18
    set unit_pitch 3.66
    set unit_width 3.06
    set middle_extra 1.2
    set pair_middle [expr {$unit_left + $unit_pitch + $unit_width + (0.6 + $middle_extra) / 2.0}]
    set turn_x [expr {$pair_middle - 0.4}]
    set out_x [expr {$pair_middle + 0.4}]
    set right_shift $middle_extra

    # Track assignment
    track n2_sd 0 {ibias bias_p bias_cascode_p}
    track n2_sd 1 {bias_cascode_n stack_n}
    track n2_gate 0 {ibias}
    track n2_gate 1 {bias_cascode_n}
    track n1_sd 0 {drain_p sink_source source_n}
    track n1_sd 1 {source_p out turn_source}
    track n1_sd 2 {turn drain_n}
    track n1_gate 0 {bias_cascode_n}
    track n1_gate 1 {drain_p drain_n}
    # The bias_p track runs between the two inputs, and the drain tracks
    # trade places from row to row, so that each side sees the same coupling.
    foreach row {p2 p3} {
        track ${row}_sd 0 {tail}
        track ${row}_gate 0 {inp}
        track ${row}_gate 1 {bias_p}
        track ${row}_gate 2 {inn}
    }
    track p2_sd 1 {vdda.left drain_p}
    track p2_sd 2 {drain_n vdda.right}
    track p3_sd 1 {vdda.left drain_n}
    track p3_sd 2 {drain_p vdda.right}
    track p1_sd 0 {vdda}
    track p1_sd 1 {bias_p bias_cascode_p turn out}
    track p1_sd 2 {bias_cascode_n stack_p turn_p_source}
    track p1_sd 3 {source_source}
    track p1_gate 0 {bias_p turn}
    track p1_gate 1 {bias_cascode_p}

    # N2, bias references
    set x 1.62
    set x [device xn_reference sg13_hv_nmos 5 2 1 $x $n2_top]
    set x [device xn_tail_bias sg13_hv_nmos 4 2 1 [expr {$x + $gap}] $n2_top]
    set x [device xn_cascode_p_bias sg13_hv_nmos 2 2 1 [expr {$x + $gap}] $n2_top]
    set x [device xn_cascode_n_copy sg13_hv_nmos 4 0.5 1 [expr {$x + $gap}] $n2_top]
    set x [device xn_cascode_n_triode sg13_hv_nmos 0.5 3 1 [expr {$x + $gap}] $n2_top]

    strip xn_reference 0 n2_sd ibias
    strip xn_tail_bias 0 n2_sd bias_p
    strip xn_cascode_p_bias 0 n2_sd bias_cascode_p
    strip xn_cascode_n_copy 0 n2_sd bias_cascode_n
    strip xn_cascode_n_copy 1 n2_sd stack_n
    strip xn_cascode_n_triode 0 n2_sd stack_n
    foreach name {xn_reference xn_tail_bias xn_cascode_p_bias xn_cascode_n_triode} {
        strip_to_tie $name 1 $rail_tie_y
    }
    foreach name {xn_reference xn_tail_bias xn_cascode_p_bias} {
        gate $name n2_gate ibias
    }
    gate xn_cascode_n_copy n2_gate bias_cascode_n
    gate xn_cascode_n_triode n2_gate bias_cascode_n

    # N1, NMOS mirrors
    # Each mirror pair is one diffusion of six fingers, each half as wide as
    # one schematic device: a dummy, A B B A, a dummy. The strips then read
    # vss, drain A, vss, drain B, vss, drain A, vss. The sink cascode stands
    # right of the turn and out columns.
    set x 1.62
    set x [device xn_cascode_p sg13_hv_nmos 8 0.5 2 $x $n1_top]
    set x [device xn_mirror_p_sink sg13_hv_nmos 3.5 2 6 [expr {$x + $gap}] $n1_top]
    set x [device xn_sink_cascode sg13_hv_nmos 8 0.5 2 [expr {$out_x + $gap}] $n1_top]
    set x [device xn_turn_cascode sg13_hv_nmos 8 0.5 2 [expr {$x + 1.0}] $n1_top]
    set x [device xn_mirror_n_turn sg13_hv_nmos 3.5 2 6 [expr {$x + $gap}] $n1_top]
    set x [device xn_cascode_n sg13_hv_nmos 8 0.5 2 [expr {$x + $gap}] $n1_top]

    foreach {name nets} {
        xn_cascode_p {drain_p source_p drain_p}
        xn_mirror_p_sink {vss source_p vss sink_source vss source_p vss}
        xn_sink_cascode {out sink_source out}
        xn_turn_cascode {turn turn_source turn}
        xn_mirror_n_turn {vss source_n vss turn_source vss source_n vss}
        xn_cascode_n {drain_n source_n drain_n}
    } {
        set index 0
        foreach net $nets {
            if {$net eq "vss"} {
                strip_to_tie $name $index $n2_tie_y
            } else {
                strip $name $index n1_sd $net
            }
            incr index
        }
    }
    end_dummies xn_mirror_p_sink
    end_dummies xn_mirror_n_turn
    foreach name {xn_cascode_p xn_sink_cascode xn_turn_cascode xn_cascode_n} {
        gate $name n1_gate bias_cascode_n
    }
    gate xn_mirror_p_sink n1_gate drain_p 1 end-1
    gate xn_mirror_n_turn n1_gate drain_n 1 end-1

    # P3 and P2, input pair between the tail units
    # The table is the common centroid: row 0 reads A B B A and row 1 B A A B.
    set input_units {
        xp_input_p1 0 0 drain_p inp
        xp_input_n1 0 1 drain_n inn
        xp_input_n2 0 2 drain_n inn
        xp_input_p2 0 3 drain_p inp
        xp_input_n3 1 0 drain_n inn
        xp_input_p3 1 1 drain_p inp
        xp_input_p4 1 2 drain_p inp
        xp_input_n4 1 3 drain_n inn
    }
    set rows {p2 p3}
    set row_top [list $p2_top $p3_top]

    foreach {name row column drain input} $input_units {
        set channel [lindex $rows $row]
        set left [expr {$unit_left + $column * $unit_pitch + ($column > 1 ? $middle_extra : 0)}]
        device $name sg13_hv_pmos 8 1 2 $left [lindex $row_top $row]
        strip $name 0 ${channel}_sd $drain
        strip $name 1 ${channel}_sd tail
        strip $name 2 ${channel}_sd $drain
        gate $name ${channel}_gate $input
    }

    foreach {name row left} [list \
        xp_dummy_tail1 0 9.9 \
        xp_dummy_tail2 0 [expr {26.82 + $right_shift}] \
        xp_dummy_tail3 1 9.9 \
        xp_dummy_tail4 1 [expr {26.82 + $right_shift}] \
    ] {
        set channel [lindex $rows $row]
        device $name sg13_hv_pmos 8 1 1 $left [lindex $row_top $row]
        dummy_gate $name
        strip $name 0 ${channel}_sd tail
        strip $name 1 ${channel}_sd tail
    }

    foreach {name row left side} [list \
        xp_tail1 0 1.62 left \
        xp_tail2 1 1.62 left \
        xp_tail3 0 [expr {31.72 + $right_shift}] right \
        xp_tail4 1 [expr {31.72 + $right_shift}] right \
    ] {
        set channel [lindex $rows $row]
        device $name sg13_hv_pmos 6 2 2 $left [lindex $row_top $row]
        strip $name 0 ${channel}_sd tail
        strip $name 1 ${channel}_sd vdda.$side
        strip $name 2 ${channel}_sd tail
        gate $name ${channel}_gate bias_p
    }

    # P1, PMOS bias and mirror
    # The PMOS mirror strips read vdda, turn_p_source, vdda, source_source,
    # vdda, turn_p_source, vdda (a dummy, turn_mirror, source_mirror twice,
    # turn_mirror, a dummy). The mirror stands right of the turn and out columns.
    set x 1.62
    set x [device xp_tail_diode sg13_hv_pmos 6 2 2 $x $p1_top]
    set x [device xp_cascode_n_bias sg13_hv_pmos 6 2 1 [expr {$x + $gap}] $p1_top]
    set x [device xp_cascode_p_copy sg13_hv_pmos 5 0.5 1 [expr {$x + $gap}] $p1_top]
    set x [device xp_cascode_p_triode sg13_hv_pmos 1.6 2 1 [expr {$x + $gap}] $p1_top]
    set x [device xp_turn_cascode sg13_hv_pmos 10 0.5 2 [expr {$x + $gap}] $p1_top]
    set x [device xp_mirror_turn_source sg13_hv_pmos 4.5 1 6 [expr {$out_x + $gap}] $p1_top]
    set p1_right [device xp_source_cascode sg13_hv_pmos 10 0.5 2 [expr {$x + $gap}] $p1_top]

    foreach {name nets} {
        xp_tail_diode {bias_p vdda bias_p}
        xp_cascode_n_bias {bias_cascode_n vdda}
        xp_cascode_p_copy {bias_cascode_p stack_p}
        xp_cascode_p_triode {stack_p vdda}
        xp_turn_cascode {turn turn_p_source turn}
        xp_mirror_turn_source {vdda turn_p_source vdda source_source vdda turn_p_source vdda}
        xp_source_cascode {out source_source out}
    } {
        set index 0
        foreach net $nets {
            strip $name $index p1_sd $net
            incr index
        }
    }
    gate xp_tail_diode p1_gate bias_p
    gate xp_cascode_n_bias p1_gate bias_p
    foreach name {xp_cascode_p_copy xp_cascode_p_triode xp_turn_cascode xp_source_cascode} {
        gate $name p1_gate bias_cascode_p
    }
    gate xp_mirror_turn_source p1_gate turn 1 end-1
    end_dummies xp_mirror_turn_source

    # Metal3 columns
    column 0.7 [list {metal2 1.6} [list metal2 $n2_tie_y] [list metal2 $n1_tie_y]]
    column 0.35 {{track p3_sd vdda.left} {track p2_sd vdda.left} {track p1_sd vdda} {metal2 77.9}}
    column 3.5 {{track n2_sd ibias} {track n2_gate ibias}}
    column 5.6 {{track n2_sd bias_p} {track p3_gate bias_p} {track p2_gate bias_p}
        {track p1_sd bias_p} {track p1_gate bias_p}}
    column 7.0 {{track n2_sd bias_cascode_n} {track n2_gate bias_cascode_n}
        {track n1_gate bias_cascode_n} {track p1_sd bias_cascode_n}}
    column 8.6 {{track n1_sd drain_p} {track n1_gate drain_p} {track p3_sd drain_p}
        {track p2_sd drain_p}}
    column 10.75 [list [list metal2 $tail_tie_low] {track p3_sd tail} {track p2_sd tail} \
        [list metal2 $tail_tie_high]]
    column 11.8 {{track n2_sd bias_cascode_p} {track p1_sd bias_cascode_p}
        {track p1_gate bias_cascode_p}}
    column $turn_x {{track n1_sd turn} {track p1_sd turn} {track p1_gate turn}}
    column $out_x [list {track n1_sd out} [list metal4 $out_bus_y] {track p1_sd out}]
    column [expr {29.5 + $right_shift}] {{track n1_sd drain_n} {track n1_gate drain_n}
        {track p3_sd drain_n} {track p2_sd drain_n}}
    column [expr {38.3 + $right_shift}] {{track p3_sd vdda.right} {track p2_sd vdda.right}
        {track p1_sd vdda} {metal2 77.9}}
    column [expr {30.3 + $right_shift}] {{track p3_gate inp} {track p2_gate inp}}
    column [expr {31.1 + $right_shift}] {{track p3_gate inn} {track p2_gate inn}}

    # Pads on the right edge
    reach n2_gate ibias $pad_x
    via 2 $pad_x [track_y n2_gate ibias]
    reach p2_gate inp $pad_x
    via 2 $pad_x [track_y p2_gate inp]
    reach p3_gate inn $pad_x
    via 2 $pad_x [track_y p3_gate inn]
    rect m4 [expr {$out_x - 0.2}] [expr {$out_bus_y - 0.2}] $width [expr {$out_bus_y + 0.2}]
    via 3 $pad_x $out_bus_y

    draw_tracks

    # Internal nets of the mirrors, named for layout/centroid.py
    foreach {channel segment} {
        n1_gate drain_p n1_sd source_p n1_sd sink_source
        n1_gate drain_n n1_sd source_n n1_sd turn_source
        p1_gate turn p1_sd turn_p_source p1_sd source_source
    } {
        net_label $channel $segment
    }

    # Ties
    tie_under_rail substrate 0.4 [expr {$width - 0.4}] $rail_tie_y
    tie substrate horizontal 0.4 47.0 $n2_tie_y {0.7}
    tie substrate horizontal 0.4 47.0 $n1_tie_y {0.7}
    tie well horizontal 9.9 [expr {28.5 + $right_shift}] $tail_tie_low {10.75}
    tie well horizontal 9.9 [expr {28.5 + $right_shift}] $tail_tie_high {10.75}
    tie_under_rail well 1.7 31.3 $vdda_tie_y

    # The side wells of the tail units are too far from the top tie for
    # latch-up, so each gets its own vertical tie onto its vdda tracks.
    tie well vertical 30.3 54.0 0.9 [list [track_y p3_sd vdda.left] [track_y p2_sd vdda.left]]
    tie well vertical 31.1 54.0 [expr {37.6 + $right_shift}] \
        [list [track_y p3_sd vdda.right] [track_y p2_sd vdda.right]]

    # Wells
    rect nwell 1.0 61.9 [expr {$p1_right + 0.7}] 78.4
    rect nwell 0.05 29.6 7.3 62.5
    rect nwell [expr {31.1 + $right_shift}] 30.4 [expr {38.45 + $right_shift}] 62.5
    rect nwell 9.2 27.85 [expr {29.2 + $right_shift}] 58.1

    # Rails
    rect m2 0 0 $width $rail
    rect m2 0 [expr {$height - $rail}] $width $height

    paint_vias

    # Ports
    pad inp 1 [track_y p2_gate inp]
    pad inn 2 [track_y p3_gate inn]
    pad out 3 $out_bus_y
    pad ibias 4 [track_y n2_gate ibias]
    box values 0 [expr {$height - $rail}] $width $height
    label vdda center m2
    port make 5
    box values 0 0 $width $rail
    label vss center m2
    port make 6

    select top cell
    gds write ota.gds
} message]} {
    puts stderr "ota.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
