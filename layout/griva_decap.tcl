# griva_decap: PMOS gate capacitance from vbp to vdd, one row over the bias and stage 1

# vbp_x is where the gate bar takes vbp, in the cell's own coordinates
proc draw_griva_decap {vbp_x} {
    set saved_units [lindex [units] 0]
    units microns
    load griva_decap

    set rect {{layer x0 y0 x1 y1} {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        paint $layer
    }}

    # device, its n-well corner at the origin
    # Gate contacts on the bottom and no metal on the ring's bottom side, so the gate bar can be
    # reached from below; the other three sides carry the ring's metal1, which is vdd. Full via
    # rows on two adjacent sides overlap at the corners and break the mcon rules, so the top
    # side is drawn at 98 %.
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 xdecap w 18 l 4 nf 25 \
        topc 0 botc 1 guard 1 viagt 98 viagb 0 viagl 100 viagr 100
    select cell xdecap
    move to 0um 0um
    select clear
    set width 108.92
    set height 19.84
    set pitch 4.29

    # sources and drains up to the ring's top side, the two outer ones to its sides, since the
    # top side's metal stops short of the corners
    for {set k 0} {$k <= 25} {incr k} {
        set x [expr {0.72 + $k * $pitch}]
        apply $rect m1 $x 19.0 [expr {$x + 0.23}] 19.6
    }
    apply $rect m1 0.3 18.5 0.95 18.9
    apply $rect m1 [expr {0.72 + 25 * $pitch}] 18.5 108.6 18.9

    # gate bar along the gate contacts, and the vbp pad under it
    apply $rect m1 1.0 0.665 107.92 0.895
    apply $rect m1 [expr {$vbp_x - 0.25}] 0.4 [expr {$vbp_x + 0.25}] 0.895
    apply $rect via1 [expr {$vbp_x - 0.13}] 0.52 [expr {$vbp_x + 0.13}] 0.78
    apply $rect m2 [expr {$vbp_x - 0.25}] 0.4 [expr {$vbp_x + 0.25}] 0.895

    # ports
    set port_index 1
    foreach {name x y layer} [list vbp $vbp_x 0.65 met2 vdd 108.625 10.0 met1] {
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
        vbp [list $vbp_x 0.4 met2 bottom] \
        vdd [list 108.48 108.77 0.29 met1 bottom]]
}
