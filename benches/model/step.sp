* GRIVA model bench: 0.5 V output step up and down on the transistors

.include @HEADER@
.include @NETLIST@
.include @LINE@

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vsrc src 0 pwl(0 0.275 1u 0.275 1.002u 0.525 3u 0.525 3.002u 0.275)
Rsrc src vin 1k
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xcore vin fb vout iref pd vdd 0 griva_opamp
* gain 2: g4 low through a standard cell's output resistance
Vg4 g4drive 0 0
Rg4 g4drive g4 2k
Xfeedback vout fb g4 vdd 0 griva_feedback
Xline vout fb 0 griva_line
Cload vout 0 3p

.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
save v(vout)
tran 0.5n 5u 0 0.5n
write transistor_step.raw v(vout)
.endc
.end
