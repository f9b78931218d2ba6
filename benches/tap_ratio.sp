* GRIVA tap_ratio: the divider alone, out held at 1.0 V, each tap's ratio against the designed one

.include ../cells/griva_feedback.spice

Vdd vdd 0 {vdd}
Vout out 0 1.0

* gain select through a standard cell's output resistance: gain 2 to 2 us, gain 4 after
Vg4 g4drive 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd})
Rg4 g4drive g4 2k
Xdut out inn g4 vdd 0 griva_feedback

* designed divider
* The schematic's halves as bare kit resistors at their own lengths, without mismatch, at the same
* corner. inn draws no current, so each tap's ratio is the resistance below it over the whole chain.
.param ltop = 39.25
.param lrf = 38.43
.param lrg1 = 38.43
.param lrg2 = 38.43
XRref1 out ref1 0 sky130_fd_pr__res_high_po_5p73 l={ltop}
XRref2 ref1 ref2 0 sky130_fd_pr__res_high_po_5p73 l={lrf}
XRref3 ref2 ref3 0 sky130_fd_pr__res_high_po_5p73 l={lrf}
XRref4 ref3 reffb 0 sky130_fd_pr__res_high_po_5p73 l={lrf}
XRref5 reffb ref5 0 sky130_fd_pr__res_high_po_5p73 l={lrg1}
XRref6 ref5 refrgm 0 sky130_fd_pr__res_high_po_5p73 l={lrg1}
XRref7 refrgm ref7 0 sky130_fd_pr__res_high_po_5p73 l={lrg2}
XRref8 ref7 0 0 sky130_fd_pr__res_high_po_5p73 l={lrg2}

.control
save v(inn) v(out) v(reffb) v(refrgm)
tran 5n 4u
meas tran tap_g2 avg v(inn) from=1.5u to=2u
meas tran tap_g4 avg v(inn) from=3.5u to=4u
meas tran design_g2 avg v(reffb) from=1.5u to=2u
meas tran design_g4 avg v(refrgm) from=3.5u to=4u
let error_g2_pct = 100 * (tap_g2 / design_g2 - 1)
let error_g4_pct = 100 * (tap_g4 / design_g4 - 1)
let tap_ratio_error_pct = max(abs(error_g2_pct), abs(error_g4_pct))
echo "error_g2_pct = $&error_g2_pct"
echo "error_g4_pct = $&error_g4_pct"
echo "tap_ratio_error_pct = $&tap_ratio_error_pct"
.endc
.end
