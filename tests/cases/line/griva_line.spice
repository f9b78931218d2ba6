* griva_line: the wires between the core and the divider, estimated

.subckt griva_line vin vout inn iref g4 pd vdd vss
Cwout vout vss 10f
Cwinn inn vss 30f
Cwin vin vss 0.5f
.ends griva_line
