* griva_stage1: PMOS input pair with NMOS mirror load

.subckt griva_stage1 inp inn o1 vbp vdd vss

* tail
* Single device on vbp, nine fingers of the bias unit, so 135 uA: gm1 for the open-loop unity gain
* at ss_hot once the wider mirror and M6 load o1, and a slew rate near 24 V/us on Cc
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=270 l=1 nf=9 ad=43.5 as=43.5 pd=302.9 ps=302.9

* input pair
* pfet_01v8_lvt, not pfet_01v8: near 60 uA on W/L 160 the standard device needs a Vsg of 1.15 V at
* tt and 1.22 V at ss_cold, so the source would rise above the 1.71 V supply at the 0.65 V input.
* The pair's own n-well is tied to vdd, not to the common source. Its body effect raises |Vth| by
* about 0.27 V at the 0.15 V input, where the drains need headroom, and little at the 0.65 V input
* at ss_cold, where the source nears vdd and the tail needs it.
* W/L of 160 at 67.5 uA each for gm1 against the mirror's noise
XM1 mir inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XM2 o1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* mirror load
* W/L of 480 at 67.5 uA holds the drains near 0.48 V at ff_hot and 1.71 V, so the pair keeps 75 mV
* over Vdsat at the 0.15 V input (42 mV at W/L 240 and 60 uA) and THD at gain 4 stays below -66 dBc;
* L = 1 um for flicker noise and matching; 30 um fingers in units of two for the ABBA row
XM3 mir mir vss vss sky130_fd_pr__nfet_01v8 w=480 l=1 nf=16 ad=69.6 as=78.3 pd=484.64 ps=545.22
XM4 o1 mir vss vss sky130_fd_pr__nfet_01v8 w=480 l=1 nf=16 ad=69.6 as=78.3 pd=484.64 ps=545.22

.ends griva_stage1
