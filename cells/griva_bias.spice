* griva_bias: wide-swing cascoded bias from the 10 uA reference

.subckt griva_bias iref vbn vbnc vbp vbpc pd vdd vss

* reference input
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS reference branch
* Fed from a plain mirror of the reference, never from vbn, so the bias has no zero-current state.
* MP1 is one finger of the tail and of the stage-2 load at 15 uA; MP2 holds its Vsd near theirs
XMpfeed vbp iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMP2 vbp vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMP1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* PMOS cascode bias
* Twenty times the current density of MP1 (5 uA on W/L 0.5 against 15 uA on W/L 30), so vbpc
* sits about one overdrive below vbp
XMpcfeed vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP6 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS reference branch
XMP3 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP4 vbn vbpc n3 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2 vbn vbnc n2 vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN1 n2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS cascode bias
XMP5 n5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP5c vbnc vbpc n5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN5 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
* pd high pulls vbp and vbpc to vdd, which turns off every PMOS source, the tail and M7, and vbn and
* vbnc to vss; iref goes to vss, so the host's reference source keeps its compliance and the feed
* devices turn off. Small and at minimum length, for the least capacitance and leakage on the bias
* lines; the driver then draws 0.45 nA at tt and 0.16 uA at ff_hot in power-down (schematic,
* pd_current bench), and wakes to 0.1 % within 0.73 us (wake bench).
XSvbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSvbpc vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSvbnc vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSiref iref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pd inverter
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends griva_bias
