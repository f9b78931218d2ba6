* GRIVA startup: supply and reference ramped together in 1 us, input held at 0.40 V

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_line.spice
.include ../cells/griva_opamp.spice

Vdd vdd 0 pwl(0 0 1u {vdd})
Iref vdd iref pwl(0 0 1u 10u)
Vsrc src 0 0.40
Rsrc src vin 1k
* gain 2: g4 low through a standard cell's output resistance
Vg4 g4drive 0 0
Rg4 g4drive g4 2k
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
* the two blocks as griva joins them, so that the well's inner nets can be probed on the
* extracted core
Xcore vin inn vout iref pd vdd 0 griva_opamp
Xfeedback vout inn g4 vdd 0 griva_feedback
Xline vin vout inn iref g4 pd vdd 0 griva_line
Cload vout 0 3p

.control
save v(vout) v(vdd) v(xcore.xstage1.tail) v(xcore.xstage1.well)
tran 5n 20u uic
write startup.raw v(vout)

* the pair's filtered n-well: the tail's p+ over the lagging well, and the leakage's drop once up
let tail_over_well = v(xcore.xstage1.tail) - v(xcore.xstage1.well)
let well_below_vdd = v(vdd) - v(xcore.xstage1.well)
meas tran tail_over_well_peak max tail_over_well from=0 to=20u
meas tran well_drop find well_below_vdd at=19.9u
let tail_over_well_mv = 1e3 * tail_over_well_peak
let well_drop_mv = 1e3 * well_drop
echo "tail_over_well_mv = $&tail_over_well_mv"
echo "well_drop_mv = $&well_drop_mv"
.endc
.end
