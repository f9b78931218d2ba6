# griva_opamp: bias, stage 1 and stage 2 in a row, joined in the gaps between them, and the
# vbp decoupling in a row over the bias and stage 1

set here [file dirname [info script]]
source $here/griva_bias.tcl
source $here/griva_stage1.tcl
source $here/griva_stage2.tcl
source $here/griva_decap.tcl

drc off
units microns
set bias [draw_griva_bias]
set stage1 [draw_griva_stage1]
set stage2 [draw_griva_stage2]

# The decap takes vbp on the first gap's vbp track, which lies under its gate bar.
set decap_x 0.3
set decap_y [expr {[lindex [dict get $stage1 bbox] 3] + 1.5}]
set vbp_track [expr {[lindex [dict get $bias bbox] 2] + 1.5}]
set decap [draw_griva_decap [expr {$vbp_track - $decap_x}]]

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# met2 to met3, centred on x y
# Magic draws a contact as the whole landing and cuts it on output, so the via2 box is the pad.
proc via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# metal3 to metal4, centred on x y
proc via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
    label $name c $layer
}

proc port_y {block name} {
    lindex [dict get $block $name] 1
}

# placement
set gap1 6.0
set gap2 5.0
set bias_right [lindex [dict get $bias bbox] 2]
set stage1_left [expr {$bias_right + $gap1}]
set stage1_right [expr {$stage1_left + [lindex [dict get $stage1 bbox] 2]}]
set stage2_left [expr {$stage1_right + $gap2}]
set stage2_right [expr {$stage2_left + [lindex [dict get $stage2 bbox] 2]}]
set top [expr {max([lindex [dict get $stage2 bbox] 3], $decap_y + [lindex [dict get $decap bbox] 3]) + 2.0}]

load griva_opamp
foreach {cell x} [list griva_bias 0 griva_stage1 $stage1_left griva_stage2 $stage2_left] {
    box values ${x}um 0um ${x}um 0um
    getcell $cell
    select cell [lindex [what -list] 2 0 0]
    move to ${x}um 0um
    select clear
}
box values ${decap_x}um ${decap_y}um ${decap_x}um ${decap_y}um
getcell griva_decap
select cell [lindex [what -list] 2 0 0]
move to ${decap_x}um ${decap_y}um
select clear

# vss, one rail height for all three blocks
rect m1 $bias_right 0 $stage1_left 2
rect m1 $stage1_right 0 $stage2_left 2

# vdd, rails at three heights joined by columns in the gaps
# met1 from the left rail at y_left to a column at x, then to the right rail at y_right
proc vdd_join {left y_left x right y_right} {
    rect m1 $left $y_left [expr {$x + 1.5}] [expr {$y_left + 2}]
    rect m1 $x [expr {min($y_left, $y_right)}] [expr {$x + 1.5}] [expr {max($y_left, $y_right) + 2}]
    rect m1 $x $y_right $right [expr {$y_right + 2}]
}
set bias_vdd [expr {[lindex [dict get $bias bbox] 3] - 2}]
set stage1_vdd [expr {[lindex [dict get $stage1 bbox] 3] - 2}]
set stage2_vdd [expr {[lindex [dict get $stage2 bbox] 3] - 2}]
vdd_join $bias_right $bias_vdd [expr {$bias_right + 1}] $stage1_left $stage1_vdd
vdd_join $stage1_right $stage1_vdd [expr {$stage1_right + 2}] $stage2_left $stage2_vdd

# met2 from a port at y_from on the left block, down a track at x, into a port at y_to on the right
proc jog {name left y_from half_from x right y_to half_to} {
    rect m2 $left [expr {$y_from - $half_from}] [expr {$x + 0.5}] [expr {$y_from + $half_from}]
    rect m2 $x [expr {min($y_from - $half_from, $y_to - $half_to)}] [expr {$x + 0.5}] \
        [expr {max($y_from + $half_from, $y_to + $half_to)}]
    rect m2 $x [expr {$y_to - $half_to}] $right [expr {$y_to + $half_to}]
    label $name c m2
}

# vbp, bias to stage 1 in the first gap
jog vbp $bias_right [port_y $bias vbp] 0.16 [expr {$bias_right + 1.25}] $stage1_left [port_y $stage1 vbp] 0.25

# o1 and vbp, stage 1 to stage 2 in the second gap
# o1 takes the inner track so that the two routes never cross.
jog o1 $stage1_right [port_y $stage1 o1] 0.4 [expr {$stage1_right + 1}] $stage2_left [port_y $stage2 o1] 0.25
jog vbp $stage1_right [port_y $stage1 vbp_right] 0.25 [expr {$stage1_right + 2.5}] \
    $stage2_left [port_y $stage2 vbp] 0.25

# decap: vbp up the first gap's track to the gate bar, vdd from the ring down to stage 1's rail
rect m2 [expr {$vbp_track - 0.25}] [port_y $stage1 vbp] [expr {$vbp_track + 0.25}] [expr {$decap_y + 0.895}]
lassign [dict get $decap vdd] ring_left ring_right ring_bottom
rect m1 [expr {$decap_x + $ring_left}] $stage1_vdd [expr {$decap_x + $ring_right}] [expr {$decap_y + $ring_bottom + 0.5}]

# inputs, up on met3 over the vdd joins to the top edge
foreach {name x} [list inn [expr {$stage1_left - 2.8}] inp [expr {$stage1_left - 1.6}]] {
    set y [port_y $stage1 $name]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.25}] $stage1_left [expr {$y + 0.25}]
    via2 $x $y
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $top
    pin $name m3 [expr {$x - 0.2}] [expr {$top - 0.4}] [expr {$x + 0.2}] $top
}

# pd, down the second gap into stage 2, and along the top edge on metal4 to the bias
# The metal4 run keeps clear of the inputs' metal3 and lies over the decap, away from signal nets.
set pd_x [expr {$stage2_left - 1.0}]
set pd_y [port_y $stage2 pd]
set bias_pd_x [lindex [dict get $bias pd] 0]
set bias_top [lindex [dict get $bias bbox] 3]
set pd_bus [expr {$top - 0.7}]
rect m3 [expr {$pd_x - 0.2}] [expr {$pd_y - 0.2}] [expr {$pd_x + 0.2}] $top
rect m3 [expr {$pd_x - 0.2}] [expr {$pd_y - 0.2}] $stage2_left [expr {$pd_y + 0.2}]
via3 $pd_x $pd_bus
rect m4 [expr {$bias_pd_x - 0.2}] [expr {$pd_bus - 0.2}] [expr {$pd_x + 0.2}] [expr {$pd_bus + 0.2}]
via3 $bias_pd_x $pd_bus
rect m3 [expr {$bias_pd_x - 0.2}] $bias_top [expr {$bias_pd_x + 0.2}] [expr {$pd_bus + 0.2}]
pin pd m3 [expr {$pd_x - 0.2}] [expr {$top - 0.4}] [expr {$pd_x + 0.2}] $top

# ports on the outer edges
set y [port_y $bias iref]
pin iref m2 0 [expr {$y - 0.16}] 0.5 [expr {$y + 0.16}]
set y [port_y $stage2 out]
pin out m2 [expr {$stage2_right - 0.5}] [expr {$y - 0.25}] $stage2_right [expr {$y + 0.25}]
pin vss m1 0 0 1 2
pin vdd m1 [expr {$stage2_right - 1}] $stage2_vdd $stage2_right [expr {$stage2_vdd + 2}]

select top cell
puts "griva_opamp: [box values]"
file mkdir build/layout
gds write build/layout/griva_opamp.gds
quit -noprompt
