* griva_opamp, extracted by Magic
.subckt griva_opamp inp inn out iref pd vdd vss
X0 o1 inp xstage1_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X1 xstage1_mir inn xstage1_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X2 out o1 vss vss sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.29 as=5.8 ps=40.29 w=40 l=0.5
X3 iref iref vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X4 iref pd vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 inn inp 5e-15
Cw1 inn o1 1.1e-15
Cw2 inn vss 3e-15
Cw3 inp vss 2e-15
Cw4 out vss 2e-15
Cw5 inn out 5e-16
Cw6 iref vss 6e-15
Cw7 o1 vss 1e-13
Cw8 vdd vss 1e-15
Cw9 pd vss 5e-16
.ends griva_opamp
