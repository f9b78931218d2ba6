* GRIVA offset: input-referred error Vout / gain - Vin, from a transient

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

* gain select: a standard cell's output resistance
.param g4 = 0
Vg4 g4drive 0 {g4 * vdd}
Rg4 g4drive g4 2k

* 0.40 V at gain 2, 0.24 V at gain 4
.param vsource = {g4 > 0.5 ? 0.24 : 0.40}
Vsrc src 0 {vsource}
Rsrc src vin 1k
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xdut vin vout iref g4 pd vdd 0 griva
Xline vin vout xdut.inn iref g4 pd vdd 0 griva_line
Cload vout 0 3p

.control
save v(vout) v(vin)
tran 10n 10u
meas tran vout_end avg v(vout) from=8u to=10u
meas tran vin_end avg v(vin) from=8u to=10u
let ideal = floor(vout_end / vin_end + 0.5)
let offset_mv = (vout_end / ideal - vin_end) * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
