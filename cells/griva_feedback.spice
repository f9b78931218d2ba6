* griva_feedback: res_high_po divider with gain-2 and gain-4 taps to the inverting input

.subckt griva_feedback out inn g4 vdd vss

* divider
* Rf = Rg = 10 kOhm, each two 5 kOhm units of the same 1.41 um width, so the ratio holds over
* process and temperature and the ratio mismatch stays near 0.7 mV at the input
XRf1 out rfm vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRf2 rfm fb vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRg1 fb rgm vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRg2 rgm vss vss sky130_fd_pr__res_high_po_1p41 l=20.5

* tap switches
* Sized at ss_cold and 1.71 V, where the NMOS overdrive at the 0.65 V tap is only about 0.28 V: at
* w=10 l=0.15 the on-resistance there is 273 Ohm (101 Ohm at the 0.325 V tap of gain 4), from an
* operating-point run of the device alone. With the inverting input's 250 to 280 fF that is a pole
* near 2 GHz, far above the 8 MHz crossover, and its noise is 0.7 % of the band's noise power at
* gain 4 (noise_shares, ss_hot). Shortest channel for the least channel charge on inn at a gain
* change; two fingers to halve the drain area on inn. The switches carry only the input's
* capacitive current, so no PMOS half is needed.
XS2 fb g2 inn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XS4 rgm g4 inn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* gate drive
* A local inverter gives XS2 the complement of g4. Minimum length, and the PMOS twice the NMOS for
* edges alike; it drives only the gate of XS2 (about 15 fF), so its edges are far shorter than the
* 1 ns edge of the g4 line.
XMinvn g2 g4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvp g2 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
* Estimates until the divider is drawn and extracted; inn is the longest net, the line from the
* divider's taps to the core's inverting input.
Cwout out vss 10f
Cwrfm rfm vss 5f
Cwfb fb vss 8f
Cwrgm rgm vss 8f
Cwinn inn vss 30f
Cwg g4 vss 5f

.ends griva_feedback
