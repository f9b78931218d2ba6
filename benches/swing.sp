* GRIVA swing: output range of the closed loop and the output devices' headroom

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_line.spice
.include ../cells/griva_opamp.spice
.include ../cells/griva.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vsrc src 0 0.4
Rsrc src vin 1k
* gain 2: g4 low through a standard cell's output resistance
Vg4 g4drive 0 0
Rg4 g4drive g4 2k
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xdut vin vout iref g4 pd vdd 0 griva
Xline vin vout xdut.inn iref g4 pd vdd 0 griva_line
Cload vout 0 3p

.control
save v(vdd) v(vin) v(vout)
+ @m.xdut.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[vdsat]
dc Vsrc 0 0.95 0.005

* margins: Vds less |Vdsat| of the output devices
let m6_margin = v(vout) - abs(@m.xdut.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8[vdsat])
let m7_margin = v(vdd) - v(vout) - abs(@m.xdut.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let gain = deriv(v(vout)) / deriv(v(vin))
meas dc m7top find m7_margin at=0.65
meas dc m6bottom find m6_margin at=0.15

* output range where the incremental gain stays above 1.98
meas dc vin_top when gain=1.98 fall=last
meas dc vin_bottom when gain=1.98 rise=1
meas dc vout_top find v(vout) at=vin_top
meas dc vout_bottom find v(vout) at=vin_bottom
let m7_margin_mv = m7top * 1e3
let m6_margin_mv = m6bottom * 1e3
echo "m7_margin_mv = $&m7_margin_mv"
echo "m6_margin_mv = $&m6_margin_mv"
echo "swing_high_v = $&vout_top"
echo "swing_low_v = $&vout_bottom"
.endc
.end
