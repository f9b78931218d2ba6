* GRIVA noise density: output noise spectrum from 1 kHz to 10 MHz, written for the datasheet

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

setplot noise1
write noise_density.raw onoise_spectrum inoise_spectrum

setplot noise2
let vn_uv = onoise_total * 1e6
echo "output_noise_uv = $&vn_uv"
.endc
.end
