* GRIVA slew: slew rate of the driver on a 1 V output step up and down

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

* 0.15 to 0.65 V at 1 us, back at 3 us, 1 ns edges
Vsrc src 0 pwl(0 0.15 1u 0.15 1.001u 0.65 3u 0.65 3.001u 0.15)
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
save v(vout)
tran 0.5n 4.5u 0 0.5n

* steepest output slope on each edge
let slope = deriv(v(vout)) / 1e6
meas tran slew_rise_v_per_us max slope from=1u to=2.5u
meas tran fall_slope_v_per_us min slope from=3u to=4.5u
let slew_fall_v_per_us = -fall_slope_v_per_us
echo "slew_fall_v_per_us = $&slew_fall_v_per_us"
.endc
.end
