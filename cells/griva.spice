* griva: ADC driver, core and divider with gain-2 and gain-4 taps

.subckt griva vin vout iref g4 vdd vss
Xcore vin inn vout iref vdd vss griva_opamp
Xfeedback vout inn g4 vdd vss griva_feedback
.ends griva
