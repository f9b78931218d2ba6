* griva_line: the wires between the core and the divider, estimated until griva/line.py writes them from the macro's extraction

.subckt griva_line vin vout inn iref g4 pd vdd vss

* estimated wire loads
* vout runs from stage 2's output to the divider's top unit and the load; inn from the divider's
* taps back to the pair, the longer of the two.
Cwout vout vss 10f
Cwinn inn vss 30f

.ends griva_line
