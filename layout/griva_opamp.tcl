# griva_opamp: bias, stage 1 and stage 2 in a row, joined in the gaps between them

set here [file dirname [info script]]
source $here/griva_bias.tcl
source $here/griva_stage1.tcl
source $here/griva_stage2.tcl

drc off
units microns
set bias [draw_griva_bias]
set stage1 [draw_griva_stage1]
set stage2 [draw_griva_stage2]

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# met2 to met3, centred on x y
# Magic draws a contact as the whole landing and cuts it on output, so the via2 box is the pad.
proc via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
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
set top [expr {[lindex [dict get $stage2 bbox] 3] + 2.0}]

load griva_opamp
foreach {cell x} [list griva_bias 0 griva_stage1 $stage1_left griva_stage2 $stage2_left] {
    box values ${x}um 0um ${x}um 0um
    getcell $cell
    select cell [lindex [what -list] 2 0 0]
    move to ${x}um 0um
    select clear
}

# vss, one rail height for all three blocks
rect m1 $bias_right 0 $stage1_left 2
rect m1 $stage1_right 0 $stage2_left 2

# vdd, rails at three heights joined by columns in the gaps
set bias_vdd [expr {[lindex [dict get $bias bbox] 3] - 2}]
set stage1_vdd [expr {[lindex [dict get $stage1 bbox] 3] - 2}]
set stage2_vdd [expr {[lindex [dict get $stage2 bbox] 3] - 2}]
set column1 [expr {$bias_right + 1}]
rect m1 $bias_right $bias_vdd [expr {$column1 + 1.5}] [expr {$bias_vdd + 2}]
rect m1 $column1 $bias_vdd [expr {$column1 + 1.5}] [expr {$stage1_vdd + 2}]
rect m1 $column1 $stage1_vdd $stage1_left [expr {$stage1_vdd + 2}]
set column2 [expr {$stage1_right + 2}]
rect m1 $stage1_right $stage1_vdd [expr {$column2 + 1.5}] [expr {$stage1_vdd + 2}]
rect m1 $column2 $stage1_vdd [expr {$column2 + 1.5}] [expr {$stage2_vdd + 2}]
rect m1 $column2 $stage2_vdd $stage2_left [expr {$stage2_vdd + 2}]

# vbp, bias to stage 1 in the first gap
set from [port_y $bias vbp]
set to [port_y $stage1 vbp]
set track [expr {$bias_right + 1.25}]
rect m2 $bias_right [expr {$from - 0.16}] [expr {$track + 0.5}] [expr {$from + 0.16}]
rect m2 $track [expr {$from - 0.16}] [expr {$track + 0.5}] [expr {$to + 0.25}]
rect m2 $track [expr {$to - 0.25}] $stage1_left [expr {$to + 0.25}]
label vbp c m2

# o1 and vbp, stage 1 to stage 2 in the second gap
# o1 takes the inner track so that the two routes never cross.
set from [port_y $stage1 o1]
set to [port_y $stage2 o1]
set track [expr {$stage1_right + 1}]
rect m2 $stage1_right [expr {$from - 0.4}] [expr {$track + 0.5}] [expr {$from + 0.4}]
rect m2 $track [expr {$from - 0.4}] [expr {$track + 0.5}] [expr {$to + 0.25}]
rect m2 $track [expr {$to - 0.25}] $stage2_left [expr {$to + 0.25}]
label o1 c m2

set from [port_y $stage1 vbp_right]
set to [port_y $stage2 vbp]
set track [expr {$stage1_right + 2.5}]
rect m2 $stage1_right [expr {$from - 0.25}] [expr {$track + 0.5}] [expr {$from + 0.25}]
rect m2 $track [expr {$to - 0.25}] [expr {$track + 0.5}] [expr {$from + 0.25}]
rect m2 $track [expr {$to - 0.25}] $stage2_left [expr {$to + 0.25}]

# inputs, up on met3 over the vdd joins to the top edge
foreach {name x} [list inn [expr {$stage1_left - 2.8}] inp [expr {$stage1_left - 1.6}]] {
    set y [port_y $stage1 $name]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.25}] $stage1_left [expr {$y + 0.25}]
    via2 $x $y
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $top
    pin $name m3 [expr {$x - 0.2}] [expr {$top - 0.4}] [expr {$x + 0.2}] $top
}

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
