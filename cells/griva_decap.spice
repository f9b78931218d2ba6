* griva_decap: gate capacitance from the PMOS bias line vbp to vdd

.subckt griva_decap vbp vdd

* The output step kicks vbp through M7's gate-drain capacitance, and the tail node through the
* tail's, and vbp then recovers slowly, so the step overshot its 0.1 percent band at tt. About
* 10 pF to vdd holds vbp still. pfet_01v8 at the bias's Vsg gives 70 to 80 percent of its oxide
* capacitance (6.5 pF at ff_hot for 1200 um2), so 1800 um2 of gate.
XMdecap vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=450 l=4 nf=25 ad=67.86 as=67.86 pd=475.54 ps=475.54

.ends griva_decap
