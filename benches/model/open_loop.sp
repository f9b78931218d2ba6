* GRIVA model fit: open-loop gain of the core with the divider and 3 pF on its output, at an input level set by the bench

.include @HEADER@
.include @NETLIST@
.include @LINE@

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vinp inp 0 dc @VIN@ ac 1
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xcore inp inn out iref pd vdd 0 griva_opamp
* gain 2: g4 low through a standard cell's output resistance
Vg4 g4drive 0 0
Rg4 g4drive g4 2k
Xfeedback out fb g4 vdd 0 griva_feedback
Xline inp out fb iref g4 pd vdd 0 griva_line
Cload out 0 3p

* The divider closes the loop at DC only, so the output sits at 0.80 V.
Rservo fb inn 1g
Cservo inn 0 1

.control
set num_threads=1
save v(out)
ac dec 20 1 1g
write open_loop.raw v(out)
.endc
.end
