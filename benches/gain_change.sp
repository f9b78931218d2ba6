* GRIVA gain change: gain 2 to 4 and back at 0.30 V in, settling to 0.1 percent of the new output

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

* gain select: 1 ns edges at 2 us (to gain 4) and 4 us (back to gain 2) through a standard cell's
* output resistance
Vg4 g4drive 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
Rg4 g4drive g4 2k

* source: 0.30 V through 1 kOhm, 0.6 V out at gain 2 and 1.2 V at gain 4
Vsrc src 0 0.30
Rsrc src vin 1k
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xdut vin vout iref g4 pd vdd 0 griva
Xline vin vout xdut.inn iref g4 pd vdd 0 griva_line
Cload vout 0 3p

.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
save v(vout) v(g4)
tran 0.5n 6u 0 0.5n
write gain_change.raw v(vout) v(g4)
.endc
.end
