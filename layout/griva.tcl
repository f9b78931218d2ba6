# griva: the hard macro, the core and the divider side by side with the line between them

drc off
units microns

# both blocks as make layout drew them
gds read build/layout/griva_opamp.gds
gds read build/layout/griva_feedback.gds

proc bbox {cell} {
    load $cell
    select top cell
    set values [box values]
    select clear
    return $values
}
set core_box [bbox griva_opamp]
set divider_box [bbox griva_feedback]

load griva

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# a contact centred on x y, its landing w by h
proc cut {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# pins are taken in griva.spice's port order
set port_index 0
proc pin {name layer x0 y0 x1 y1 class use} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make [incr ::port_index]
    port class $class
    port use $use
}

# a block with its own origin at x y; Magic moves a cell by the corner of its bounding box
proc place {cell cell_box x y} {
    lassign $cell_box x0 y0
    box values 0 0 0 0
    getcell $cell
    select cell [lindex [what -list] 2 0 0]
    move to [expr {$x + $x0}]um [expr {$y + $y0}]um
    select clear
}

# floorplan
# The core sits at the origin, its vss rail on the bottom edge and iref on the left edge. The
# divider stands 6 um to its right, its out pin facing stage 2's out across the gap and its inn
# at the top, 3.5 um up so that the ground join runs under it.
set core_right [lindex $core_box 2]
set core_top [lindex $core_box 3]
set divider_x [expr {$core_right + 6.04}]
set divider_y 3.5
set top [expr {$core_top + 5.51}]
set divider_top [expr {$divider_y + [lindex $divider_box 3]}]
place griva_opamp $core_box 0 0
place griva_feedback $divider_box $divider_x $divider_y

# outline, 1.5 um past the divider's right edge
set outline [list 0 0 [expr {$divider_x + 74.0}] $top]

# obstruction
# Every routing layer is obstructed over the outline, so that the die's routes never cross inn, o1
# or the divider's taps. It goes down before any wire, since obsli to obsm3 painted over metal of
# their own plane replace the metal and its vias. The wires painted after it replace it in turn.
# It stops one grid step short of the outline, because lef write -hide copies whole every tile
# that touches the outline, and an obstruction tile running up to a pin there would close the
# pin's spacing. The OBS_BBOX property, set with the size below, carries the LEF's obstruction out
# to the outline, less each pin and its spacing. Magic locks its obstruction layers against
# painting, hence the unlock.
set grid 0.005
lassign $outline outline_x0 outline_y0 outline_x1 outline_y1
foreach layer {obsli obsm1 obsm2 obsm3 obsm4 obsm5} {
    tech unlock $layer
    rect $layer [expr {$outline_x0 + $grid}] [expr {$outline_y0 + $grid}] \
        [expr {$outline_x1 - $grid}] [expr {$outline_y1 - $grid}]
}

# core pins, in the core's own coordinates
set core_out {3.0 5.5}
set core_vdd {81.56 83.56}
set core_inn 42.0
set core_inp 43.2
set core_pd 118.96

# divider pins, in the divider's own coordinates
set divider_out {51.3 52.1}
set divider_inn {36.0 63.4 43.5 64.0}
set divider_g4 37.2
set divider_vdd {38.985 40.515}
set divider_vss {39.0 40.5}

# substrate
# The divider's p-taps sit on a substrate of their own under 81/53, so that only the drawn ground
# join ties the two grounds and a join left out shows as an open in LVS.
rect isosub [expr {$divider_x - 1.0}] [expr {$divider_y - 1.0}] \
    [expr {$divider_x + [lindex $divider_box 2] + 1.0}] [expr {$divider_y + [lindex $divider_box 3] + 1.0}]

# vout
# Stage 2's out bus continues into the gap and up a 2 um metal2 column to the divider's out. The
# pin hangs on a metal3 strap from the divider's end of that column, so the divider's current in
# the column stays out of the gain; only the load's current flows in the strap.
set column_x0 [expr {$core_right + 1.5}]
set column_x1 [expr {$column_x0 + 2.0}]
lassign $core_out out_low out_high
set tap_low [expr {$divider_y + [lindex $divider_out 0]}]
set tap_high [expr {$divider_y + [lindex $divider_out 1]}]
rect m2 $core_right $out_low $column_x1 $out_high
rect m2 $column_x0 $out_low $column_x1 $tap_high
rect m2 $column_x0 $tap_low [expr {$divider_x + 0.5}] $tap_high
rect via2 [expr {$column_x0 + 0.2}] [expr {$tap_low + 0.1}] [expr {$column_x1 - 0.2}] [expr {$tap_high - 0.1}]
rect m3 $column_x0 0 $column_x1 $tap_high

# inn
# Up from the left end of the divider's inn bus on metal3, over the core's top edge on metal2, and
# down into the core's inn pin. The run leaves g4 and vdd to its right and crosses only vin, pd and
# the vdd column, each at right angles. metal2, two layers under the metal4 on which pd runs for
# 77 um along the core's top edge: metal4 beside it took 3.3 fF from inn to pd at 1.7 um, and
# 1.5 fF at 4 um.
set inn_y [expr {$core_top + 2.0}]
set riser_x [expr {$divider_x + [lindex $divider_inn 0] + 0.25}]
set bus_y [expr {$divider_y + ([lindex $divider_inn 1] + [lindex $divider_inn 3]) / 2.0}]
cut via2 $riser_x $bus_y 0.4 0.4
rect m3 [expr {$riser_x - 0.2}] [expr {$bus_y - 0.2}] [expr {$riser_x + 0.2}] [expr {$inn_y + 0.4}]
cut via2 $riser_x [expr {$inn_y + 0.2}] 0.4 0.4
rect m2 [expr {$core_inn - 0.2}] $inn_y [expr {$riser_x + 0.2}] [expr {$inn_y + 0.4}]
cut via2 $core_inn [expr {$inn_y + 0.2}] 0.4 0.4
rect m3 [expr {$core_inn - 0.2}] $core_top [expr {$core_inn + 0.2}] [expr {$inn_y + 0.4}]

# vdd
# Stage 2's vdd rail runs into the gap and up to a rail along the top edge, which the divider's
# vdd column meets, on metal1 under inn's metal2.
lassign $core_vdd vdd_low vdd_high
set vdd_x0 [expr {$core_right + 1.0}]
set vdd_x1 [expr {$vdd_x0 + 2.0}]
set rail_low [expr {$top - 2.0}]
lassign $divider_vdd divider_vdd0 divider_vdd1
rect m1 $core_right $vdd_low $vdd_x1 $vdd_high
rect m1 $vdd_x0 $vdd_low $vdd_x1 $top
rect m1 $vdd_x0 $rail_low [expr {$divider_x + $divider_vdd1}] $top
rect m1 [expr {$divider_x + $divider_vdd0}] $divider_top [expr {$divider_x + $divider_vdd1}] $top

# g4
# Up 2 um from the divider's gate column, then right over the vdd column and up to the top edge,
# so that it never runs beside inn's riser.
set g4_x [expr {$divider_x + $divider_g4}]
set g4_turn [expr {$divider_top + 2.0}]
set g4_pin_x [expr {$divider_x + 46.0}]
rect m1 [expr {$g4_x - 0.15}] $divider_top [expr {$g4_x + 0.15}] [expr {$g4_turn + 0.3}]
cut via1 $g4_x [expr {$g4_turn + 0.15}] 0.4 0.4
rect m2 [expr {$g4_x - 0.2}] [expr {$g4_turn - 0.05}] [expr {$g4_pin_x + 0.25}] [expr {$g4_turn + 0.35}]
rect m2 [expr {$g4_pin_x - 0.25}] $g4_turn [expr {$g4_pin_x + 0.25}] $top

# vin and pd, straight up from the core's pins to the top edge
foreach x [list $core_inp $core_pd] {
    rect m3 [expr {$x - 0.2}] $core_top [expr {$x + 0.2}] $top
}

# ground join
# Stage 2's vss rail runs on along the bottom edge to the foot of the divider's vss strap, which
# carries Rg2's current alone. The join is the via stack there: without it the two grounds meet
# nowhere, since the divider's substrate is cut off.
set join_x [expr {$divider_x + ([lindex $divider_vss 0] + [lindex $divider_vss 1]) / 2.0}]
proc ground_join {x y_strap} {
    rect m3 [expr {$x - 0.75}] 0.3 [expr {$x + 0.75}] $y_strap
    rect via2 [expr {$x - 0.65}] 0.4 [expr {$x + 0.65}] 1.6
    rect m2 [expr {$x - 0.75}] 0.3 [expr {$x + 2.2}] 1.7
    rect via1 [expr {$x + 0.95}] 0.4 [expr {$x + 2.1}] 1.6
}
rect m1 $core_right 0 [expr {$join_x + 2.2}] 2.0
ground_join $join_x [expr {$divider_y + [lindex $divider_box 1] + 0.5}]

# pins, in griva.spice's order: vin vout iref g4 pd vdd vss
pin vin m3 [expr {$core_inp - 0.2}] [expr {$top - 0.5}] [expr {$core_inp + 0.2}] $top input signal
pin vout m3 $column_x0 0 $column_x1 0.5 output signal
pin iref m2 0 8.94 0.5 9.26 input signal
pin g4 m2 [expr {$g4_pin_x - 0.25}] [expr {$top - 0.5}] [expr {$g4_pin_x + 0.25}] $top input signal
pin pd m3 [expr {$core_pd - 0.2}] [expr {$top - 0.5}] [expr {$core_pd + 0.2}] $top input signal
pin vdd m1 $vdd_x0 $rail_low $vdd_x1 $top inout power
pin vss m1 [expr {$join_x - 0.75}] 0 [expr {$join_x + 2.2}] 2.0 inout ground

select top cell
box values {*}[lmap value $outline {format %sum $value}]
units internal
property FIXED_BBOX [box values]
property OBS_BBOX [box values]
units microns
puts "griva: [box values]"
file mkdir build/layout
lef write build/layout/griva.lef -hide

# GDS without the lower obstructions
# Read back from the GDS, obsm1 to obsm4 are obstruction types that shield the wiring under them in
# Magic's extraction, which then found 1520 fF of wiring capacitance in the macro instead of 2283.
# They are erased with obsli once the LEF is written. metal5's stays, with nothing above it to
# shield.
erase obsli,obsm1,obsm2,obsm3,obsm4
gds write build/layout/griva.gds
quit -noprompt
