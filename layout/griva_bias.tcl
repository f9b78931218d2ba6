# griva_bias: wide-swing cascoded bias, NMOS row under one PMOS well, power-down switches beside it

proc draw_griva_bias {} {
    set saved_units [lindex [units] 0]
    units microns
    load griva_bias

    # drawing helpers
    set rect {{layer x0 y0 x1 y1} {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        paint $layer
    }}
    # The pad keeps via1 enclosed where it lands on a 0.23 um source strip.
    set via1 {{x y} {
        box values [expr {$x - 0.16}]um [expr {$y - 0.16}]um \
            [expr {$x + 0.16}]um [expr {$y + 0.16}]um
        paint m1
        paint m2
        box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um \
            [expr {$x + 0.13}]um [expr {$y + 0.13}]um
        paint via1
    }}
    # Generator cells are drawn about their own centre; this moves the
    # bounding box so its centre sits at x and its bottom at y.
    set place {{name device x y args} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
        select cell $name
        lassign [box values] x0 y0 x1 y1
        move to [expr {$x - ($x1 - $x0) / 2.0}]um ${y}um
        select clear
    }}
    # m1 riser from a device up or down to a track, with its via
    set riser {{x0 x1 y_device y_track} {
        upvar rect rect via1 via1
        if {$y_track > $y_device} {
            apply $rect m1 $x0 $y_device $x1 [expr {$y_track + 0.16}]
        } else {
            apply $rect m1 $x0 [expr {$y_track - 0.16}] $x1 $y_device
        }
        apply $via1 [expr {($x0 + $x1) / 2.0}] $y_track
    }}

    # outline
    set width 38.8
    set height 45.6
    set nmos_y 2.37
    set pmos_y 12.6

    # channel tracks, met2
    array set track {
        iref 9.1  pfeed_gate 9.7  vbnc 10.3  vbn 10.9  vbpc 11.5  vbp 12.1
    }

    # rails
    apply $rect m1 0 0 $width 2.0
    apply $rect m1 0 43.6 $width $height

    # Guard rings: tap and li run round the corners, contacts stop short of
    # them so each licon keeps its 0.12 um tap overlap along the side.
    set ring {{diff contact x0 y0 x1 y1 rail_side} {
        upvar rect rect
        set sides [list \
            [list $x0 $y0 $x1 [expr {$y0 + 0.17}] h] \
            [list $x0 [expr {$y1 - 0.17}] $x1 $y1 h] \
            [list $x0 $y0 [expr {$x0 + 0.17}] $y1 v] \
            [list [expr {$x1 - 0.17}] $y0 $x1 $y1 v]]
        foreach side $sides {
            lassign $side left bottom right top direction
            apply $rect $diff $left $bottom $right $top
            apply $rect li $left $bottom $right $top
            if {$direction eq "h"} {
                apply $rect $contact [expr {$left + 0.3}] $bottom [expr {$right - 0.3}] $top
            } else {
                apply $rect $contact $left [expr {$bottom + 0.3}] $right [expr {$top - 0.3}]
            }
        }
        set side [lindex $sides [expr {$rail_side eq "bottom" ? 0 : 1}]]
        lassign $side left bottom right top
        apply $rect mcon [expr {$left + 0.3}] $bottom [expr {$right - 0.3}] $top
    }}

    # p-tap guard ring to vss
    apply $ring psd psc 0.4 0.915 38.385 8.535 bottom

    # n-well and n-tap guard ring to vdd
    apply $rect nwell 0.28 9.8 19.8 45.0
    apply $ring nsd nsc 0.465 10.115 19.585 44.585 top

    # reference mirror row, dummy B A B C A B dummy
    # A = XMref, B = XMpfeed, C = XMpcfeed; every unit is 5/2 with its
    # source on the left, so the three mirrors see the same orientation.
    set unit_x {15.4 18.4 21.4 24.4 27.4 30.4 33.4 36.4}
    set unit_role {dummy pfeed ref pfeed pcfeed ref pfeed dummy}
    foreach x $unit_x role $unit_role k {0 1 2 3 4 5 6 7} {
        apply $place mref_$k nfet_01v8 $x $nmos_y \
            w 5 l 2 nf 1 guard 0 topc 1 botc 0
        apply $rect m1 [expr {$x - 1.26}] 1.9 [expr {$x - 1.03}] 2.6
        switch $role {
            dummy {
                apply $rect m1 [expr {$x - 1.26}] 7.2 [expr {$x + 1.26}] 7.89
                apply $rect m1 [expr {$x + 1.03}] 1.9 [expr {$x + 1.26}] 2.6
            }
            ref {
                apply $riser [expr {$x - 0.16}] [expr {$x + 0.16}] 7.7 $track(iref)
                apply $riser [expr {$x + 1.15}] [expr {$x + 1.45}] 7.0 $track(iref)
            }
            pfeed {
                apply $riser [expr {$x - 0.16}] [expr {$x + 0.16}] 7.7 $track(pfeed_gate)
                apply $riser [expr {$x + 1.15}] [expr {$x + 1.45}] 7.0 $track(vbp)
            }
            pcfeed {
                apply $riser [expr {$x - 0.16}] [expr {$x + 0.16}] 7.7 $track(iref)
                apply $riser [expr {$x + 1.15}] [expr {$x + 1.45}] 7.0 $track(vbpc)
            }
        }
    }

    # pfeed gate strap to iref
    # XMpfeed's gates have a track of their own; this strap alone ties them to iref.
    set strap_x 15.33
    apply $via1 $strap_x $track(pfeed_gate)
    apply $riser [expr {$strap_x - 0.16}] [expr {$strap_x + 0.16}] $track(pfeed_gate) $track(iref)

    # NMOS cascode branch, vbn | MN2 | n2 | MN1 | vss | MN1 | n2 | MN2 | vbn
    set cascode_x 8.9
    apply $place mn12 nfet_01v8 $cascode_x $nmos_y \
        w 5 l 2 nf 4 guard 0 topc 1 botc 0
    apply $rect m1 [expr {$cascode_x - 0.115}] 1.9 [expr {$cascode_x + 0.115}] 2.6
    apply $via1 [expr {$cascode_x - 2.29}] 5.0
    apply $via1 [expr {$cascode_x + 2.29}] 5.0
    apply $rect m2 [expr {$cascode_x - 2.45}] 4.84 [expr {$cascode_x + 2.45}] 5.16
    apply $riser [expr {$cascode_x - 5.0}] [expr {$cascode_x - 4.6}] 7.0 $track(vbn)
    apply $riser [expr {$cascode_x + 4.6}] [expr {$cascode_x + 5.0}] 7.0 $track(vbn)
    foreach {dx net} {-3.435 vbnc 3.435 vbnc -1.145 vbn 1.145 vbn} {
        set x [expr {$cascode_x + $dx}]
        apply $riser [expr {$x - 0.16}] [expr {$x + 0.16}] 7.7 $track($net)
    }

    # MN5, diode on the left
    apply $place mn5 nfet_01v8 2.4 $nmos_y w 1 l 2 nf 1 guard 0 topc 1 botc 0
    apply $rect m1 3.43 1.9 3.66 2.6
    apply $rect m1 1.14 3.2 2.6 3.89

    # vbnc riser shared by MN5 and MP5c
    apply $rect m1 0.9 3.2 1.3 13.6
    apply $via1 1.1 $track(vbnc)

    # MP5c and MP5, vbnc | MP5c | n5 | MP5 | vdd
    set p5_x 2.6
    apply $place mp5 pfet_01v8 $p5_x $pmos_y w 10 l 1 nf 2 guard 0 topc 0 botc 1
    apply $riser [expr {$p5_x - 0.805}] [expr {$p5_x - 0.485}] 12.8 $track(vbpc)
    apply $riser [expr {$p5_x + 0.485}] [expr {$p5_x + 0.805}] 12.8 $track(vbp)
    apply $rect m1 [expr {$p5_x + 1.175}] 23.0 [expr {$p5_x + 1.405}] 43.7

    # MP2 and MP1, vbp | MP2 | p1 | MP1 | vdd, one 30 um finger each
    set p1_x 7.0
    apply $place mp12 pfet_01v8 $p1_x $pmos_y w 30 l 1 nf 2 guard 0 topc 0 botc 1
    apply $riser [expr {$p1_x - 1.7}] [expr {$p1_x - 1.3}] 13.6 $track(vbp)
    apply $riser [expr {$p1_x - 0.805}] [expr {$p1_x - 0.485}] 12.8 $track(vbpc)
    apply $riser [expr {$p1_x + 0.485}] [expr {$p1_x + 0.805}] 12.8 $track(vbp)
    apply $rect m1 [expr {$p1_x + 1.175}] 43.0 [expr {$p1_x + 1.405}] 43.7

    # MP4 and MP3, vbn | MP4 | n3 | MP3 | vdd | MP3 | n3 | MP4 | vbn
    set p3_x 13.1
    apply $place mp34 pfet_01v8 $p3_x $pmos_y w 10 l 1 nf 4 guard 0 topc 0 botc 1
    # The left drain lands on the MN1 gate riser, whose via it shares.
    apply $rect m1 [expr {$p3_x - 2.99}] [expr {$track(vbn) - 0.16}] [expr {$p3_x - 2.59}] 13.6
    apply $riser [expr {$p3_x + 2.59}] [expr {$p3_x + 2.99}] 13.6 $track(vbn)
    foreach {dx net} {-1.935 vbpc 1.935 vbpc -0.645 vbp 0.645 vbp} {
        set x [expr {$p3_x + $dx}]
        apply $riser [expr {$x - 0.16}] [expr {$x + 0.16}] 12.8 $track($net)
    }
    apply $via1 [expr {$p3_x - 1.29}] 18.0
    apply $via1 [expr {$p3_x + 1.29}] 18.0
    apply $rect m2 [expr {$p3_x - 1.45}] 17.84 [expr {$p3_x + 1.45}] 18.16
    apply $rect m1 [expr {$p3_x - 0.115}] 23.0 [expr {$p3_x + 0.115}] 43.7

    # MP6, diode on the left
    set p6_x 17.6
    apply $place mp6 pfet_01v8 $p6_x $pmos_y w 1 l 2 nf 1 guard 0 topc 0 botc 1
    apply $rect m1 [expr {$p6_x - 1.26}] 12.665 [expr {$p6_x - 0.6}] 13.4
    apply $riser [expr {$p6_x - 0.16}] [expr {$p6_x + 0.16}] 12.8 $track(vbpc)
    apply $rect m1 [expr {$p6_x + 1.03}] 14.0 [expr {$p6_x + 1.26}] 43.7

    # power-down switches, in the free corner right of the PMOS well
    # Each switch sits over the track it pulls, and its drain drops straight onto it; vbnc and
    # vbn are run on to theirs. Sources reach the tap strips on li, drains cross them on metal1.
    set switch_diff 13.53
    set strip_low 13.0
    set strip_high 13.17
    set gate_line 16.6
    set pdb_y 12.6
    set strip {{diff contact x0 x1} {
        upvar rect rect strip_low strip_low strip_high strip_high
        apply $rect $diff $x0 $strip_low $x1 $strip_high
        apply $rect li $x0 $strip_low $x1 $strip_high
        apply $rect $contact [expr {$x0 + 0.3}] $strip_low [expr {$x1 - 0.3}] $strip_high
    }}

    # NMOS vbnc | vbn | iref | pdb, then PMOS pdb | vbpc | vbp in a well of their own
    set switches {
        svbnc nfet_01v8 20.75 1 vbnc
        svbn nfet_01v8 22.15 1 vbn
        siref nfet_01v8 23.55 1 iref
        mpdn nfet_01v8 24.95 1 pdb
        mpdp pfet_01v8 26.6 2 pdb
        svbpc pfet_01v8 28.92 1 vbpc
        svbp pfet_01v8 30.6 2 vbp
    }
    foreach {name device x w drain} $switches {
        # The generators put the diffusion 0.13 um (NMOS) or 0.31 um (PMOS, its well) above the
        # cell's bottom, so every switch's diffusion starts at switch_diff.
        set lift [expr {$device eq "nfet_01v8" ? 0.13 : 0.31}]
        apply $place $name $device $x [expr {$switch_diff - $lift}] \
            w $w l 0.15 nf 1 guard 0 topc 1 botc 0 viasrc 0
        apply $rect li [expr {$x + 0.135}] $strip_low [expr {$x + 0.305}] [expr {$switch_diff + 0.2}]
        apply $rect m1 [expr {$x - 0.145}] [expr {$switch_diff + $w + 0.3}] [expr {$x + 0.145}] $gate_line
        apply $via1 $x $gate_line
        set drain_x [expr {$x - 0.22}]
        switch $drain {
            pdb {
                apply $rect m1 [expr {$drain_x - 0.16}] [expr {$pdb_y - 0.15}] \
                    [expr {$drain_x + 0.16}] [expr {$switch_diff + 0.5}]
            }
            vbpc {
                # lands on XMpcfeed's drain riser, whose via it shares
                apply $rect m1 [expr {$drain_x - 0.15}] $track(vbpc) \
                    [expr {$drain_x + 0.15}] [expr {$switch_diff + 0.5}]
            }
            default {
                apply $riser [expr {$drain_x - 0.16}] [expr {$drain_x + 0.16}] \
                    [expr {$switch_diff + 0.5}] $track($drain)
            }
        }
    }

    # switch taps, vss on li down to the mirror ring, vdd up a column to the rail
    apply $strip psd psc 20.3 25.3
    apply $rect li 20.3 8.4 20.6 $strip_high
    apply $rect nwell 25.9 12.82 32.2 16.1
    apply $strip nsd nsc 26.1 32.0
    apply $rect mcon 31.55 $strip_low 31.95 $strip_high
    apply $rect m1 31.5 12.9 32.0 43.6

    # pdb, inverter drains joined under the strips, then up to the PMOS gates
    apply $rect m1 24.57 [expr {$pdb_y - 0.15}] 27.86 [expr {$pdb_y + 0.15}]
    apply $via1 27.7 $pdb_y
    apply $rect m2 27.54 $pdb_y 27.86 $gate_line
    apply $rect m2 27.54 [expr {$gate_line - 0.16}] 30.76 [expr {$gate_line + 0.16}]

    # pd, gate line and port up to the top edge on metal3
    set pd_x 22.85
    apply $rect m2 20.59 [expr {$gate_line - 0.16}] 26.76 [expr {$gate_line + 0.16}]
    apply $rect via2 [expr {$pd_x - 0.2}] [expr {$gate_line - 0.2}] [expr {$pd_x + 0.2}] [expr {$gate_line + 0.2}]
    apply $rect m3 [expr {$pd_x - 0.2}] $gate_line [expr {$pd_x + 0.2}] $height

    # channel tracks
    apply $rect m2 0 [expr {$track(iref) - 0.16}] 31.85 [expr {$track(iref) + 0.16}]
    apply $rect m2 15.2 [expr {$track(pfeed_gate) - 0.16}] 33.56 [expr {$track(pfeed_gate) + 0.16}]
    apply $rect m2 0.9 [expr {$track(vbnc) - 0.16}] 20.69 [expr {$track(vbnc) + 0.16}]
    apply $rect m2 3.9 [expr {$track(vbn) - 0.16}] 22.09 [expr {$track(vbn) + 0.16}]
    apply $rect m2 1.795 [expr {$track(vbpc) - 0.16}] 28.85 [expr {$track(vbpc) + 0.16}]
    apply $rect m2 3.085 [expr {$track(vbp) - 0.16}] $width [expr {$track(vbp) + 0.16}]

    # labels and ports
    set port_index 1
    foreach {name x y layer} [list \
        iref 0.2 $track(iref) met2 \
        vbn 6.0 $track(vbn) met2 \
        vbnc 6.0 $track(vbnc) met2 \
        vbp [expr {$width - 0.2}] $track(vbp) met2 \
        vbpc 6.0 $track(vbpc) met2 \
        pd $pd_x [expr {$height - 0.2}] met3 \
        vdd 1.0 45.2 met1 \
        vss 1.0 1.6 met1] {
        box values ${x}um ${y}um ${x}um ${y}um
        label $name c $layer
        port make $port_index
        incr port_index
    }

    select clear
    box values 0 0 0 0
    units $saved_units
    return [dict create \
        bbox [list 0 0 $width $height] \
        iref [list 0 $track(iref) met2 left] \
        vbp [list $width $track(vbp) met2 right] \
        pd [list $pd_x $height met3 top]]
}
