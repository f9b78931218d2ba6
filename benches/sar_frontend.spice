* sar_frontend: the converter's sampling front end, a bench fixture behind griva's output
* It is the converter's and not part of griva: a bootstrapped NMOS switch from in to top, the
* 3 pF sampling capacitor on top, and a reset switch that sets top to vreset between samples.
* track high: the switch is closed and top tracks in. reset high: top is tied to vreset.
* The switch is bootstrapped because a transmission gate has a dead band near 0.95 V at ss_cold
* and 1.71 V, where neither of its devices conducts (design review, fourth round, finding 27).

.subckt sar_frontend in top track reset vreset vdd vss

* sampling capacitor
* The converter's 3 pF array, as the specification's load, taken as ideal.
Csample top vss 3p

* sampling switch
* The gate is held near in + vdd while tracking, so the overdrive does not fall with the level.
* w=10: about 150 Ohm at 1.3 V in at ss_cold and 1.71 V, a time constant near 0.5 ns with
* 3 pF, far below the 250 ns track.
XMs in gate top vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* boost capacitor
* 14 x 14 um of the kit's MIM capacitor, about 0.4 pF against some 40 fF on the gate node, so the
* boosted gate keeps about 90 % of vdd above in.
XCb boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* hold: boost_bottom to vss and boost_top to vdd charge the boost capacitor; gate is pulled to
* vss through a cascode whose gate at vdd keeps its drain-source under vdd.
XMbottom boost_bottom trackb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcharge boost_top gate vdd boost_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcascode gate vdd off vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff off trackb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track: hinge low lets boost_top onto gate, and gate puts in on boost_bottom, so gate rides on in.
* The p-devices whose terminals rise above vdd have their n-well on boost_top, the highest node.
XMconnect gate hinge boost_top boost_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow boost_bottom gate in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhinge_up hinge track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhinge_down hinge track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switch
* A transmission gate to the converter's reset level: its source is vss or 1.3 V, where one of its
* devices is fully on, and it has the 750 ns between tracks.
XMreset_n top reset vreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreset_p top resetb vreset vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock inverters
XMtrackb_n trackb track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrackb_p trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMresetb_n resetb reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMresetb_p resetb reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sar_frontend
