* GRIVA noise: output noise from 1 kHz to 10 MHz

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

* mid-scale: 0.8 V out at gain 2, 0.95 V at gain 4
.param vmid = {g4 > 0.5 ? 0.2375 : 0.40}
Vsrc src 0 dc {vmid} ac 1
Rsrc src vin 1k
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xdut vin vout iref g4 pd vdd 0 griva
Xline vin vout xdut.inn iref g4 pd vdd 0 griva_line
Cload vout 0 3p

.control
noise v(vout) Vsrc dec 20 1k 10meg 1

* 1.0 Vpp sine over the integrated output noise
setplot noise2
let vn_uv = onoise_total * 1e6
let dynamic_range_db = 20 * log10(0.5 / sqrt(2) / onoise_total)
echo "output_noise_uv = $&vn_uv"
echo "dynamic_range_db = $&dynamic_range_db"

* flicker and white parts: the excess over the 100 kHz density (point 40) below 100 kHz is taken as
* flicker, and the rest of the band as white
setplot noise1
let total = onoise_spectrum^2
let excess = total - total[40]
let flicker = (excess gt 0) * excess
let flicker_band = integ(flicker)
let total_band = integ(total)
let flicker_uv2 = flicker_band[40] * 1e12
let white_uv2 = total_band[length(total) - 1] * 1e12 - flicker_uv2
echo "flicker_uv2 = $&flicker_uv2"
echo "white_uv2 = $&white_uv2"
.endc
.end
