* GRIVA model fit: static transfer in the gain-of-2 loop, input swept past both rails

.include @HEADER@
.include @NETLIST@
.include @LINE@

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vsrc src 0 dc 0.40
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

.options reltol=1e-7 vntol=1e-10 abstol=1e-15
.control
set num_threads=1
save v(vin) v(fb) v(out)
dc Vsrc 0.40 0.86 0.005
write transfer_up.raw v(vin) v(fb) v(out)
dc Vsrc 0.40 0.01 -0.005
write transfer_down.raw v(vin) v(fb) v(out)
.endc
.end
