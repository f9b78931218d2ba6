* GRIVA model fit: 1 V output steps in the gain-of-2 loop for the slew rate

.include @HEADER@
.include @NETLIST@
.include @LINE@

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vsrc src 0 pwl(0 0.15 1u 0.15 1.002u 0.65 3u 0.65 3.002u 0.15)
Rsrc src vin 1k
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xcore vin fb out iref pd vdd 0 griva_opamp
* gain 2: g4 low through a standard cell's output resistance
Vg4 g4drive 0 0
Rg4 g4drive g4 2k
Xfeedback out fb g4 vdd 0 griva_feedback
Xline vin out fb iref g4 pd vdd 0 griva_line
Cload out 0 3p

.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
save v(out)
tran 0.5n 5u 0 0.5n
write slew.raw v(out)
.endc
.end
