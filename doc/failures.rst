Design failures
===============

Each note is a failure met while building the driver, with its cause and the fix. Notes 1 to 5 come from the first cut, and their figures are from the schematic of that time, from `signoff sim signoff/griva.toml BENCH --corner CORNER` runs of the bench named. The later notes name their own runs, and say whether a figure comes from the schematic or the extracted core.

1. Output stuck at the supply
-----------------------------

The first transfer run at tt held the output at 1.78 V for every input. The pair had the non-inverting input on the mirror's diode side. With an NMOS mirror load and an inverting second stage, that side is the inverting input, so the loop was positive. The inputs were swapped: inn drives the diode side and inp the o1 side.

2. Bias reference device in triode
----------------------------------

The tail carried 76 uA instead of 60 uA at tt. MP1, the reference device on vbp, had a Vsd of 92 mV against a Vdsat of 134 mV, because the cascode bias device MP6 ran at too low a current density and MP2's body effect took the rest. MP6 went from W/L 2 to W/L 0.5, which gives MP1 about 0.3 V of Vsd.

3. Pair out of saturation at the 0.15 V input
---------------------------------------------

At ff_hot the end-point gain was 1.987 and THD -51.6 dBc. With its n-well on the common source, pfet_01v8_lvt has a threshold of only 0.23 V at ff_hot. A PMOS in strong inversion stays saturated only while its drain is less than |Vth| above its gate, so with the gate at 0.15 V the drains had to stay below about 0.38 V, while the mirror and M6 held them at 0.53 and 0.56 V. The plan's condition took Vdsat of the pair as 0.1 V, which is only true in weak inversion.

The pair's n-well was tied to vdd instead. At the 0.15 V input at ff_hot the source is 1.15 V below vdd and the body effect raises |Vth| from 0.23 to 0.50 V. The top of the range binds at ss_cold, where the source sits only 0.25 V below vdd at the 0.65 V input, so the threshold moves little there and the tail keeps 149 mV of margin. M6 went from W/L 1000 to 2000 (1000/0.5) to bring Vgs6 down to 0.51 V at ff_hot. The end-point gain at ff_hot is now 1.999 and THD -71.4 dBc.

4. Mirror noise over the budget
-------------------------------

The output noise at tt was 165 uVrms (66.6 dB) with the pair at W/L 20. The pair ran in strong inversion with gm1 of 0.26 mS, while the weak-inversion mirror had gm3 of 0.79 mS, so the mirror's thermal noise, referred to the input by gm3 / gm1, dominated. The pair went to W/L 80 (80/1), which raises gm1 and brings the noise to 126 uVrms at tt and the dynamic range to 67.2 dB at ss_hot. The mirror is still the largest source, so it is where more noise margin would come from.

5. Miller capacitor fault not caught
------------------------------------

With Cc built from two 1.46 pF units, the phase margin was 74.6 degrees at ff_cold, and 60.3 degrees with one unit left off, so the slip passed the 55 degree row. The units went to 0.97 pF each, which puts the design at the budget's 65 to 70 degree target. The phase margin is now 67.1 degrees at ff_cold (48.8 with one unit off), settling at ss_hot improved from 113 to 76 ns, and the dynamic range at ss_hot went from 67.7 to 67.2 dB because of the wider loop bandwidth.

6. Dynamic range margin
-----------------------

With the first cut the dynamic range at ss_hot was 67.2 dB, and the NMOS mirror carried 91 % of the output noise power at 1 kHz and 78 % at 100 kHz. Over the whole band (the share_band figures of the noise_shares bench) the mirror carried 57 %, the divider and source most of the rest and the pair 15 %. The mirror runs in weak inversion to keep the pair saturated at the 0.15 V input, so its gm is larger than the pair's, and neither a lower mirror W/L nor a shorter mirror can be had without losing that headroom.

We doubled stage 1 instead. The tail went to eight fingers of the bias unit (120 uA), the pair to W/L 160 and the mirror to W/L 240, so every current density, and with it every headroom figure, stays where it was. The pair's gm doubles and the mirror's gm doubles with it, so both thermal terms fall by half referred to the input, and the wider mirror halves its flicker term too. Cc then sets the crossover again. Each attempt is from `signoff sim signoff/griva.toml noise --corner ss_hot` and `loop --corner ff_cold` on the schematic.

=======  ================================  =============  ================  ================
Attempt  Cc                                DR at ss_hot   PM at ff_cold     Settling, ss_hot
=======  ================================  =============  ================  ================
1        2 units of 30 x 30 um, 3.64 pF    69.24 dB       61.1 deg          63.9 ns
2        4 units of 24 x 24 um, 4.68 pF    69.46 dB       67.3 deg          63.0 ns
3        4 units of 26 x 26 um, 5.47 pF    69.65 dB       70.6 deg          87.6 ns
=======  ================================  =============  ================  ================

Attempt 1 fell below the 65 to 70 degree target because the doubled pair adds gate capacitance at the inverting input, which lowers the feedback pole of Rf parallel Rg. The largest MIM unit is 30 x 30 um, so Cc is now four units. We kept attempt 3, which leaves room for the wiring that extraction adds, at 0.78 mW at tt. The 68 dB goal is met with 1.65 dB to spare, and 69.65 dB was measured again with the core extracted. The mirror still carries 47 % of the band's noise and the divider 31 %.

7. Miller capacitor fault not caught
------------------------------------

With Cc sized for the loop, leaving one of the four units off gives 64.2 degrees at ff_cold, which passes the 55 degree row. The earlier fault (one of two 0.97 pF units off) only failed because Cc had been cut to make it fail, which cost 0.5 dB of dynamic range. We kept the design and planted another slip in the compensation: the joined bottom plates strapped to the vss rail instead of the output. Cc then loads o1 to ground without the Miller effect, and the phase margin is negative at every corner (-9.4 degrees at ff_cold on the extracted core).

8. Pair out of saturation at the fs_hot crossing
------------------------------------------------

The crossing runs (``make crossings``) put the pair 55 mV out of saturation at the 0.15 V input at fs_hot (fast PMOS, slow NMOS, 1.71 V, 105 C), and THD there is -55.4 dBc against the -66 dBc row. With its n-well on vdd the pair's threshold is 0.41 V, so with the gate at 0.15 V its drains must stay below about 0.51 V once its Vdsat is counted, while the slow mirror and M6 hold them at Vgs3 = 0.560 V and Vgs6 = 0.556 V. At ff_hot the same drains sit near 0.51 V, which is why the sign-off corners pass with 66 mV to spare. Each attempt below is from `signoff sim benches/crossings.toml icmr thd --corner fs_hot --schematic`.

=======  ===========================================  =======================  =============
Attempt  Change                                       Pair margins at 0.15 V   THD at fs_hot
=======  ===========================================  =======================  =============
0        none                                         -55 and -49 mV           -55.4 dBc
1        pair at L = 2 um, W/L kept                   -46 and -41 mV           -56.7 dBc
2        mirror at L = 2 um, W/L kept                 -16 and -49 mV           -40.3 dBc
3        mirror at L = 2 um and M6 at 2000/1          -25 and -17 mV           -54.8 dBc
=======  ===========================================  =======================  =============

A shorter pair (L = 0.5 um) was worse (-138 mV), because the threshold rolls off. Longer NMOS channels lower Vgs by only 20 to 40 mV, and attempt 3 also took the phase margin at ff_cold down to 54.5 degrees, because M6's gate capacitance grows fourfold. The miss is set by the topology: a PMOS pair loaded directly by an NMOS mirror and an NMOS common source needs Vgs of the NMOS below the input plus the PMOS threshold. Sizes move that by tens of millivolts, and fs_hot needs about 80 mV. The design therefore stays as it was. The fs corners are not among the sign-off corners, and the case is listed in the crossings record rather than made a row. A folded or level-shifted first stage would mend it, and that is a change of architecture that needs its own review.

9. Inputs open in the first LVS of the core
-------------------------------------------

The first `signoff run signoff/griva_opamp.toml` found inp and inn with no gate on them, although each block had passed LVS alone. The top script joined the met2 input stubs to their met3 lines with a via2 box of the cut's own size (0.2 um). Magic draws a contact as its whole landing and cuts it on output, so a box that small gave no cut at all. The via2 box is now the 0.4 um pad.

10. Gain spread under mismatch and at the fs_cold edge
-----------------------------------------------------

The crossings record holds the incremental gain of the input common-mode sweep and the end-point gain of the transfer bench to the function row's 1.99 to 2.01 V/V, which is stricter than the row itself. Two cases fall outside it.

With 30 mismatch samples at ss_cold, the end-point gain spreads from 1.987 to 2.007 V/V (sigma 0.0049). It comes from the ratio mismatch of the divider's res_high_po units. The op-amp's own mismatch moves its offset and not its gain, and with a loop gain near 1000 its share of the gain error is far below 0.1 %. The function row is taken on the nominal sample and holds there (1.998), and the offset row already counts the same ratio error at the 0.40 V input. Three sigma is 0.74 % of the gain of 2, so a gain within 0.5 % at three sigma would take units of about twice the area. We leave the divider as it is until it is drawn, and this figure is the one to meet then.

At the fs_cold crossing the incremental gain dips to 1.987 at the 0.15 V input, where the pair's Vsd comes within 89 mV of its Vdsat and its output resistance falls. The end-point gain there is 1.997 and THD -69.4 dBc, so no row is missed. It is the milder side of note 8.

Wiring after extraction
-----------------------

The extracted core (from `signoff run signoff/griva.toml`, which simulates the netlist that Magic extracts with parasitics "c") adds about 200 fF to o1, 260 fF to zc and 640 fF to out. On o1, 75 fF goes to vss, 52 fF to out and 33 fF to the mirror node. On zc, 254 fF goes to out and acts as 5 % more Cc. It matches Magic's met4 over met3 coupling across the Miller plates, counted beside the MIM model. We have not confirmed that, and we keep it as the safer figure. On out, 210 fF goes to vss and 85 fF to vdd, beside the 3 pF load. The table compares the worst corner of each row, from `signoff sim signoff/griva.toml thd step loop noise --schematic` against `signoff run signoff/griva.toml`, both with the divider on the schematic.

====================  ===================  ========================
Row                   Schematic            Extracted core
====================  ===================  ========================
thd                   -71.36 dBc, ff_hot   -71.51 dBc, ff_hot
settling              87.7 ns, ss_hot      92.9 ns, ff_hot
phase_margin          70.7 deg, ff_cold    69.9 deg, ff_cold
dynamic_range         69.65 dB, ss_hot     69.65 dB, ss_hot
====================  ===================  ========================

The extra Cc and the load on o1 cost under a degree of phase margin. Settling moved most on the rising edge, from 63 to 85 ns at tt and from 76 to 93 ns at ff_hot. The extracted output overshoots by 0.59 mV at 80 ns after the edge at tt, just outside the 0.5 mV band, where the schematic peaks at 0.16 mV, so the count runs on to the end of that small overshoot. Adding the largest extracted capacitances to the schematic one at a time (zc to out, out to vss, o1, the mirror and tail nodes, vbp to out) moved the tt settling by at most 6 ns, so no single node explains it, and we left it there with 157 ns of margin. THD and noise are set by the pair's headroom and the mirror, which the wiring does not touch.
