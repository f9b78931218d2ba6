* GRIVA model bench: static transfer of the model in the gain-of-2 loop

.include @HEADER@
.include @NETLIST@
.include @LINE@

.model griva_model griva_opamp_model @PARAMETERS@
Vsrc src 0 dc 0.40
Rsrc src vin 1k
Nop vin fb vout 0 griva_model
Vdd vdd 0 {vdd}
* gain 2: g4 low through a standard cell's output resistance
Vg4 g4drive 0 0
Rg4 g4drive g4 2k
Xfeedback vout fb g4 vdd 0 griva_feedback
* the model has no iref or pd, so the line's loads on them go to ground
Xline vin vout fb 0 g4 0 vdd 0 griva_line
Cload vout 0 3p

.options reltol=1e-9 vntol=1e-12 abstol=1e-15
.control
pre_osdi @OSDI@
set num_threads=1
save v(vout)
dc Vsrc 0.15 0.65 @INPUT_STEP@
write model_transfer.raw v(vout)
.endc
.end
