* GRIVA step: 0.5 V output step up and down, 0.1 percent settling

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

* 0.5 V output step at 1 us and back at 3 us, 2 ns edges: 0.55 to 1.05 V at gain 2, 0.7 to 1.2 V at gain 4
.param vlow = {g4 > 0.5 ? 0.175 : 0.275}
.param vhigh = {g4 > 0.5 ? 0.3 : 0.525}
Vsrc src 0 pwl(0 {vlow} 1u {vlow} 1.002u {vhigh} 3u {vhigh} 3.002u {vlow})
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
tran 0.5n 5u 0 0.5n
write step.raw v(vout)
.endc
.end
