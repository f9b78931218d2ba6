* griva_opamp: two-stage Miller op-amp core

.subckt griva_opamp inp inn out iref pd vdd vss
Xbias iref vbn vbnc vbp vbpc pd vdd vss griva_bias
Xstage1 inp inn o1 vbp vdd vss griva_stage1
Xstage2 o1 out vbp pd vdd vss griva_stage2
Xdecap vbp vdd griva_decap
.ends griva_opamp
