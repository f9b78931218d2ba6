* griva: ADC driver, core and divider with gain-2 and gain-4 taps

* The line between the two blocks is in griva_line, beside griva in every deck, because the
* macro's LVS fails on ideal capacitors.
.subckt griva vin vout iref g4 pd vdd vss
Xcore vin inn vout iref pd vdd vss griva_opamp
Xfeedback vout inn g4 vdd vss griva_feedback
.ends griva
