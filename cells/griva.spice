* griva: gain-of-2 ADC driver, core and divider

.subckt griva vin vout iref vdd vss
Xcore vin fb vout iref vdd vss griva_opamp
Xfeedback vout fb vss griva_feedback
.ends griva
