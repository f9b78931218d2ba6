# griva_stage1: PMOS input pair, NMOS mirror load and tail source

proc draw_griva_stage1 {} {
    set saved_units [units]
    units microns
    load griva_stage1
    box values 0um 0um 0um 0um

    # drawing helpers
    # Kept as lambdas so that this file defines no proc besides its entry point.
    set rect {{layer x0 y0 x1 y1} {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        paint $layer
    }}
    set via {{x y} {
        box values [expr {$x - 0.13}]um [expr {$y - 0.4}]um [expr {$x + 0.13}]um [expr {$y + 0.4}]um
        paint via1
    }}
    set place {{name device cx cy args} {
        box values 0um 0um 0um 0um
        magic::gencell sky130::$device $name {*}$args
        select cell $name
        lassign [box values] x0 y0 x1 y1
        move to [expr {$cx - ($x1 - $x0) / 2.0}]um [expr {$cy - ($y1 - $y0) / 2.0}]um
        select clear
    }}
    # Contacts stop 0.5 um short of the corners, so that the cut arrays of
    # two sides never meet.
    set ring {{type x0 y0 x1 y1} {
        if {$type eq "n"} {
            box values [expr {$x0 - 0.385}]um [expr {$y0 - 0.385}]um [expr {$x1 + 0.385}]um [expr {$y1 + 0.385}]um
            paint nwell
        }
        foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
            set ix [expr {$b0 == $b1 ? 0.5 : 0}]
            set iy [expr {$b0 == $b1 ? 0 : 0.5}]
            foreach {layer grow shrink} [list ${type}sd 0.205 0  ${type}sc 0.085 1  li 0.085 0  mcon 0.085 1  m1 0.25 0] {
                box values [expr {$a0 - $grow + $shrink * $ix}]um [expr {$b0 - $grow + $shrink * $iy}]um \
                    [expr {$a1 + $grow - $shrink * $ix}]um [expr {$b1 + $grow - $shrink * $iy}]um
                paint $layer
            }
        }
    }}

    # generator geometry, l = 1
    set pitch 1.29
    set pair_edge 5.305
    set pair_pad {5.205 5.435}
    set mirror_pad {15.16 15.39}
    set tail_pad {15.205 15.435}
    set dummy_edge 1.405

    # floorplan
    # Neighbouring devices keep 0.7 um of diffusion between them: any closer,
    # the implant layers of two generator cells fall below their spacing rule.
    set rail 2.0
    set mirror_ring {1.0 2.25 69.16 35.8}
    set mirror_y 18.95
    set pair_x 1.0
    set pair_y 41.4
    set pair_ring [list $pair_x $pair_y [expr {$pair_x + 33.36}] [expr {$pair_y + 27.0}]]
    set tail_ring {36.6 38.4 50.5 71.4}
    set tail_x [expr {([lindex $tail_ring 0] + [lindex $tail_ring 2]) / 2.0}]
    set tail_y [expr {([lindex $tail_ring 1] + [lindex $tail_ring 3]) / 2.0}]
    set width [expr {[lindex $mirror_ring 2] + 1.0}]
    set height [expr {[lindex $tail_ring 3] - 0.25 + $rail}]

    # rails
    apply $rect m1 0 0 $width $rail
    apply $rect m1 0 [expr {$height - $rail}] $width $height
    box values 0um 0um 1um ${rail}um
    label vss c m1
    box values 0um [expr {$height - $rail}]um 1um ${height}um
    label vdd c m1

    # input pair, cross-quad
    # Each unit is {name side row column}; a side names the unit's gate and drain.
    set pair_units {
        a1 inn 1 0
        b1 inp 1 1
        b2 inp 2 0
        a2 inn 2 1
    }
    set side_gate  {inn inn  inp inp}
    set side_drain {inn mir  inp o1}
    set row_y [list 0 [expr {$pair_y + 20.2}] [expr {$pair_y + 6.8}]]
    set column_x [list [expr {$pair_x + 10.875}] [expr {$pair_x + 22.485}]]
    set dummy_x [list [expr {$pair_x + 3.435}] [expr {$pair_x + 29.925}]]
    set channel_y [expr {$pair_y + 13.5}]
    set gate_line [dict create \
        inn [list [expr {$channel_y + 0.35}] [expr {$channel_y + 0.85}]] \
        inp [list [expr {$channel_y - 0.85}] [expr {$channel_y - 0.35}]]]
    # Row 1 stacks tail, o1, mir from the top and row 2 mirrors it, so the
    # mir and o1 risers at the row ends link neighbouring tracks only.
    set row_tracks [dict create \
        1 [dict create tail 3.2 o1 0 mir -3.2] \
        2 [dict create mir 3.2 o1 0 tail -3.2]]
    set mir_riser [expr {$pair_x + 1.05}]
    set o1_riser [expr {$pair_x + 32.31}]
    apply $ring n {*}$pair_ring

    foreach {unit side row column} $pair_units {
        set x [lindex $column_x $column]
        set y [lindex $row_y $row]
        apply $place pair_$unit sky130_fd_pr__pfet_01v8_lvt $x $y w 10 l 1 nf 8 guard 0
        set drain [dict get $side_drain $side]
        set tracks [dict get $row_tracks $row]
        for {set k 0} {$k <= 8} {incr k} {
            set net [expr {$k % 2 ? "tail" : $drain}]
            apply $via [expr {$x + ($k - 4) * $pitch}] [expr {$y + [dict get $tracks $net]}]
        }

        # gate strap and tab into the channel
        lassign [dict get $gate_line [dict get $side_gate $side]] line0 line1
        lassign $pair_pad pad0 pad1
        if {$row == 1} {
            set strap [list [expr {$y - $pad1}] [expr {$y - $pad0}]]
            set tab_x [expr {$x - 2.5}]
            set tab [list [expr {$line0 - 0.1}] [lindex $strap 1]]
        } else {
            set strap [list [expr {$y + $pad0}] [expr {$y + $pad1}]]
            set tab_x [expr {$x + 2.5}]
            set tab [list [lindex $strap 0] [expr {$line1 + 0.1}]]
        }
        apply $rect m1 [expr {$x - 4.995}] [lindex $strap 0] [expr {$x + 4.995}] [lindex $strap 1]
        apply $rect m1 [expr {$tab_x - 0.25}] [lindex $tab 0] [expr {$tab_x + 0.25}] [lindex $tab 1]
        apply $rect via1 [expr {$tab_x - 0.13}] $line0 [expr {$tab_x + 0.13}] $line1
    }

    # pair dummies, tied to vdd
    foreach row {1 2} {
        set y [lindex $row_y $row]
        foreach x $dummy_x end {left right} {
            apply $place pair_dummy_${end}_$row sky130_fd_pr__pfet_01v8_lvt $x $y w 10 l 1 nf 2 guard 0
            if {$row == 1} {
                set cover [list [expr {$y - [lindex $pair_pad 1]}] [lindex $pair_ring 3]]
            } else {
                set cover [list [lindex $pair_ring 1] [expr {$y + [lindex $pair_pad 1]}]]
            }
            apply $rect m1 [expr {$x - $dummy_edge}] [lindex $cover 0] [expr {$x + $dummy_edge}] [lindex $cover 1]
        }
    }

    # pair tracks and risers
    set units_left [expr {[lindex $column_x 0] - $pair_edge}]
    set units_right [expr {[lindex $column_x 1] + $pair_edge}]
    foreach row {1 2} {
        set y [lindex $row_y $row]
        set tracks [dict get $row_tracks $row]
        set ty [expr {$y + [dict get $tracks tail]}]
        apply $rect m2 $units_left [expr {$ty - 0.4}] [expr {$tail_x + $pair_edge}] [expr {$ty + 0.4}]
        set ty [expr {$y + [dict get $tracks o1]}]
        apply $rect m2 $units_left [expr {$ty - 0.4}] [expr {$o1_riser + 0.25}] [expr {$ty + 0.4}]
        apply $via $o1_riser $ty
        set ty [expr {$y + [dict get $tracks mir]}]
        apply $rect m2 [expr {$mir_riser - 0.25}] [expr {$ty - 0.4}] $units_right [expr {$ty + 0.4}]
        apply $via $mir_riser $ty
    }
    set tail_track [expr {[lindex $row_y 1] + 3.2}]
    box values ${units_left}um [expr {$tail_track - 0.4}]um [expr {$units_left + 1}]um [expr {$tail_track + 0.4}]um
    label tail c m2
    set exit_y [expr {[lindex $row_y 2] - 4.25}]
    apply $rect m1 [expr {$mir_riser - 0.25}] [expr {$exit_y - 0.35}] [expr {$mir_riser + 0.25}] [expr {[lindex $row_y 1] - 2.7}]
    apply $rect m1 [expr {$o1_riser - 0.25}] [expr {$exit_y - 0.35}] [expr {$o1_riser + 0.25}] [expr {[lindex $row_y 1] + 0.5}]
    foreach x [list $mir_riser $o1_riser] {
        apply $rect via1 [expr {$x - 0.13}] [expr {$exit_y - 0.25}] [expr {$x + 0.13}] [expr {$exit_y + 0.25}]
    }

    # gate lines to the left edge
    set line_end [expr {[lindex $column_x 1] + 3.0}]
    foreach side {inn inp} {
        lassign [dict get $gate_line $side] line0 line1
        apply $rect m2 0 $line0 $line_end $line1
        box values 0um ${line0}um 0.5um ${line1}um
        label $side c m2
    }

    # pair n-well tie to vdd
    apply $rect m1 [lindex $pair_ring 0] [lindex $pair_ring 3] [lindex $pair_ring 2] [expr {$height - $rail}]

    # tail source
    apply $ring n {*}$tail_ring
    apply $place tail sky130_fd_pr__pfet_01v8 $tail_x $tail_y w 30 l 1 nf 9 guard 0
    set drain_tracks [list $tail_track [expr {[lindex $row_y 2] - 3.2}]]
    for {set k 0} {$k <= 9} {incr k} {
        set stripe [expr {$tail_x + ($k - 4.5) * $pitch}]
        if {$k % 2} {
            apply $via $stripe $tail_y
        } else {
            foreach ty $drain_tracks {
                apply $via $stripe $ty
            }
        }
    }
    apply $rect m2 [lindex $tail_ring 0] [expr {$tail_y - 0.4}] [lindex $tail_ring 2] [expr {$tail_y + 0.4}]
    apply $via [lindex $tail_ring 0] $tail_y
    apply $via [lindex $tail_ring 2] $tail_y

    # vbp through the block
    set vbp_line [list [expr {$tail_y + 15.3}] [expr {$tail_y + 15.8}]]
    apply $rect m1 [expr {$tail_x - 5.64}] [expr {$tail_y + [lindex $tail_pad 0]}] [expr {$tail_x + 5.64}] [expr {$tail_y + 15.9}]
    apply $rect m2 0 [lindex $vbp_line 0] $width [lindex $vbp_line 1]
    apply $rect via1 [expr {$tail_x - 2.0}] [lindex $vbp_line 0] [expr {$tail_x + 2.0}] [lindex $vbp_line 1]
    box values 0um [lindex $vbp_line 0]um 0.5um [lindex $vbp_line 1]um
    label vbp c m2
    box values [expr {$width - 0.5}]um [lindex $vbp_line 0]um ${width}um [lindex $vbp_line 1]um
    label vbp c m2

    # mirror load, interdigitated
    # A is the diode XM3 (drain mir), B is XM4 (drain o1); ABBA keeps both centroids on the row centre.
    # Each | is a p-tap column, since with 30 um fingers the ring alone leaves the middle of the row
    # beyond the 15 um latch-up reach of a tap. The columns carry no metal, so the gate straps cross them.
    set mirror_pattern {A B B A | A B B A  A B B A | A B B A}
    set mirror_first [expr {[lindex $mirror_ring 0] + 2.435}]
    set mirror_pitch 3.57
    set o1_y [expr {$mirror_y + 2.0}]
    set vss_y [expr {$mirror_y - 3.0}]
    set strap [list [expr {$mirror_y + [lindex $mirror_pad 0]}] [expr {$mirror_y + 15.79}]]
    apply $ring p {*}$mirror_ring
    apply $rect m1 [lindex $mirror_ring 0] $rail [lindex $mirror_ring 2] [lindex $mirror_ring 1]

    set x $mirror_first
    set index 0
    foreach device $mirror_pattern {
        if {$device eq "|"} {
            set x [expr {$x + 2.435}]
            foreach {layer grow shrink} {psd 0.205 0  psc 0.085 0.5  li 0.085 0} {
                apply $rect $layer [expr {$x - $grow}] [expr {[lindex $mirror_ring 1] - $grow + $shrink}] \
                    [expr {$x + $grow}] [expr {[lindex $mirror_ring 3] + $grow - $shrink}]
            }
            set x [expr {$x + 2.435 - $mirror_pitch}]
            continue
        }
        incr index
        set x [expr {$x + $mirror_pitch}]
        apply $place mirror_$index sky130_fd_pr__nfet_01v8 $x $mirror_y w 30 l 1 nf 2 guard 0
        apply $via $x $vss_y
        foreach stripe [list [expr {$x - $pitch}] [expr {$x + $pitch}]] {
            if {$device eq "A"} {
                apply $rect m1 [expr {$stripe - 0.115}] [expr {$mirror_y + 14.9}] [expr {$stripe + 0.115}] [lindex $strap 0]
            } else {
                apply $via $stripe $o1_y
            }
        }
    }
    set mirror_left [expr {$mirror_first + $mirror_pitch - $dummy_edge}]
    set mirror_right [expr {$x + $dummy_edge}]
    apply $rect m1 $mirror_left [lindex $strap 0] $mirror_right [lindex $strap 1]
    apply $rect m1 $mirror_left [expr {$mirror_y - [lindex $mirror_pad 1]}] $mirror_right [expr {$mirror_y - [lindex $mirror_pad 0]}]

    # mirror dummies, tied to vss
    foreach x [list $mirror_first [expr {$x + $mirror_pitch}]] end {left right} {
        apply $place mirror_dummy_$end sky130_fd_pr__nfet_01v8 $x $mirror_y w 30 l 1 nf 2 guard 0
        apply $rect m1 [expr {$x - $dummy_edge}] [lindex $mirror_ring 1] [expr {$x + $dummy_edge}] [expr {$mirror_y + [lindex $mirror_pad 1]}]
    }

    # mirror tracks
    apply $rect m2 [lindex $mirror_ring 0] [expr {$vss_y - 0.4}] [lindex $mirror_ring 2] [expr {$vss_y + 0.4}]
    apply $via [lindex $mirror_ring 0] $vss_y
    apply $via [lindex $mirror_ring 2] $vss_y
    apply $rect m2 [expr {$mirror_left - 0.5}] [expr {$o1_y - 0.4}] $width [expr {$o1_y + 0.4}]
    box values [expr {$width - 0.5}]um [expr {$o1_y - 0.4}]um ${width}um [expr {$o1_y + 0.4}]um
    label o1 c m2

    # mir and o1 down from the pair
    set jog {36.8 37.4}
    set mir_drop [expr {$mirror_first + $mirror_pitch}]
    set exit_top [expr {$exit_y + 0.25}]
    apply $rect m2 [expr {$mir_riser - 0.25}] [lindex $jog 0] [expr {$mir_riser + 0.25}] $exit_top
    apply $rect m2 [expr {$mir_riser - 0.25}] [lindex $jog 0] [expr {$mir_drop + 0.25}] [lindex $jog 1]
    apply $rect m2 [expr {$mir_drop - 0.25}] [expr {[lindex $strap 0] + 0.05}] [expr {$mir_drop + 0.25}] [lindex $jog 1]
    apply $rect via1 [expr {$mir_drop - 0.13}] [expr {[lindex $strap 0] + 0.09}] [expr {$mir_drop + 0.13}] [expr {[lindex $strap 1] - 0.09}]
    box values [expr {$mir_drop - 0.25}]um [lindex $jog 0]um [expr {$mir_drop + 0.25}]um [lindex $jog 1]um
    label mir c m2
    apply $rect m2 [expr {$o1_riser - 0.25}] [expr {$o1_y - 0.4}] [expr {$o1_riser + 0.25}] $exit_top

    select clear
    units {*}$saved_units
    set vbp_y [expr {([lindex $vbp_line 0] + [lindex $vbp_line 1]) / 2.0}]
    set inn_y [expr {$channel_y + 0.6}]
    set inp_y [expr {$channel_y - 0.6}]
    return [dict create \
        bbox [list 0 0 $width $height] \
        inn [list 0 $inn_y met2 left] \
        inp [list 0 $inp_y met2 left] \
        vbp [list 0 $vbp_y met2 left] \
        vbp_right [list $width $vbp_y met2 right] \
        o1 [list $width $o1_y met2 right]]
}
