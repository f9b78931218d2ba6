* GRIVA model bench: 0.5 V output step up and down at either gain on the transistors

.include @HEADER@
.include @NETLIST@
.include @LINE@

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vsrc src 0 pwl(0 @VLOW@ 1u @VLOW@ 1.002u @VHIGH@ 3u @VHIGH@ 3.002u @VLOW@)
Rsrc src vin 1k
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xcore vin fb vout iref pd vdd 0 griva_opamp
* g4 through a standard cell's output resistance: low for gain 2, at vdd for gain 4
Vg4 g4drive 0 @G4@
Rg4 g4drive g4 2k
Xfeedback vout fb g4 vdd 0 griva_feedback
Xline vin vout fb iref g4 pd vdd 0 griva_line
Cload vout 0 3p

.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
save v(vout)
tran 0.5n 5u 0 0.5n
write transistor_step.raw v(vout)
.endc
.end
