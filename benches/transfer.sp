* GRIVA transfer: end-point gain and supply power

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_opamp.spice
.include ../cells/griva.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u

* source: 0.40, 0.15 and 0.65 V held, 20 ns edges, through 1 kOhm
Vsrc src 0 pwl(0 0.40 10u 0.40 10.02u 0.15 20u 0.15 20.02u 0.65 30u 0.65)
Rsrc src vin 1k

Xdut vin vout iref vdd 0 griva
Cload vout 0 3p

.control
tran 10n 30u
meas tran vmid avg v(vout) from=8u to=10u
meas tran vlow avg v(vout) from=18u to=20u
meas tran vhigh avg v(vout) from=28u to=30u
meas tran isupply avg i(vdd) from=8u to=10u
let gain = (vhigh - vlow) / 0.5
let power_mw = -isupply * v(vdd)[0] * 1e3
echo "gain = $&gain"
echo "power_mw = $&power_mw"
let systematic_offset_mv = (vmid / 2 - 0.40) * 1e3
echo "systematic_offset_mv = $&systematic_offset_mv"
.endc
.end
