* GRIVA macro_step: the gain-4 step on the whole extracted macro, 0.7 to 1.2 V and back, 0.1 percent settling

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_opamp.spice
.include ../cells/griva.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u

* gain 4 through a standard cell's output resistance
Vg4 g4drive 0 {vdd}
Rg4 g4drive g4 2k

* 0.175 to 0.3 V in at 1 us and back at 3 us, 2 ns edges
Vsrc src 0 pwl(0 0.175 1u 0.175 1.002u 0.3 3u 0.3 3.002u 0.175)
Rsrc src vin 1k

* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k

* The macro's extraction carries the line between the blocks, so no griva_line here.
Xdut vin vout iref g4 pd vdd 0 griva
Cload vout 0 3p

.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
save v(vout)
tran 0.5n 5u 0 0.5n
write macro_step.raw v(vout)
.endc
.end
