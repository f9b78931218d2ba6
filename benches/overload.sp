* GRIVA overload: the input held above full scale, output at its upper wall, then back to 1.0 V out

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

* source: twice the input that gives 1.0 V out, back to that input at 3 us with a 2 ns edge
.param vback = {g4 > 0.5 ? 0.25 : 0.5}
Vsrc src 0 pwl(0 {2 * vback} 3u {2 * vback} 3.002u {vback})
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
write overload.raw v(vout)
.endc
.end
