* griva_feedback: res_high_po divider with gain-2 and gain-4 taps to the inverting input

.subckt griva_feedback out inn g4 vdd vss

* divider
* Rf = Rg = 9 kOhm as four 4.5 kOhm units, each two 2.25 kOhm halves in series, drawn
* A B C D D C B A in one row so that both taps share one centroid.
* 9 kOhm and not 10: the poly's capacitance on the taps raises the noise gain near the top of the
* band, and 10 kOhm left dynamic_range_g4 at 66.09 dB on the schematic (18 kOhm in all: 66.25 dB).
* Half: res_high_po_5p73 at l=38.43 is 2250 Ohm at tt (58.7 Ohm of heads, 56.65 Ohm/um).
* Mismatch of a half from the kit's two terms: body 2.06 %um / sqrt(5.73 x 38.43) = 0.139 % of
* 2191 Ohm, heads 6.3 % / sqrt(5.73) of 58.7 Ohm, together 3.4 Ohm or 0.152 %. The gain-4
* ratio (two halves against six) is then 0.124 %, or 0.0037 of gain 4, and gain 2 0.0011.
* Centring: the half at out is 0.82 um longer (46 Ohm), which takes out the finite-gain error
* (0.22 % at gain 4, 3.9911 at tt, transfer bench on the extracted core), so the mean of the
* 30 samples sits near 4.000 at gain 4 and 2.002 at gain 2.
XRf1a out rf1m vss sky130_fd_pr__res_high_po_5p73 l=39.25
XRf1b rf1m rfm vss sky130_fd_pr__res_high_po_5p73 l=38.43
XRf2a rfm rf2m vss sky130_fd_pr__res_high_po_5p73 l=38.43
XRf2b rf2m fb vss sky130_fd_pr__res_high_po_5p73 l=38.43
XRg1a fb rg1m vss sky130_fd_pr__res_high_po_5p73 l=38.43
XRg1b rg1m rgm vss sky130_fd_pr__res_high_po_5p73 l=38.43
XRg2a rgm rg2m vss sky130_fd_pr__res_high_po_5p73 l=38.43
XRg2b rg2m vss vss sky130_fd_pr__res_high_po_5p73 l=38.43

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

.ends griva_feedback
