# griva_stage2: output stage with Miller compensation (Magic, sky130A)

proc draw_griva_stage2 {} {
    set saved_units [lindex [units] 0]
    units microns
    load griva_stage2
    edit

    set width 95.0
    set height 83.56
    set rail 2.0

    # Generator geometry below is relative to each device's origin (its centre).
    # Devices are placed by centre, since Magic's bounding box of an instance is
    # grown by 0.055 um on every side beyond the drawn layers.
    set place {{name x y} {
        select cell $name
        lassign [box values] x0 y0 x1 y1
        move to [expr {$x - ($x1 - $x0) / 2.0}] [expr {$y - ($y1 - $y0) / 2.0}]
        select clear
    }}

    # rails
    box values 0 0 $width $rail
    paint metal1
    label vss c metal1
    box values 0 [expr {$height - $rail}] $width $height
    paint metal1
    label vdd c metal1

    # XM6 common source, two halves in p-tap rings
    # Drawn as two halves of 20 fingers that share their middle ring side, since at 40 um fingers
    # one ring leaves the middle fingers beyond the 15 um latch-up reach of a tap.
    # Gate contacts on the top only, and no metal on the ring's top side or the shared side, so the
    # gate bar leaves the rings on metal1 and the sources reach the bottom side.
    # Full via rows on two adjacent ring sides overlap at the corner and break the
    # mcon rules, so the side under the rail is drawn at 98 %.
    set m6_x 17.6
    set m6_w 40
    set m6_y [expr {2.36 + $m6_w / 2.0 + 0.155}]
    set m6_pitch 0.79
    set m6_half 8.47
    set m6_centres [list [expr {$m6_x - $m6_half}] [expr {$m6_x + $m6_half}]]
    foreach name {xm6_left xm6_right} centre $m6_centres sides {{viagl 100 viagr 0} {viagl 0 viagr 100}} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $m6_w l 0.5 nf 20 \
            topc 1 botc 0 guard 1 viagt 0 viagb 98 {*}$sides
        apply $place $name $centre $m6_y
    }
    set m6_bottom [expr {$m6_y - $m6_w / 2.0 - 0.155}]
    set m6_top [expr {$m6_y + $m6_w / 2.0 - 0.155}]

    # XM7 load, n-tap ring
    set m7_x 12.765
    set m7_y 66.02
    set m7_pitch 1.29
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 xm7 w 30 l 1 nf 17 \
        topc 0 botc 1 guard 1 viagt 98 viagb 0 viagl 100 viagr 100
    apply $place xm7 $m7_x $m7_y
    set m7_bottom [expr {$m7_y - 14.82}]
    set m7_top [expr {$m7_y + 15.18}]

    # Rz, turned so that o1 and zc face left and right
    set rz_x 30.305
    set rz_y 53.74
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 xrz l 3.3 \
        guard 1 viagl 0 viagr 0 viagt 100 viagb 100
    select cell xrz
    rotate 90
    apply $place xrz $rz_x $rz_y

    # Miller units, 2 x 2
    set cap_left 36.0
    set cap_bottom 25.34
    set cap_side 26.5
    set cap_pitch_x [expr {$cap_side + 3.86}]
    set cap_pitch_y [expr {$cap_side + 2.4}]
    set unit 0
    foreach row {0 1} {
        foreach column {0 1} {
            incr unit
            box values 0 0 0 0
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcc$unit w $cap_side l $cap_side
            apply $place xcc$unit \
                [expr {$cap_left + $cap_side / 2.0 + 0.93 + $column * $cap_pitch_x}] \
                [expr {$cap_bottom + $cap_side / 2.0 + 0.2 + $row * $cap_pitch_y}]
        }
    }
    set cap_right [expr {$cap_left + $cap_side + 1.86 + $cap_pitch_x}]
    set cap_top [expr {$cap_bottom + $cap_side + 0.4 + $cap_pitch_y}]

    # XM6 sources to the ring
    foreach centre $m6_centres {
        for {set i 0} {$i <= 20} {incr i 2} {
            set x [expr {$centre + ($i - 10) * $m6_pitch}]
            box values [expr {$x - 0.115}] [expr {$rail - 0.1}] [expr {$x + 0.115}] [expr {$m6_bottom + 0.1}]
            paint metal1
        }
    }

    # XM7 sources to the ring
    for {set j 1} {$j <= 17} {incr j 2} {
        set x [expr {$m7_x + ($j - 8.5) * $m7_pitch}]
        box values [expr {$x - 0.115}] [expr {$m7_top - 0.1}] [expr {$x + 0.115}] [expr {$height - $rail + 0.1}]
        paint metal1
    }

    # out, drain plates and spine
    box values [expr {$m6_x - 16.0}] $m6_bottom [expr {$m6_x + 16.0}] $m6_top
    paint metal2
    foreach centre $m6_centres {
        for {set i 1} {$i < 20} {incr i 2} {
            set x [expr {$centre + ($i - 10) * $m6_pitch}]
            box values [expr {$x - 0.13}] $m6_bottom [expr {$x + 0.13}] $m6_top
            paint via1
        }
    }
    box values [expr {$m7_x - 11.2}] $m7_bottom [expr {$m7_x + 11.2}] $m7_top
    paint metal2
    for {set j 0} {$j <= 17} {incr j 2} {
        set x [expr {$m7_x + ($j - 8.5) * $m7_pitch}]
        box values [expr {$x - 0.13}] $m7_bottom [expr {$x + 0.13}] $m7_top
        paint via1
    }
    box values 16.0 $m6_top [expr {$m7_x + 11.2}] $m7_bottom
    paint metal2

    # out bus to the right edge
    set out_low 3.0
    set out_high 5.5
    box values [expr {$m6_x + 16.0}] $out_low $width $out_high
    paint metal2
    box values [expr {$width - 0.5}] $out_low $width $out_high
    label out e metal2

    # o1, gate bar, line and port
    set o1_low 48.5
    set o1_high 49.0
    set bar_low [expr {$m6_y + $m6_w / 2.0 + 0.005}]
    set bar_high [expr {$m6_y + $m6_w / 2.0 + 0.235}]
    box values [expr {$m6_x - 16.205}] $bar_low [expr {$m6_x + 16.205}] $bar_high
    paint metal1
    foreach x [list [expr {$m6_x - 15.975}] $m6_x [expr {$m6_x + 15.975}]] {
        box values [expr {$x - 0.23}] $bar_low [expr {$x + 0.23}] $o1_high
        paint metal1
    }
    box values 0.3 $o1_low [expr {$rz_x - 1.9}] $o1_high
    paint metal1
    box values [expr {$rz_x - 3.4}] $o1_low [expr {$rz_x - 1.9}] [expr {$rz_y - 2.0}]
    paint metal1
    box values 0.3 $o1_low 0.8 $o1_high
    paint via1
    box values 0 $o1_low 0.8 $o1_high
    paint metal2
    label o1 w metal2

    # o1 clamp XSo1, right under the o1 line
    # Its drain stripe reaches up into the line, so o1 takes no extra wire. The tap is beside
    # the source and runs down on li to the XM6 ring; pd comes in on metal3 under o1.
    set clamp_x 3.2
    set clamp_y [expr {$o1_low - 0.3}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 xso1 w 0.42 l 0.15 nf 1 guard 0 \
        topc 0 botc 1 viasrc 0
    apply $place xso1 $clamp_x $clamp_y
    set tap_x [expr {$clamp_x + 0.7}]
    box values $tap_x [expr {$clamp_y - 1.3}] [expr {$tap_x + 0.17}] [expr {$clamp_y + 0.25}]
    paint psd
    box values $tap_x [expr {$m6_top + 0.7}] [expr {$tap_x + 0.3}] [expr {$clamp_y + 0.25}]
    paint li
    box values $tap_x [expr {$clamp_y - 1.0}] [expr {$tap_x + 0.17}] [expr {$clamp_y - 0.05}]
    paint psc
    box values [expr {$clamp_x + 0.135}] $clamp_y $tap_x [expr {$clamp_y + 0.25}]
    paint li

    # pd, gate pad down to a via stack, then metal3 to the left edge
    set pd_y [expr {$clamp_y - 0.75}]
    box values [expr {$clamp_x - 0.16}] [expr {$pd_y - 0.16}] [expr {$clamp_x + 0.16}] [expr {$clamp_y - 0.215}]
    paint metal1
    box values [expr {$clamp_x - 0.13}] [expr {$pd_y - 0.13}] [expr {$clamp_x + 0.13}] [expr {$pd_y + 0.13}]
    paint via1
    box values [expr {$clamp_x - 1.1}] [expr {$pd_y - 0.16}] [expr {$clamp_x + 0.16}] [expr {$pd_y + 0.16}]
    paint metal2
    box values [expr {$clamp_x - 1.1}] [expr {$pd_y - 0.2}] [expr {$clamp_x - 0.7}] [expr {$pd_y + 0.2}]
    paint via2
    box values 0 [expr {$pd_y - 0.2}] [expr {$clamp_x - 0.7}] [expr {$pd_y + 0.2}]
    paint metal3
    box values 0 [expr {$pd_y - 0.2}] 0.5 [expr {$pd_y + 0.2}]
    label pd w metal3

    # vbp, gate bar, line and port
    set vbp_low 49.4
    set vbp_high 49.9
    set bar_low [expr {$m7_y - 15.255}]
    set bar_high [expr {$m7_y - 15.025}]
    box values [expr {$m7_x - 10.8}] $bar_low [expr {$m7_x + 10.8}] $bar_high
    paint metal1
    foreach k {0 8 16} {
        set x [expr {$m7_x + ($k - 8) * $m7_pitch}]
        box values [expr {$x - 0.48}] $vbp_low [expr {$x + 0.48}] $bar_high
        paint metal1
    }
    box values 0.3 $vbp_low [expr {$m7_x + 10.8}] $vbp_high
    paint metal1
    box values 0.3 $vbp_low 0.8 $vbp_high
    paint via1
    box values 0 $vbp_low 0.8 $vbp_high
    paint metal2
    label vbp w metal2

    # Rz ring to the XM6 ring
    box values [expr {$m6_x + 16.825}] [expr {$m6_y + $m6_w / 2.0}] [expr {$rz_x + 4.41}] [expr {$rz_y - 3.15}]
    paint metal1

    # zc, stack from Rz up to metal4
    set stack_x [expr {$rz_x + 2.65}]
    box values [expr {$stack_x - 0.6}] [expr {$rz_y - 0.6}] [expr {$stack_x + 0.6}] [expr {$rz_y + 0.6}]
    paint via1
    paint via2
    paint via3

    # top plates, bar in the row gap
    # Each unit brings its bottom plate up to a metal4 strip on its right side,
    # so the top plates join in the row gap, clear of those strips.
    set gap_y [expr {$cap_bottom + $cap_side + 0.4 + ($cap_pitch_y - $cap_side - 0.4) / 2.0}]
    box values [expr {$stack_x - 0.6}] [expr {$gap_y - 0.74}] [expr {$cap_right - 1.855}] [expr {$gap_y + 0.74}]
    paint metal4
    label zc c metal4
    foreach column {0 1} {
        set x [expr {$cap_left + $cap_side / 2.0 + 0.93 + $column * $cap_pitch_x}]
        box values [expr {$x - $cap_side / 2.0 - 0.535}] [expr {$gap_y - 1.395}] [expr {$x + $cap_side / 2.0 - 0.925}] [expr {$gap_y + 1.395}]
        paint metal4
    }

    # bottom plates joined on metal3
    set column_gap [expr {$cap_left + $cap_side + 1.86}]
    box values $column_gap $cap_bottom [expr {$column_gap + 2.0}] $cap_top
    paint metal3
    box values $cap_left [expr {$gap_y - 1.0}] $cap_right [expr {$gap_y + 1.0}]
    paint metal3

    # bottom plates to out
    box values $column_gap $out_low [expr {$column_gap + 2.0}] $cap_bottom
    paint metal3
    box values $column_gap $out_low [expr {$column_gap + 2.0}] $out_high
    paint via2

    select clear
    box values 0 0 0 0
    units $saved_units
    return [dict create \
        bbox [list 0 0 $width $height] \
        o1 [list 0 [expr {($o1_low + $o1_high) / 2.0}] met2 left] \
        vbp [list 0 [expr {($vbp_low + $vbp_high) / 2.0}] met2 left] \
        pd [list 0 $pd_y met3 left] \
        out [list $width [expr {($out_low + $out_high) / 2.0}] met2 right]]
}
