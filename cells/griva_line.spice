* griva_line: the wires between the core and the divider, estimated until the top cell is drawn

.subckt griva_line out inn vss

* estimated wire loads
* out runs from stage 2's output to the divider's top unit and the load; inn from the divider's
* taps back to the pair, the longer of the two.
Cwout out vss 10f
Cwinn inn vss 30f

.ends griva_line
