* GRIVA startup: supply and reference ramped together in 1 us, input held at 0.40 V

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_line.spice
.include ../cells/griva_opamp.spice
.include ../cells/griva.spice

Vdd vdd 0 pwl(0 0 1u {vdd})
Iref vdd iref pwl(0 0 1u 10u)
Vsrc src 0 0.40
Rsrc src vin 1k
* gain 2: g4 low through a standard cell's output resistance
Vg4 g4drive 0 0
Rg4 g4drive g4 2k
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xdut vin vout iref g4 pd vdd 0 griva
Xline vin vout xdut.inn iref g4 pd vdd 0 griva_line
Cload vout 0 3p

.control
save v(vout)
tran 5n 20u uic
write startup.raw v(vout)
.endc
.end
