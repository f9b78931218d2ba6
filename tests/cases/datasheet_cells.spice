* The cells of bench case
* griva_opamp, extracted by Magic
.subckt griva_opamp inp inn out iref vdd vss
R1 inp out 1k
.ends griva_opamp
* griva_feedback
.subckt griva_feedback out fb vss
R1 out fb 10k
.ends griva_feedback
