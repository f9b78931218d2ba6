* GRIVA model fit: capacitances of the inverting input in the gain-of-2 loop

.include @HEADER@
.include @NETLIST@
.include @LINE@

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vsrc src 0 dc 0.40 ac 1
Rsrc src vin 1k
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xcore vin inn out iref pd vdd 0 griva_opamp
Vprobe fb inn 0
* gain 2: g4 low through a standard cell's output resistance
Vg4 g4drive 0 0
Rg4 g4drive g4 2k
Xfeedback out fb g4 vdd 0 griva_feedback
Xline vin out fb iref g4 pd vdd 0 griva_line
Cload out 0 3p

.control
set num_threads=1
save v(vin) v(inn) i(vprobe)
ac dec 10 100k 30meg
write input_capacitance.raw v(vin) v(inn) i(vprobe)
.endc
.end
