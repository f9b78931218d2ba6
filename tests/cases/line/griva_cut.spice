* griva, extracted by Magic
.subckt griva vin vout iref g4 pd vdd vss
X0 xcore_o1 vin xcore_xstage1_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X1 xcore_xstage1_mir inn xcore_xstage1_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X2 vout xcore_o1 vss vss sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.29 as=5.8 ps=40.29 w=40 l=0.5
X3 iref iref vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X4 iref pd vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 vout net_236_885_50_635 vss sky130_fd_pr__res_high_po_5p73 l=39.25
X9 net_236_885_50_635 xfeedback_rgm vss sky130_fd_pr__res_high_po_5p73 l=38.43
X6 inn g4 xfeedback_rgm vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X7 xfeedback_rgm vss vss sky130_fd_pr__res_high_po_5p73 l=38.43
X8 xfeedback_g2 g4 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Cw0 inn vin 5.2e-15
Cw1 inn xcore_o1 1.5e-15
