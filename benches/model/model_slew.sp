* GRIVA model fit: 1 V output steps of the model in the gain-of-2 loop, to match its slew rate

.include @HEADER@
.include @NETLIST@
.include @LINE@

.model griva_model griva_opamp_model @PARAMETERS@
Vsrc src 0 pwl(0 0.15 1u 0.15 1.002u 0.65 3u 0.65 3.002u 0.15)
Rsrc src vin 1k
Nop vin fb out 0 griva_model
Vdd vdd 0 {vdd}
* gain 2: g4 low through a standard cell's output resistance
Vg4 g4drive 0 0
Rg4 g4drive g4 2k
Xfeedback out fb g4 vdd 0 griva_feedback
* the model has no iref or pd, so the line's loads on them go to ground
Xline vin out fb 0 g4 0 vdd 0 griva_line
Cload out 0 3p

.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
pre_osdi @OSDI@
set num_threads=1
save v(out)
tran 0.5n 5u 0 0.5n
write model_slew.raw v(out)
.endc
.end
