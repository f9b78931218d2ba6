* GRIVA wake: pd high from the start, falling at 10 us with a 1 ns edge, input at 0.40 V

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
Vsrc src 0 0.40
Rsrc src vin 1k
* gain 2: g4 low through a standard cell's output resistance
Vg4 g4drive 0 0
Rg4 g4drive g4 2k
* power-down released at 10 us through a standard cell's output resistance
Vpd pddrive 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
Rpd pddrive pd 2k
Xdut vin vout iref g4 pd vdd 0 griva
Xline vin vout xdut.inn iref g4 pd vdd 0 griva_line
Cload vout 0 3p

.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
save v(vout)
tran 2n 20u 0 2n
write wake.raw v(vout)
.endc
.end
