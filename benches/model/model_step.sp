* GRIVA model bench: 0.5 V output step up and down at either gain on the model

.include @HEADER@
.include @NETLIST@
.include @LINE@

.model griva_model griva_opamp_model @PARAMETERS@
Vsrc src 0 pwl(0 @VLOW@ 1u @VLOW@ 1.002u @VHIGH@ 3u @VHIGH@ 3.002u @VLOW@)
Rsrc src vin 1k
Nop vin fb vout 0 griva_model
Vdd vdd 0 {vdd}
* g4 through a standard cell's output resistance: low for gain 2, at vdd for gain 4
Vg4 g4drive 0 @G4@
Rg4 g4drive g4 2k
Xfeedback vout fb g4 vdd 0 griva_feedback
* the model has no iref or pd, so the line's loads on them go to ground
Xline vin vout fb 0 g4 0 vdd 0 griva_line
Cload vout 0 3p

.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
pre_osdi @OSDI@
set num_threads=1
save v(vout)
tran 0.5n 5u 0 0.5n
write model_step.raw v(vout)
.endc
.end
