* griva_feedback, extracted by Magic
.subckt griva_feedback out inn g4 vdd vss
X0 out rfm vss sky130_fd_pr__res_high_po_5p73 l=39.25
X4 rfm rgm vss sky130_fd_pr__res_high_po_5p73 l=38.43
X1 inn g4 rgm vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X2 rgm vss vss sky130_fd_pr__res_high_po_5p73 l=38.43
X3 g2 g4 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Cw0 out vss 1e-15
Cw1 inn vss 1e-15
Cw2 g4 vss 1e-15
Cw3 inn rgm 1.8e-15
Cw4 rgm vss 6e-15
Cw5 rfm vss 8e-15
Cw6 out rfm 1.4e-16
.ends griva_feedback
