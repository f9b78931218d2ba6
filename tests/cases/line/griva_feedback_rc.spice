* griva_feedback, extracted by Magic
.subckt griva_feedback out inn g4 vdd vss
X0 out__label9xt0 rfm__label2xt0 vss__label11xt6 sky130_fd_pr__res_high_po_5p73 l=39.25
X4 rfm__label2xt1 rgm__label0xt3 vss__label11xt7 sky130_fd_pr__res_high_po_5p73 l=38.43
X1 inn__label10xt2 g4__label7xt3 rgm__label0xt1 vss__label11xt17 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X2 rgm__label0xt2 vss__label11xt4 vss__label11xt5 sky130_fd_pr__res_high_po_5p73 l=38.43
X3 g2__a_7965_11139t0 g4__label7xt1 vdd__label8xt1 vdd__label8xt0 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Rw0 out out__label9xt0 4.99202
Rw1 inn inn__label10xn1 1.45967
Rw2 inn__label10xn1 inn__label10xt2 35.4104
Rw3 rgm rgm__label0xn0 0.547375
Rw4 rgm__label0xn0 rgm__label0xt3 3.62077
Rw5 rgm__label0xn0 rgm__label0xt2 3.0739
Rw6 rgm__label0xt3 rgm__label0xt1 88.6867
Rw7 g4 g4__label7xn0 1.01925
Rw8 g4__label7xn0 g4__label7xt3 1025.5
Rw9 g4__label7xn0 g4__label7xt1 557.005
Rw10 vdd vdd__label8xt1 207.05
Rw11 vdd vdd__label8xt0 373.118
Rw12 vss vss__label11xt0 1.2
Rw13 rfm rfm__label2xt0 5.98327
Rw14 rfm rfm__label2xt1 5.98327
Cw0 out__label9xt0 vss 4e-16
Cw1 out vss 6e-16
Cw2 inn__label10xn1 vss__label11xt0 2.5e-16
Cw3 inn__label10xt2 vss 7.5e-16
Cw4 g4__label7xn0 vss 1e-15
Cw5 inn__label10xn1 rgm__label0xt3 8e-16
Cw6 inn rgm__label0xn0 1e-15
Cw7 rgm__label0xt3 vss 6e-15
Cw8 rfm__label2xt0 vss 3e-15
Cw9 rfm__label2xt1 vss__label11xt0 5e-15
Cw10 out__label9xt0 rfm__label2xt1 1.4e-16
.ends griva_feedback
