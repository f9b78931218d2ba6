# griva_feedback: divider row A B C D D C B A, tap switches and their inverter above it

drc off
units microns
load griva_feedback

# drawing helpers
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# Generator cells are drawn about their own centre; this puts that centre at x y.
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2.0}]um [expr {$y - ($y1 - $y0) / 2.0}]um
    select clear
}

# p-tap ring on the centre lines x0 y0 x1 y1
# Contacts stop 0.5 um short of the corners, so that the cut arrays of two sides never meet.
proc ring {x0 y0 x1 y1} {
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        set ix [expr {$b0 == $b1 ? 0.5 : 0}]
        set iy [expr {$b0 == $b1 ? 0 : 0.5}]
        foreach {layer grow shrink} {psd 0.205 0  psc 0.085 1  li 0.085 0  mcon 0.085 1  m1 0.25 0} {
            rect $layer [expr {$a0 - $grow + $shrink * $ix}] [expr {$b0 - $grow + $shrink * $iy}] \
                [expr {$a1 + $grow - $shrink * $ix}] [expr {$b1 + $grow - $shrink * $iy}]
        }
    }
}

# floorplan
# The generator's metal1 pads span 19.19 to 21.235 um from a half's centre at l = 38.43, and
# 0.41 um more each way for the half at out.
set pitch 7.0
set first_x 4.75
set row_y 28.0
set pad_inner 19.19
set pad_outer 21.235
set ring_left 0.25
set ring_bottom 0.25
set ring_right [expr {$first_x + 9 * $pitch + 4.5}]
set ring_top 54.35
set top 64.0
proc column {position} {
    expr {$::first_x + $position * $::pitch}
}

# metal1 tracks, nested so that every drop is straight
# Each net is {low first last}: its track's lower edge and the row positions it joins; every
# track is 0.8 um high.
set top_tracks {
    rgm {49.9 4 6}
    fb  {51.3 3 7}
    rfm {52.7 2 8}
}
set bottom_tracks {
    rg2m {5.4 4 5}
    rg1m {4.0 3 6}
    rf2m {2.6 2 7}
    rf1m {1.2 1 8}
}

# divider row
# Each half is {name l top bottom} by its position 1 to 8; dummies stand at 0 and 9.
set halves {
    xrf1a 39.25 out rf1m
    xrf2a 38.43 rfm rf2m
    xrg1a 38.43 fb  rg1m
    xrg2a 38.43 rgm rg2m
    xrg2b 38.43 vss rg2m
    xrg1b 38.43 rgm rg1m
    xrf2b 38.43 fb  rf2m
    xrf1b 38.43 rfm rf1m
}
ring $ring_left $ring_bottom $ring_right $ring_top
set position 0
foreach {name l top_net bottom_net} [list xdummy_left 38.43 vss vss {*}$halves xdummy_right 38.43 vss vss] {
    place $name res_high_po_5p73 [column $position] $row_y l $l guard 0
    set extra [expr {($l - 38.43) / 2.0}]
    dict set top_pad $position [list $top_net [expr {$row_y + $pad_inner + $extra}] [expr {$row_y + $pad_outer + $extra}]]
    dict set bottom_pad $position [list $bottom_net [expr {$row_y - $pad_outer - $extra}] [expr {$row_y - $pad_inner - $extra}]]
    incr position
}

# dummies tied to the ring
foreach position {0 9} edge [list $ring_left $ring_right] {
    set x [column $position]
    foreach pads [list $top_pad $bottom_pad] {
        lassign [dict get $pads $position] net low high
        rect m1 [expr {min($x, $edge)}] [expr {$low + 0.3}] [expr {max($x, $edge)}] [expr {$high - 0.3}]
    }
}

# tracks and drops
# A drop runs from the pad's outer edge to the far edge of its track.
foreach {tracks pads edge} [list $top_tracks $top_pad 2 $bottom_tracks $bottom_pad 1] {
    dict for {net track} $tracks {
        lassign $track low first last
        set high [expr {$low + 0.8}]
        rect m1 [expr {[column $first] - 1.0}] $low [expr {[column $last] + 1.0}] $high
        label $net c m1
        foreach position [list $first $last] {
            set x [column $position]
            set pad [lindex [dict get $pads $position] $edge]
            rect m1 [expr {$x - 1.0}] [expr {min($pad, $low)}] [expr {$x + 1.0}] [expr {max($pad, $high)}]
        }
    }
}

# out, from its head over the ring to the left edge on metal2 and metal3
# All of this route sits above both taps, so it fills the corner up to the rfm track, on via1
# straight from the head's pad. Only the last micrometre at the edge keeps the pin's height.
set x [column 1]
set out_low 51.3
set out_high 52.1
set out_top 53.5
set pad_half 2.845
lassign [dict get $top_pad 1] net pad_low pad_high
rect m1 [expr {$x - 1.0}] $pad_high [expr {$x + 1.0}] $out_high
rect via1 [expr {$x - $pad_half + 0.1}] [expr {$pad_low + 0.1}] [expr {$x + $pad_half - 0.1}] [expr {$pad_high - 0.1}]
rect via1 [expr {$x - 0.9}] [expr {$pad_high - 0.1}] [expr {$x + 0.9}] [expr {$out_high - 0.1}]
rect m2 1.0 $pad_low [expr {$x + $pad_half}] $out_top
rect m3 1.0 $pad_low [expr {$x + $pad_half}] $out_top
rect via2 1.1 [expr {$pad_low + 0.1}] [expr {$x + $pad_half - 0.1}] [expr {$out_top - 0.1}]
rect m2 0 $out_low 1.0 $out_high
pin out m2 0 $out_low 0.5 $out_high

# vss head inside the nests, up to the ring on metal2
set vss_x [column 5]
lassign [dict get $top_pad 5] net pad_low pad_high
rect via1 [expr {$vss_x - 0.8}] [expr {$pad_low + 0.4}] [expr {$vss_x + 0.8}] [expr {$pad_high - 0.4}]
rect m2 [expr {$vss_x - 0.4}] [expr {$pad_low + 0.4}] [expr {$vss_x + 0.4}] [expr {$ring_top + 0.25}]
rect via1 [expr {$vss_x - 0.4}] [expr {$ring_top - 0.25}] [expr {$vss_x + 0.4}] [expr {$ring_top + 0.25}]

# vss strap, from the same head straight down over its own half to the bottom edge on metal3
# Rg2's current leaves here and not round the ring, whose metal1 would sit in series with Rg2
# (about 11 Ohm, 0.2 % of gain 4). The pin is at the strap's foot, where the macro joins the grounds.
set strap_low -0.08
rect m2 [expr {$vss_x - 0.8}] [expr {$pad_high - 0.4}] [expr {$vss_x + 0.8}] [expr {$pad_high + 1.6}]
rect via2 [expr {$vss_x - 0.6}] [expr {$pad_high - 0.2}] [expr {$vss_x + 0.6}] [expr {$pad_high + 1.4}]
rect m3 [expr {$vss_x - 0.75}] $strap_low [expr {$vss_x + 0.75}] [expr {$pad_high + 1.6}]
pin vss m3 [expr {$vss_x - 0.75}] $strap_low [expr {$vss_x + 0.75}] [expr {$strap_low + 0.5}]

# gate lines, in the gap between the inverter's rings
set gate_low 57.8
set gate_high 58.1

# tap switches
# XS4 sits over the gap between positions 4 and 5, XS2 between 5 and 6, the inverter over the vss
# head between them. At l = 0.15 the generator alternates the gate contacts of the two fingers
# (top on the right finger, bottom on the left), so a metal1 loop round the inverter's side joins them.
# The outer stripes are the tap side; inn takes the middle stripe, the smaller diffusion.
set switch_y 58.5
set switches [list xs4 [expr {([column 4] + [column 5]) / 2.0}] rgm 1 \
                   xs2 [expr {([column 5] + [column 6]) / 2.0}] fb -1]
foreach {name x net side} $switches {
    place $name nfet_01v8 $x $switch_y w 5 l 0.15 nf 2 guard 1
    set y $switch_y

    # drain bar and riser from the track
    foreach dx {-0.48 0.48} {
        rect via1 [expr {$x + $dx - 0.13}] [expr {$y - 2.0}] [expr {$x + $dx + 0.13}] [expr {$y - 1.0}]
    }
    rect m2 [expr {$x - 0.61}] [expr {$y - 2.0}] [expr {$x + 0.61}] [expr {$y - 1.0}]
    set track_low [lindex [dict get $top_tracks $net] 0]
    set track_high [expr {$track_low + 0.8}]
    rect m2 [expr {$x - 0.4}] $track_low [expr {$x + 0.4}] [expr {$y - 1.0}]
    rect via1 [expr {$x - 0.4}] [expr {$track_low + 0.1}] [expr {$x + 0.4}] [expr {$track_high - 0.1}]

    # inn, middle stripe up to the bus
    rect via1 [expr {$x - 0.13}] [expr {$y + 0.75}] [expr {$x + 0.13}] [expr {$y + 2.25}]
    rect m2 [expr {$x - 0.25}] [expr {$y + 0.75}] [expr {$x + 0.25}] $top

    # gate loop on the inverter's side
    set near [expr {$x + $side * 0.8}]
    set far [expr {$x + $side * 1.1}]
    rect m1 [expr {min($near, $far)}] [expr {$y - 3.15}] [expr {max($near, $far)}] [expr {$y + 2.95}]
    rect m1 [expr {min($x + 0.095, $far)}] [expr {$y + 2.66}] [expr {max($x + 0.385, $far)}] [expr {$y + 2.95}]
    rect m1 [expr {min($x - 0.385, $far)}] [expr {$y - 3.15}] [expr {max($x - 0.095, $far)}] [expr {$y - 2.85}]
    dict set gate_x $name [expr {($near + $far) / 2.0}]

    # ring to the big ring on local interconnect
    foreach dx {-0.895 0.895} {
        rect li [expr {$x + $dx - 0.24}] $ring_top [expr {$x + $dx + 0.24}] [expr {$y - 3.2}]
    }
}

# metal2 and metal3 over the tracks and drops
# The nested tracks put the Rf side's joins on the longest metal1, which read both taps low, so
# every track and drop carries metal2 on via1 and metal3 on via2 as well. Metal2 stops at least
# 0.3 um clear of each riser of another net (the switch drains and the vss head), and metal3
# 0.3 um clear of the vss strap; each bridges the other's gaps.
proc spans {start end gaps} {
    set result {}
    foreach {low high} [lsort -real -stride 2 $gaps] {
        if {$start >= $end} {
            break
        }
        if {$low > $start} {
            lappend result $start [expr {min($low, $end)}]
        }
        set start [expr {max($start, $high)}]
    }
    if {$end > $start} {
        lappend result $start $end
    }
    return $result
}

proc common {first second} {
    set result {}
    foreach {a0 a1} $first {
        foreach {b0 b1} $second {
            set low [expr {max($a0, $b0)}]
            set high [expr {min($a1, $b1)}]
            if {$high > $low} {
                lappend result $low $high
            }
        }
    }
    return $result
}

set risers [list $vss_x vss [expr {[lindex [dict get $top_pad 5] 1] + 0.4}]]
foreach {name x net side} $switches {
    lappend risers $x $net [lindex [dict get [dict merge $top_tracks $bottom_tracks] $net] 0]
}
set strap_top [expr {[lindex [dict get $top_pad 5] 2] + 1.6}]
set strap_gap [list [expr {$vss_x - 1.05}] [expr {$vss_x + 1.05}]]

proc stack {x0 y0 x1 y1 metal2 metal3} {
    foreach {low high} $metal2 {
        rect m2 $low $y0 $high $y1
        rect via1 [expr {$low + 0.1}] [expr {$y0 + 0.1}] [expr {$high - 0.1}] [expr {$y1 - 0.1}]
    }
    foreach {low high} $metal3 {
        rect m3 $low $y0 $high $y1
    }
    foreach {low high} [common $metal2 $metal3] {
        rect via2 [expr {$low + 0.1}] [expr {$y0 + 0.1}] [expr {$high - 0.1}] [expr {$y1 - 0.1}]
    }
}

foreach {tracks pads edge} [list $top_tracks $top_pad 2 $bottom_tracks $bottom_pad 1] {
    dict for {net track} $tracks {
        lassign $track low first last
        set high [expr {$low + 0.8}]
        set start [expr {[column $first] - 1.0}]
        set end [expr {[column $last] + 1.0}]
        set gaps {}
        foreach {x riser_net riser_low} $risers {
            if {$riser_net ne $net && $riser_low < $high} {
                lappend gaps [expr {$x - 1.1}] [expr {$x + 1.1}]
            }
        }
        set metal3 [list $start $end]
        if {$low < $strap_top + 0.3} {
            set metal3 [spans $start $end $strap_gap]
        }
        stack $start $low $end $high [spans $start $end $gaps] $metal3

        foreach position [list $first $last] {
            set x [column $position]
            set pad [lindex [dict get $pads $position] $edge]
            set y0 [expr {min($pad, $low)}]
            set y1 [expr {max($pad, $high)}]
            set metal3 [spans [expr {$x - 1.0}] [expr {$x + 1.0}] $strap_gap]
            stack [expr {$x - 1.0}] $y0 [expr {$x + 1.0}] $y1 [list [expr {$x - 1.0}] [expr {$x + 1.0}]] $metal3
        }
    }
}

# gate inverter
set inverter_x [column 5]
set nmos_y 56.35
set pmos_y 60.32
place xinvn nfet_01v8 $inverter_x $nmos_y w 1 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
place xinvp pfet_01v8 $inverter_x $pmos_y w 2 l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100

# sources to the rings
rect m1 [expr {$inverter_x - 0.335}] [expr {$nmos_y - 1.1}] [expr {$inverter_x - 0.105}] [expr {$nmos_y - 0.6}]
rect m1 [expr {$inverter_x - 0.765}] $ring_top [expr {$inverter_x + 0.765}] [expr {$nmos_y - 1.1}]
rect m1 [expr {$inverter_x - 0.335}] [expr {$pmos_y + 1.1}] [expr {$inverter_x - 0.105}] [expr {$pmos_y + 1.6}]

# g4, gate column to XS4 and up to the top edge
rect m1 [expr {$inverter_x - 0.145}] [expr {$nmos_y + 0.6}] [expr {$inverter_x + 0.145}] [expr {$pmos_y - 1.1}]
rect m1 [dict get $gate_x xs4] $gate_low $inverter_x $gate_high
set g4_x [dict get $gate_x xs4]
rect m1 [expr {$g4_x - 0.15}] [expr {$switch_y + 2.66}] [expr {$g4_x + 0.15}] $top
pin g4 m1 [expr {$g4_x - 0.15}] [expr {$top - 0.5}] [expr {$g4_x + 0.15}] $top

# g2, drains joined on the right and out to XS2
# The drain stripes are widened over their whole length, since a column beside them would
# leave a gap under the metal1 spacing.
set g2_x [expr {$inverter_x + 0.5}]
rect m1 [expr {$inverter_x + 0.105}] [expr {$nmos_y - 0.655}] [expr {$g2_x + 0.1}] [expr {$nmos_y + 0.345}]
rect m1 [expr {$inverter_x + 0.105}] [expr {$pmos_y - 0.82}] [expr {$g2_x + 0.1}] [expr {$pmos_y + 1.18}]
rect m1 [expr {$g2_x - 0.1}] $nmos_y [expr {$g2_x + 0.1}] $pmos_y
rect m1 $g2_x $gate_low [dict get $gate_x xs2] $gate_high

# vdd, n-tap ring up to the top edge
rect m1 [expr {$inverter_x - 0.765}] [expr {$pmos_y + 1.6}] [expr {$inverter_x + 0.765}] $top
pin vdd m1 [expr {$inverter_x - 0.765}] [expr {$top - 0.5}] [expr {$inverter_x + 0.765}] $top

# inn bus along the top edge
set xs4_x [lindex $switches 1]
set xs2_x [lindex $switches 5]
pin inn m2 [expr {$xs4_x - 0.25}] [expr {$top - 0.6}] [expr {$xs2_x + 0.25}] $top

select top cell
puts "griva_feedback: [box values]"
file mkdir build/layout
gds write build/layout/griva_feedback.gds
quit -noprompt
