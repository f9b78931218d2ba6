* GRIVA thd: 100 kHz, 1.0 Vpp output, coherent spectrum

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

* through 1 kOhm: 1.0 Vpp on 0.8 V out at gain 2, 0.7 Vpp on 0.95 V at gain 4
.param vcm = {g4 > 0.5 ? 0.2375 : 0.40}
.param vpeak = {g4 > 0.5 ? 0.0875 : 0.25}
Vsrc src 0 sin({vcm} {vpeak} 100k)
Rsrc src vin 1k
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xdut vin vout iref g4 pd vdd 0 griva
Xline vin vout xdut.inn iref g4 pd vdd 0 griva_line
Cload vout 0 3p

.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
save v(vout)
* two periods to settle, four for the spectrum
tran 2n 60u 0 2n
write thd.raw v(vout)
.endc
.end
