* griva_stage2: NMOS common source, PMOS load, Miller compensation

.subckt griva_stage2 o1 out vbp pd vdd vss

* common source
* W/L of 3200 sets Vgs6, and so o1, near the mirror's Vgs at 255 uA, so both pair drains sit
* alike with headroom at the 0.15 V input and their second harmonics cancel; moved with the
* mirror and the tail, never alone, since each alone made THD worse; short channel for a high p2
XM6 out o1 vss vss sky130_fd_pr__nfet_01v8 w=1600 l=0.5 nf=40 ad=232 as=243.6 pd=1611.6 ps=1692.18

* current-source load
* 17 fingers of the bias unit (255 uA); wide for a Vsd,sat near 0.3 V at ss_hot with the output at 1.3 V
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=510 l=1 nf=17 ad=78.3 as=78.3 pd=545.2 ps=545.2

* Miller compensation
* Cc from four equal MIM units (1.42 pF each) for 70 degrees at ff_cold, with room for the wiring
* that extraction adds; Rz near 1.3 / gm6 keeps the zero in the left half-plane
XRz o1 zc vss sky130_fd_pr__res_high_po_5p73 l=3.3
XCc1 zc out sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCc2 zc out sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCc3 zc out sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCc4 zc out sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5

* power-down clamp
* Holds o1 at vss in power-down, so M6 is off and the output falls through the divider. Minimum
* size, since its drain sits on o1, where every femtofarad costs open-loop unity gain.
XSo1 o1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends griva_stage2
