* GRIVA input common-mode sweep: pair and tail headroom across the input range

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
save v(vdd) v(vin) v(vout) v(xdut.xcore.xstage1.tail) v(xdut.xcore.xstage1.mir) v(xdut.xcore.o1)
+ @m.xdut.xcore.xstage1.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc Vsrc 0.10 0.70 0.005

* margins: Vsd less |Vdsat|
let tail = v(xdut.xcore.xstage1.tail)
let tail_margin = v(vdd) - tail - abs(@m.xdut.xcore.xstage1.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let m1_margin = tail - v(xdut.xcore.xstage1.mir) - abs(@m.xdut.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m2_margin = tail - v(xdut.xcore.o1) - abs(@m.xdut.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let gain = deriv(v(vout)) / deriv(v(vin))
let o1 = v(xdut.xcore.o1)

* over the input range
meas dc tailmin min tail_margin from=0.15 to=0.65
meas dc m1min min m1_margin from=0.15 to=0.65
meas dc m2min min m2_margin from=0.15 to=0.65
meas dc gmin min gain from=0.15 to=0.65
meas dc glow find gain at=0.15
meas dc ghigh find gain at=0.65
meas dc o1low find o1 at=0.15
meas dc taillow find tail at=0.15
let tail_margin_mv = tailmin * 1e3
let m1_margin_mv = m1min * 1e3
let m2_margin_mv = m2min * 1e3
echo "tail_margin_mv = $&tail_margin_mv"
echo "m1_margin_mv = $&m1_margin_mv"
echo "m2_margin_mv = $&m2_margin_mv"
echo "gain_min = $&gmin"
echo "gain_low = $&glow"
echo "gain_high = $&ghigh"
echo "o1_low_v = $&o1low"
echo "tail_low_v = $&taillow"
.endc
.end
