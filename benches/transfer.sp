* GRIVA transfer: end-point gain and supply power

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_line.spice
.include ../cells/griva_opamp.spice
.include ../cells/griva.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u

* gain select: a standard cell's output resistance
.param g4 = 0
.param gain = {g4 > 0.5 ? 4 : 2}
Vg4 g4drive 0 {g4 * vdd}
Rg4 g4drive g4 2k

* source: mid-scale, 0.15 V and the top of the range (1.3 V out) held, 20 ns edges, through 1 kOhm
.param vmid = {0.8 / gain}
.param vtop = {1.3 / gain}
Vsrc src 0 pwl(0 {vmid} 10u {vmid} 10.02u 0.15 20u 0.15 20.02u {vtop} 30u {vtop})
Rsrc src vin 1k

* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xdut vin vout iref g4 pd vdd 0 griva
* griva's inner net inn is xdut.inn once ngspice flattens the deck, and the line joins it by that name
Xline vin vout xdut.inn iref g4 pd vdd 0 griva_line
Cload vout 0 3p

.control
tran 10n 30u
meas tran vmid avg v(vout) from=8u to=10u
meas tran vlow avg v(vout) from=18u to=20u
meas tran vhigh avg v(vout) from=28u to=30u
meas tran isupply avg i(vdd) from=8u to=10u
meas tran slow avg v(src) from=18u to=20u
meas tran shigh avg v(src) from=28u to=30u
meas tran smid avg v(src) from=8u to=10u
let gain = (vhigh - vlow) / (shigh - slow)
let power_mw = -isupply * v(vdd)[0] * 1e3
echo "gain = $&gain"
echo "power_mw = $&power_mw"
let ideal = floor(gain + 0.5)
let systematic_offset_mv = (vmid / ideal - smid) * 1e3
echo "systematic_offset_mv = $&systematic_offset_mv"
.endc
.end
