* griva_feedback: gain-of-2 divider on res_high_po

.subckt griva_feedback out fb vss

* Rf = Rg = 10 kOhm, each two 5 kOhm units of the same 1.41 um width, so the ratio holds over
* process and temperature and the ratio mismatch stays near 0.7 mV at the input
XRf1 out rfm vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRf2 rfm fb vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRg1 fb rgm vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRg2 rgm vss vss sky130_fd_pr__res_high_po_1p41 l=20.5

.ends griva_feedback
