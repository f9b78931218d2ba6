* GRIVA noise_shares: output noise from 1 kHz to 10 MHz and the share of each device, schematic only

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

* share of the output noise power at 1 kHz and 100 kHz (points 0 and 40) and over the band, device
* by device in the signal path, and the divider, tap switches, source and bias as groups
setplot noise1
let total = onoise_spectrum^2
let m1 = onoise.m.xdut.xcore.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt^2
let m2 = onoise.m.xdut.xcore.xstage1.xm2.msky130_fd_pr__pfet_01v8_lvt^2
let m3 = onoise.m.xdut.xcore.xstage1.xm3.msky130_fd_pr__nfet_01v8^2
let m4 = onoise.m.xdut.xcore.xstage1.xm4.msky130_fd_pr__nfet_01v8^2
let tail = onoise.m.xdut.xcore.xstage1.xmtail.msky130_fd_pr__pfet_01v8^2
let m6 = onoise.m.xdut.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8^2
let m7 = onoise.m.xdut.xcore.xstage2.xm7.msky130_fd_pr__pfet_01v8^2
let rz = onoise_r.xdut.xcore.xstage2.xrz.x0.rbody^2 + onoise_r.xdut.xcore.xstage2.xrz.x0.rhead^2
let feedback_rf = onoise_r.xdut.xfeedback.xrf1a.x0.rbody^2 + onoise_r.xdut.xfeedback.xrf1a.x0.rhead^2 + onoise_r.xdut.xfeedback.xrf1b.x0.rbody^2 + onoise_r.xdut.xfeedback.xrf1b.x0.rhead^2 + onoise_r.xdut.xfeedback.xrf2a.x0.rbody^2 + onoise_r.xdut.xfeedback.xrf2a.x0.rhead^2 + onoise_r.xdut.xfeedback.xrf2b.x0.rbody^2 + onoise_r.xdut.xfeedback.xrf2b.x0.rhead^2
let feedback_rg = onoise_r.xdut.xfeedback.xrg1a.x0.rbody^2 + onoise_r.xdut.xfeedback.xrg1a.x0.rhead^2 + onoise_r.xdut.xfeedback.xrg1b.x0.rbody^2 + onoise_r.xdut.xfeedback.xrg1b.x0.rhead^2 + onoise_r.xdut.xfeedback.xrg2a.x0.rbody^2 + onoise_r.xdut.xfeedback.xrg2a.x0.rhead^2 + onoise_r.xdut.xfeedback.xrg2b.x0.rbody^2 + onoise_r.xdut.xfeedback.xrg2b.x0.rhead^2
let feedback = feedback_rf + feedback_rg
let switches = onoise.m.xdut.xfeedback.xs2.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xfeedback.xs4.msky130_fd_pr__nfet_01v8^2
let source = onoise_rsrc^2
let bias = total - m1 - m2 - m3 - m4 - tail - m6 - m7 - rz - feedback - switches - source
let last = length(total) - 1
let total_band = integ(total)
foreach group m1 m2 m3 m4 tail m6 m7 rz feedback switches source bias
  let part = $group
  let share_1k = 100 * part[0] / total[0]
  let share_100k = 100 * part[40] / total[40]
  let part_band = integ(part)
  let share_band = 100 * part_band[last] / total_band[last]
  echo "share_1k_pct_$group = $&share_1k"
  echo "share_100k_pct_$group = $&share_100k"
  echo "share_band_pct_$group = $&share_band"
end
let density_1k = onoise_spectrum[0] * 1e9
let density_100k = onoise_spectrum[40] * 1e9
echo "density_1k_nv = $&density_1k"
echo "density_100k_nv = $&density_100k"
.endc
.end
