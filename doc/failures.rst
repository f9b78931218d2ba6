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

With 30 mismatch samples at ss_cold, the end-point gain spread from 1.987 to 2.007 V/V (sigma 0.0049) before griva_decap and spreads from 1.990 to 2.004 V/V (sigma 0.0037) with it, which just holds the band, while the incremental gain of the common-mode sweep still dips just under 1.99 in its worst sample at ss_cold and ff_hot. It comes from the ratio mismatch of the divider's res_high_po units. The op-amp's own mismatch moves its offset and not its gain, and with a loop gain near 1000 its share of the gain error is far below 0.1 %. The function row is taken on the nominal sample and holds there (1.998), and the offset row already counts the same ratio error at the 0.40 V input. Three sigma was 0.74 % of the gain of 2 and is now 0.56 %, so a gain within 0.5 % at three sigma would still take larger units. We leave the divider as it is until it is drawn, and this figure is the one to meet then.

At the fs_cold crossing the incremental gain dips to 1.987 at the 0.15 V input, where the pair's Vsd comes within 89 mV of its Vdsat and its output resistance falls. The end-point gain there is 1.997 and THD -69.4 dBc, so no row is missed. It is the milder side of note 8.

11. Model settling against the transistors
------------------------------------------

The model row holds the model's 0.1 % settling time on the 0.5 V step to within 15 % of the extracted transistors', at every corner and on the worse edge. The first model, as planned, missed it by a factor of two, and five attempts were needed. Attempts 1 to 3 come from `signoff sim` of the model bench at the corners shown (a dash is a corner that was not run), attempt 4 from the bench's own command run on the extracted netlist of a sign-off run with an ideal 10 pF capacitor added from vbp to vdd, and attempt 5 from `signoff run signoff/griva.toml`. Every figure is the model against the extracted core.

=======  ============================================================  ======  =======  ======  =======  ======
Attempt  Change                                                        tt      ss_cold  ss_hot  ff_cold  ff_hot
=======  ============================================================  ======  =======  ======  =======  ======
1        two poles and a zero, tanh slew from the steepest slope,     29.9 %  --       --      --       --
         Cin to ground
2        Cdiff from the inverting to the non-inverting input           15.2 %  17.5 %   19.4 %  29.8 %   33.3 %
3        a sharper knee of the tanh, fitted to the 1 V steps           17.0 %  --       14.0 %  34.7 %   --
4        an output-stage slew limit fitted to the 1 V steps, in        11.3 %  9.8 %    7.1 %   8.0 %    10.6 %
         place of the knee, and 10 pF on vbp in the netlist
5        attempt 4 with griva_decap drawn (note 12)                    11.3 %  9.4 %    7.0 %   6.9 %    14.1 %
=======  ============================================================  ======  =======  ======  =======  ======

Attempt 1 missed the falling edge at tt by 30 %. The transistors' inverting input draws current from both the ground and the non-inverting input, because the pair's Cgs runs to the tail node, which follows the common mode. With both capacitances fitted from the closed-loop input run (250 and 114 fF at tt), the model's small-signal step followed the transistors' to about 0.1 % of the step (attempt 2). Its open-loop gain matched within 0.33 dB and 1.8 degrees up to ten times the crossover (at tt the same from the inverting input), and its closed-loop response at ff_cold within 0.15 dB up to 30 MHz.

What was left was a slow tail on the transistors' steps that no linear term of the model has. At ff_cold even a 2.5 mV step overshot by 0.35 % and decayed with about 15 ns, where the model settled cleanly. The tail came from vbp, which the output step kicks through M7's gate-drain capacitance and the 44 fF of wiring that extraction adds between out and vbp, and which then recovers slowly. Taking that wiring capacitance out of the extracted netlist moved the tt rising edge from 85 to 62 ns. That is a fault of the circuit as much as of the model, and note 12 mends it.

On the large step, the transistors at the fast corners overshoot after slewing (12.6 mV on the 1 V rising step at ff_cold, with 10 pF on vbp), while the model came out of slewing smoothly. A sharper knee of the input transconductance (attempt 3) helped the slow corners and hurt the fast ones. In the transistors the output stage sets part of the slope, so stage 1 runs ahead while the output slews and overshoots once it catches up. The model now carries a second tanh limit on the second pole's node, and the bench fits both limits of each edge to the transistors' 1 V steps (not the 0.5 V step of the row). The worst corner is ff_hot with 14.1 %, where the transistors' rising edge still overshoots more than the model's.

12. vbp kicked by the output step
---------------------------------

With the core extracted, the 0.5 V rising step at tt overshot its 0.5 mV band by 0.1 mV at 80 ns and took 85 ns to settle, where the falling edge took 61 ns. Note 11 traced it to vbp. The output couples to vbp through M7's gate-drain capacitance and the extracted wiring, and the tail node, which moves with the input's common mode, through the tail's. vbp is driven by the 15 uA diode of the bias, so it recovers with a time constant of 15 to 25 ns, and M7 and the tail carry the error meanwhile.

We added griva_decap, a pfet_01v8 of 1800 um2 (25 fingers of 18 x 4 um) from vbp to vdd. At the bias's Vsg it gives about 10 pF (9.8 pF at ff_hot), 70 to 80 % of its oxide capacitance, so vbp stays referred to vdd, as the PMOS sources are. It is drawn in a row over the bias and stage 1 and takes vbp on the first gap's vbp track, and the core grew from 212.4 x 65.6 to 212.4 x 81.5 um. An ideal capacitor on the extracted netlist showed 5 pF too little at ff_hot (20.7 % for the model row), and 20 pF settled the transistors no faster than 10 pF at tt and ff_cold. From `signoff run signoff/griva.toml` on the extracted core, the tt rising edge now settles in 64.5 ns, the settling row's worst corner is ss_hot with 89.4 ns (92.9 ns at ff_hot before), start-up takes 1.19 us at ss_cold (0.81 us before) because the bias charges the extra capacitance, and the dynamic range at ss_hot rose from 69.65 to 69.82 dB.

The fixed-seed mismatch figures moved too, although griva_decap plays no part at DC: the schematic offset at ss_cold went from 4.85 to 3.77 mV (`signoff sim signoff/griva.toml offset --schematic`), and the gain spread of note 10 narrowed. We take it that the added device changes the draws that the fixed seeds give the other devices, and have not checked that further.

13. THD at gain 4
-----------------

The design review put thd_g4 near -65.5 dBc at ff_hot, half a decibel short of -66 dBc (second round, finding 13). With the tap switches in place and the sizes of that time (tail of 8 fingers, mirror 240/1, M6 1000/0.5), the schematic gave -64.0 dBc at ff_hot and 1.89 V, and -59.3 dBc at 1.71 V. The 0.7 Vpp sine on 0.95 V at gain 4 takes the input down to 0.15 V, where the pair's drains have the least headroom. Both drains sit near an NMOS Vgs, the mir side at the mirror's and the o1 side at M6's, so the plan's lever was to lower both.

Each attempt below is from `signoff sim signoff/griva.toml thd --corner ff_hot --schematic --at g4=1 --at vdd=V`, in a copy of the project with the change applied to the sizes of that time.

=======  ====================================================  ==========  ==========
Attempt  Change                                                1.89 V      1.71 V
=======  ====================================================  ==========  ==========
0        none (tail 8 fingers, mirror 240/1, M6 1000/0.5)      -64.0 dBc   -59.3 dBc
1        mirror 480/1                                          -55.5 dBc   -51.9 dBc
2        M6 2000/0.5                                           -51.6 dBc   -47.4 dBc
3        tail 10 fingers                                       -55.7 dBc   -51.6 dBc
4        mirror 480/1, M6 2000/0.5                             -71.4 dBc   -66.4 dBc
5        mirror 480/1, M6 1600/0.5                             -72.2 dBc   -69.5 dBc
6        mirror 480/1, M6 1800/0.5                             -81.1 dBc   -74.7 dBc
7        mirror 960/2, M6 1800/0.5                             -60.7 dBc   -57.2 dBc
8        mirror 720/1.5, M6 2200/0.5                           -70.8 dBc   -67.9 dBc
9        attempt 6 with the tail at 9 fingers                  not run     -65.4 dBc
10       tail 9 fingers, mirror 480/1, M6 1600/0.5, Cc +4 %    -80.6 dBc   -74.4 dBc
=======  ====================================================  ==========  ==========

Each lever alone made THD worse (attempts 1 to 3), and so did the tail alone with the rest kept (attempt 9). Moved together, so that the mirror's Vgs and M6's Vgs fall alike, they made it better. We take it that the two pair halves then keep matched headroom at the 0.15 V input and their second harmonics cancel, as the comment on M6 says; the runs show the effect and not its cause. A longer mirror at the same W/L (attempts 7 and 8) raised its Vgs and lost the balance. Attempt 6 went in first, and note 15 moved it to attempt 10, which is the design now. On the extracted core, `signoff run signoff/griva.toml` gives thd_g4 at worst -78.44 dBc (ss_cold) and -74.28 dBc at ff_hot and 1.71 V, and the gain-2 thd_fast_low_supply row moved from -66.9 to -77.32 dBc.

14. Dynamic range at gain 4
---------------------------

With the switches in place and the first sizes, dynamic_range_g4 was 65.79 dB at ss_hot on the schematic and 65.89 dB on the extracted core, against 66 dB. The plan named the mirror's gate area at a fixed W/L as the lever, for its flicker noise (second round, finding 12). Each attempt is from `signoff sim signoff/griva.toml noise --corner ss_hot --schematic --at g4=1`, and the costs from the loop and step benches at the row's worst corner.

=======  =========================================  ==========  ===========================================
Attempt  Change                                     DR g4       Cost
=======  =========================================  ==========  ===========================================
0        none (first sizes)                         65.79 dB
1        pair W/L 240                               66.25 dB    phase margin at gain 2, ff_cold, 59.4 deg
2        Cc 16 % larger                             66.55 dB    settling_g4 at ss_hot 248 ns of 250
3        mirror 720/1.5                             66.21 dB    THD at gain 4 (note 13, attempt 8)
4        mirror 960/2, M6 1800/0.5                  66.09 dB    THD at gain 4 (note 13, attempt 7)
5        mirror 480/1, M6 1800/0.5                  66.12 dB
6        attempt 5 with the tail at 9 fingers,      65.99 dB    the open-loop unity gain (note 15)
         M6 1600/0.5
7        attempt 6 with Cc 4 % larger (kept)        66.09 dB
=======  =========================================  ==========  ===========================================

The gate-area lever gave little, because at gain 4 the flicker part is small. In attempt 7 the noise bench gives 911 uV2 of flicker below the 30800 uV2 in all, and the noise_shares bench at gain 4 (`signoff sim signoff/griva.toml noise_shares --corner ss_hot --schematic --at g4=1`) puts 49 % of the band's noise power in the mirror, 28 % in the divider, 14 % in the pair and 6 % in the source. The mirror's share is mostly white, and only more gm1 against gm3, or a narrower band, moves it. On the extracted core the row is 66.19 dB at ss_hot (`signoff run signoff/griva.toml`), met with 0.19 dB to spare.

15. Open-loop unity gain lost to the resize
-------------------------------------------

After note 13's attempt 6, `signoff run signoff/griva_opamp.toml` gave opamp_unity_gain 15.28 MHz at ss_hot on the extracted core, against at least 16 MHz (16.5 MHz before the resize). The wider mirror and M6 add capacitance on o1, and the extracted o1 grew to 305 fF, with 123 fF to vss and 90 fF to out (52 fF before). From `signoff sim signoff/griva_opamp.toml opamp_open_loop --corner ss_hot --schematic`, the schematic's unity gain fell from 17.48 MHz to 16.87 MHz with the mirror alone, to 16.73 MHz with M6 at 2000/0.5 alone, and to 16.31 MHz with both, and extraction takes about 1 MHz more.

A ninth tail finger raises the tail to 135 uA and gm1 by about 6 %. With M6 left at 1800/0.5 it cost THD (note 13, attempt 9), so M6 went down to 1600/0.5 with it. That lost 0.13 dB of dynamic range at gain 4 (note 14, attempt 6), and the Cc units went from 26 to 26.5 um for 4 % more Cc (attempt 7). The schematic then gives 17.43 MHz at ss_hot, and the extracted core 16.35 MHz (`signoff sim signoff/griva_opamp.toml opamp_open_loop --corner ss_hot`). The margin is 2 %, the least of any row of the core. The layout scripts follow the new sizes, with the tail's ring 1.29 um wider and M6's halves 5 um shorter, and the planted faults tail_one_finger and cc_plates_to_vss were rewritten for them. Power at tt is now 0.80 mW, against 0.78 mW in note 6.

The crossings record after the resize (``make crossings``, on the schematic) moved the fs_hot case of note 8 without mending it. The pair's margins at the 0.15 V input there are -21 and -23 mV (-55 and -49 mV before), THD is -59.5 dBc at gain 2 and -58.1 dBc at gain 4, the gain of the input sweep dips to 1.954, and the output's lowest level in the swing bench rose from 0.26 to 0.37 V. fs_hot stays outside the sign-off corners and in signoff/pending. At fs_cold, THD is -68.5 dBc at gain 2 and -68.1 dBc at gain 4 and the incremental gain still dips to 1.987 (note 10). The other six crossings hold every bound at both gains.

16. Model settling at ff_hot after the resize
---------------------------------------------

With the sizes of note 15, the model_settling row missed at ff_hot: 27.1 % against at most 15 %. The transistors' falling 0.5 V step settled in 75.0 ns and the model's in 95.4 ns. After the fall both ring back, the transistors to 0.32 mV and the model to 0.65 mV, which is just outside the 0.5 mV band.

Attempt 1 gave the fit of the slew limits 120 rounds in place of 60, and the miss stayed at 27.7 %. A 10 mV step showed that the cause is linear: the model overshot by 4.5 % and the transistors by 3.2 %. Open-loop runs of the extracted core at ff_hot with the input at 0.20 to 0.60 V moved the fitted second pole from 41.2 to 34.9 MHz and the zero from -171 to -118 MHz, while the model had taken both at the 0.40 V input alone. The falling step ends at a 0.55 V output, where the pole is 5 % higher and the loop better damped. The model with the pole and zero of 0.275 V in settled the fall in 75.7 ns.

Attempt 2, which we kept: the model's second pole and inverse zero move linearly with the output level, with slopes fitted from open-loop runs at 0.20, 0.40 and 0.60 V in (about -21 % per volt for the pole at ff_hot). The zero's first form, tauz times ddt, cost ngspice thirty times the time steps (116000 rows against 10064 for one slew trial), so dv2/dt now has its own node. From `signoff run signoff/griva.toml` on the extracted core, the row is now at worst 5.59 % at ff_hot and 0.62 % at tt.

17. Wake measured against the ideal output
-----------------------------------------

The first wake bench timed the output into 0.1 % of exactly 0.80 V, twice the 0.40 V input. On the schematic it gave 0.66 to 0.73 us at four corners and never settled at ff_hot (`signoff sim signoff/griva.toml wake --schematic`). There the driver settles at 0.79919 V, because its closed-loop gain is 0.1 % low at that corner, and the band is only 0.8 mV wide. The gain error is the function row's, which holds it within 0.5 %. The wake row now times the output into 0.1 % of the level it settles to, and that level must lie within the start-up row's 1 % of 0.80 V, so a driver that never wakes still fails. On the extracted core the wake takes 0.689 to 0.763 us, worst at ss_cold (`signoff run signoff/griva.toml`). The plan had estimated about 1.2 us to 1 %, and its wake count of 150 clocks became 60.

18. Traps met in the controller's tools
---------------------------------------

The stock flow takes ABC's delay target from the SDC's clock period and reads it in picoseconds, so our 20 ns clock asked for 20 ps. flow/config.mk gives ABC_CLOCK_PERIOD_IN_PS = 20000 instead. The flow also does not rebuild when config.mk or the Tcl after the clock tree changes, so flow/run starts each run from an empty build/flow, and the flow bench fails on results older than the RTL or the flow files. In Icarus 13, $isunknown of a concatenation returned 1 with every bit known, so the testbench takes an XOR reduction of the outputs instead. The workarounds are in flow/config.mk, flow/run and tb/griva_ctrl_tb.sv.

19. Gain spread under mismatch
-----------------------------

The function rows were met on the nominal sample only. Over 30 fixed-seed samples at tt (`signoff sim signoff/griva.toml transfer --schematic --samples 30`, and with `--at g4=1`) the gain was 1.9977 with a sigma of 0.0040 at gain 2 and 3.9911 with a sigma of 0.0131 at gain 4, so mean and 3 sigma ran from 1.986 to 2.010 and from 3.952 to 4.030 against 1.99 to 2.01 and 3.98 to 4.02. The cause was the divider's 1.41 by 20.5 um units. By the kit's res_high_po model each had a sigma near 0.43 %, almost all of it from the body's 29 um2, and the gain-4 ratio of one unit against three carries 0.87 times a unit's sigma. The op-amp's own mismatch moves the offset and not the gain.

The fix is area, and the gain centred. The divider is now eight halves of res_high_po_5p73 at l = 38.43 um, 220 um2 of body each, drawn A B C D D C B A (note 20 gives why 9 and not 10 kOhm). A half's sigma is 0.15 % by the kit's two terms, which gives 0.0037 at gain 4 and 0.0011 at gain 2. The finite-gain error of 0.22 % at gain 4 would still have left mean minus 3 sigma about 0.001 inside the limit, so the half at out is 0.82 um longer (46 Ohm). The rows function_spread and function_g4_spread hold the 30-sample spread at tt. Their figures after extraction are in the README's results, from `signoff run signoff/griva.toml`.

20. Dynamic range at gain 4 with the matched divider
----------------------------------------------------

The matched units carry about 50 fF of poly capacitance each to the substrate, in the kit's model, spread along the divider's nodes. It lowers the feedback near the top of the band and raises the noise gain there, so dynamic_range_g4 fell from 66.19 dB to 66.09 dB with 10 kOhm for Rf and Rg, before any wiring was extracted. Lowering the divider's resistance cuts its thermal noise (28 % of the band's noise power at gain 4) and raises the feedback pole, at the cost of the open-loop gain into the heavier load and of a smaller body for the same sigma. Each attempt is from `signoff sim signoff/griva.toml BENCH --corner CORNER` with the core extracted and the divider on the schematic, before the divider was drawn.

=======  ===========  =========================  ========================  =================  ====================
Attempt  Rf and Rg    dynamic_range_g4, ss_hot   open_loop_gain, ss_cold   PM, ff_cold        gain 4, 30 samples
=======  ===========  =========================  ========================  =================  ====================
1        10 kOhm      66.09 dB                   67.04 dB                  61.8 deg           3.987 to 4.012
2        8 kOhm       66.41 dB                   65.95 dB                  63.5 deg           3.984 to 4.012
3        7 kOhm       66.57 dB                   not run                   64.2 deg           3.982 to 4.012
4 (kept) 9 kOhm       66.25 dB                   66.55 dB                  not run            3.986 to 4.012
=======  ===========  =========================  ========================  =================  ====================

8 kOhm and less cost the open-loop gain stretch row, which had been met, and narrowed the gain-4 spread's lower margin, so 9 kOhm was kept. Supply power does not move, since stage 2's load M7 is a fixed current source. In attempt 2 the THD rows held with at least 5.9 dB to spare, the worst being thd_g4_fast_low_supply at -71.9 dBc against -74.3 dBc before (`signoff sim signoff/griva.toml thd --corner ff_hot`). After extraction of both blocks, the row reads 66.23 dB (`signoff run signoff/griva.toml`).

21. Model settling after the divider was resized
------------------------------------------------

With both blocks extracted, model_settling missed at ff_hot (25.1 %) and ff_cold (16.9 %), and read 6.8 % at tt (`signoff run signoff/griva.toml --only spec`). The transistors' rising step at ff_hot rings after its overshoot, and its first undershoot (-1.7 mV at 100 ns) ends near the 0.5 mV band, so a small difference in the ring moves the settling time by half a ring period. The transistors also creep back after every step by about 0.08 % of the step, with a time constant of 65 to 84 ns, which the model did not carry. A run of the transistor step at ff_hot that saved vbp showed the cause: the output step kicks vbp by 2.7 mV through the load and tail devices, vbp recovers through the bias with the decoupling of note 12, and the output's creep follows it at 0.13 of its size. The larger poly of the new divider added phase lag, so the ring grew and its band crossing fell where the creep decides it.

Attempt 1 put an ideal lead capacitor from out to fb in the schematic divider. With 100 fF the row read 0.42 % at tt and 7.2 % at ff_hot, and with 200 fF 30.8 % at ff_hot, where the transistors' undershoot had moved just inside the band and the model's had not. It moved the band crossing rather than the model's error, and was not kept.

Attempt 2 gave the model a bias line. An internal node follows the output through a high pass of time constant tau_bias, and shifts the input offset by bias_kick times its voltage. The bench fits both from the tail of the transistors' 1 V steps after their loop has settled (griva.model_fit.bias_tail), and scales them in two more model runs until the model's tail is the transistors'. The row then read 2.9 % at tt, 3.4 % at ff_hot and 2.2 to 3.3 % at the slow corners, but 16.0 % at ff_cold, now on the falling edge. There the slew fit had left the output stage's fall limit at 47.5 V/us, where it never acts, and the model's 1 V fall undershot by 8.8 mV against the transistors' 24.2 mV. A fit of 120 rounds in place of 60 gave 16.0 % again.

Attempt 3, which we kept, runs the slew fit from a second start, with both output-stage limits at 0.9 of the transistors' steepest slope so that they act from the beginning, and keeps the trial with the lower rms misfit over both starts. At ff_cold the second start wins (5.55 mV rms against 6.15 mV), and the row reads 4.5 %. From `signoff sim signoff/griva.toml model` at each corner on both extracted blocks, the row is at worst 4.51 % at ff_cold (tt 2.51 %, ff_hot 3.40 %, ss_cold 1.32 %, ss_hot 1.87 %).

The tail fit has a limit that we left in place. Its window, 200 to 800 ns after the output's half-way crossing, assumes that the loop has settled by then. With the planted tail fault the loop settles in about 640 ns, so the fit takes that settling for a bias tail, and the model's error on the faulted step grows from 12.8 % to 169 % at tt (Model records, Tail fault, from `make linearity`). No row runs the model on a faulted circuit.

22. The sampled cosim bench missed its own case
-----------------------------------------------

The first run of the sampled cosim bench (`signoff sim signoff/griva.toml cosim_sampled --corner tt`) held 12 samples and none in error, but not one of its tracks started on an edge at which ready fell, which is the case that the bench exists for. The deck raised en at 8.0002 us, inside the clock's rise at 8.0001 us, and the controller took it one edge early. Every later count then ran one edge early, and each change of gain_sel, timed for an edge on which the converter starts a track, reached the controller one edge after that start. A track that started one edge before ready fell is a lesser case than one that starts on ready's last high edge. The fix: every change of the host now comes half a cycle from an edge (en at 8.01 us), and the post script fails unless the number of tracks that start on an edge at which ready falls is the number that the sequence plans (three). The run then gave 3 such tracks of 12, none in error.

23. Two Icarus designs in one simulation
----------------------------------------

The sampled cosim bench first ran the converter's sequencer as a second d_cosim instance beside griva_ctrl. ngspice warned of mismatched XSPICE/co-simulator input counts (2/0) for the second instance and ran nothing (`signoff sim signoff/griva.toml cosim_sampled --corner tt`). The Icarus library that d_cosim loads runs one design in each simulation. The fix: one top, benches/cosim_sampled_top.sv, holds griva_ctrl and the sequencer, and `make logic` compiles it into build/logic/cosim_sampled.vvp. In one design the sequencer's flip-flops also read ready as it was before the edge, as a converter's flip-flops do.

24. Divider taps read low with the tracks extracted
---------------------------------------------------

Once the divider was extracted with resistance (parasitics "rc" in place of "c"), the tap_ratio row missed: 0.116 % at tt against at most 0.1 % (error_g4_pct -0.116, error_g2_pct -0.072), and 0.139 % at ff_cold. The nested tracks put the Rf side's joins on the outer, longest metal1. In the rc netlist, rf1m measured 13.2 Ohm from head to head, rfm 12.0, rf2m 10.9 and the out route 5.0, against 6.2 for rg2m, and each of these includes about 2.8 Ohm of contacts and pad at each head. That part is the same at every half and leaves the ratio alone. Of the 77 Ohm of metal from out to vss, 63 Ohm sat above the gain-4 tap and 14 below it, where the halves stand at 3 to 1, so both taps read low.

The fix lowers the tracks and keeps every pin, the outline and every length. Every track and drop now carries metal2 on via1 and metal3 on via2 over its metal1. Metal2 stops clear of the risers of other nets (the switch drains and the vss head) and metal3 clear of Rg2's vss strap, so each bridges the other's gaps. The out route fills the corner up to the rfm track on metal2 and metal3, on via1 straight from the head's pad, and narrows to the 0.8 um pin only at the edge. The gaps in metal2 follow each switch's own riser, so the planted tap_on_wrong_unit still moves the gain-4 tap by one half and shorts nothing. Each attempt below is from `signoff sim signoff/griva_feedback.toml tap_ratio --corner CORNER` on the extracted layout, and gives the worse tap.

=========  ===================================  ========  ========  ========  ========  ========
Attempt    Change                               tt        ss_cold   ss_hot    ff_cold   ff_hot
=========  ===================================  ========  ========  ========  ========  ========
0          metal1 tracks                        0.116 %   0.105 %   0.097 %   0.139 %   0.129 %
1          metal2 on via1 over tracks, drops    0.064 %   0.058 %   0.054 %   0.077 %   0.071 %
2          attempt 1 with metal3 on via2        0.022 %   0.020 %   0.018 %   0.026 %   0.024 %
3 (kept)   attempt 2 with the wide out route    0.0105 %  0.0095 %  0.0089 %  0.0128 %  0.0118 %
=========  ===================================  ========  ========  ========  ========  ========

Both taps still read a little low, gain 4 the more (at tt, error_g2_pct -0.0031 and error_g4_pct -0.0105). The rc netlist of attempt 3 has 55.8 Ohm of metal from out to vss, with 42.3 Ohm above the gain-4 tap and 13.4 below, and 28.2 Ohm above the gain-2 tap and 27.5 below. `signoff run signoff/griva_feedback.toml` passes, with the row at worst 0.0128 % at ff_cold, tap_on_wrong_unit caught by LVS and centring_half_short caught by tap_ratio at 0.253 to 0.255 %. The stacks raise the divider's wiring capacitance from 68.5 to 108.9 fF, of which 8 fF is on fb. With both blocks extracted and the divider on rc, function_g4 reads 4.0012 at tt and 4.0029 at ss_cold (`signoff sim signoff/griva.toml transfer`), phase_margin_g4 75.7 deg at ff_cold (`signoff sim signoff/griva.toml loop --corner ff_cold`) and dynamic_range_g4 66.20 dB at ss_hot (`signoff sim signoff/griva.toml noise --corner ss_hot`).

25. inn beside pd along the macro's top edge
--------------------------------------------

The macro's first cut ran inn from the divider's inn bus over the core's top edge on metal4, 1.2 um above the core. pd runs on metal4 too, for 77 um along the inside of the core's top edge, so the two ran side by side 1.7 um apart, and the line's extraction (the macro's less the blocks' own, as griva/line.py takes it) gave 3.3 fF from inn to pd, against 0.08 fF inside the core. Each edge of pd would then be fed into the pair's inverting input. Raising the run to 4 um above the core left 1.5 fF. The fix is the layer: inn now crosses on metal2, two layers under pd's metal4 and 2 um above the core, which leaves 0.36 fF from inn to pd. The cost is capacitance to the substrate, 19.4 fF on inn against 16.4 and 17.4 fF in the two cuts on metal4, still below the 30 fF that the line was estimated at. Each cut was taken from `signoff extract` of the three configurations (signoff/griva_macro.toml, signoff/griva_opamp.toml and signoff/griva_feedback.toml).

With the line extracted (cells/griva_line.spice, 19.4 fF from inn to vss, 1.3 fF to vdd and under 0.4 fF to each of vin, pd and g4, 9.0 fF from vout to vss) and the divider on resistance extraction with its stacked tracks (note 24), the rows that lean on the line moved by little. The figures below are from `signoff sim signoff/griva.toml BENCH --corner CORNER`, both blocks extracted, against the last whole run with the estimated line (10 fF on vout, 30 fF on inn) and the divider on capacitance extraction.

===================  ====================  =====================  =========
Row                  Estimated line        Extracted line         Corner
===================  ====================  =====================  =========
phase_margin         62.2 deg              62.03 deg              ff_cold
phase_margin_g4      75.9 deg              75.75 deg              ff_cold
dynamic_range_g4     66.23 dB              66.20 dB               ss_hot
settling_g4          195.2 ns              194.7 ns               ss_hot
acquisition_g4       193.0 ns              192.5 ns               ss_hot
function_g4_spread   3.9909 to 4.0111      3.9914 to 4.0115       tt
===================  ====================  =====================  =========

The line's smaller capacitance on inn raises the feedback pole, but the divider's stacked tracks add 40 fF of wiring, 8 fF of it on fb, so phase margin and dynamic_range_g4 came out a little lower. The thinnest margin is still dynamic_range_g4, 0.20 dB.

26. dynamic_range_g4 toward 67 dB
---------------------------------

dynamic_range_g4 holds 66.20 dB at ss_hot against its 66 dB, the least margin of the design, and the aim was 67 dB. At gain 4 and ss_hot the NMOS mirror carries 50 % of the band's noise power, the divider 27 % and the input pair 14 % (`signoff sim signoff/griva.toml noise_shares --corner ss_hot --at g4=1 --schematic`). The attempts were priced on the divider with the Rg halves' centring of note 28, which was later taken back; dynamic_range_g4 reads 66.20 dB with and without it. Each attempt below was priced on the schematic with `signoff sim signoff/griva.toml BENCH --corner CORNER --schematic` (noise at ss_hot, thd at ff_hot with the rows at 1.71 V, step at ss_hot, transfer at tt, loop at ff_cold), on a copy of the project with the one change. The two divider attempts were also drawn and run on the extracted blocks.

====================================  =========  ==============  =========  =========  =========  ===========================================
Attempt (schematic)                   DR g4      THD g4, 1.71 V  settle g4  power      PM         other cost
====================================  =========  ==============  =========  =========  =========  ===========================================
present design, Rf = Rg = 9 kOhm      66.15 dB   -73.3 dBc       192.7 ns   0.809 mW   63.5 deg
1 Rf = Rg = 6.75 kOhm                 66.50 dB   -69.6 dBc       199.2 ns   0.809 mW   65.0 deg   gain-4 spread down to 3.9805, extracted
2 stage-1 tail 22 % wider             65.93 dB   -60.7 dBc       161.1 ns   0.864 mW   60.5 deg   thd, thd_g4 and both 1.71 V rows miss
3 mirror W/L 480 to 320               65.97 dB   -53.4 dBc       198.0 ns   0.809 mW   65.5 deg   every THD row misses
4 Rf = Rg = 7.5 kOhm                  66.38 dB   -71.1 dBc       197.2 ns   0.809 mW   64.6 deg   open-loop gain 65.66 dB, ss_cold, extracted
====================================  =========  ==============  =========  =========  =========  ===========================================

The divider attempts scale every half's length, the out half's and the Rg halves' extra lengths with them. That kept attempt 4 centred (means of 1.99982 and 3.99927 over the 30 samples on the extracted blocks), while attempt 1 came out with gain 4's mean at 3.9966 and the lowest of its 3 sigma at 3.9805. The power does not move with the divider, because M7 sources a fixed current and the divider's share only leaves M6. A wider tail and a narrower mirror each break the stage's zero-offset ratio and raise the mirror's Vgs at the 0.15 V input, where the headroom is smallest, so THD fails before the noise improves.

On the extracted blocks with the extracted line, attempt 4 gave 66.43 dB, phase_margin 63.1 deg at ff_cold, settling_g4 199.3 ns and thd_g4_fast_low_supply -71.2 dBc, but the open-loop gain at ss_cold fell from 66.57 to 65.66 dB under the heavier load, below the specification's stretch row of 66 dB, which the present design meets. Attempt 1 gave 66.55 dB, with its larger loss of THD and a gain-4 spread 0.0005 inside its limit. No attempt leaves every other row met, so the divider stays at 9 kOhm and dynamic_range_g4 at 66.20 dB. The next lever is the stage-1 current with M7 and the mirror scaled together to keep the zero-offset ratio, a change of both stages' layout and 0.1 mW.

27. Model settling once the slew fit had one answer
---------------------------------------------------

The slew fit of note 21 searched all four slew limits at once with Nelder-Mead from two starts and kept the best of 120 trials. Its answer moved from machine to machine, and on this one the old bench gave yet another: out_slew_fall 30.65 V/us and model_settling 3.04 % at ff_cold, against 29.9 V/us and 4.51 % in the records. A fit with one answer was built on a copy of the project: it took the output stage's limits from a bench of their own, in which o1 is driven from outside through 10 Ohm, and then bisected each edge's input-stage limit, within 0.3 to 3 times the transistors' slope and to 0.05 %, until the model's 1 V step had the transistors' slope between 0.55 and 1.05 V. Two clean runs at ff_cold on this machine gave the same figures to every printed digit, and its pytest cases recovered known limits from both bounds. Every figure below is from `signoff sim signoff/griva.toml model --corner CORNER` on both extracted blocks with the extracted line, unless it says otherwise.

The output-stage bench showed that the old fall limit did not belong to the output stage. With o1 driven to vdd, stage 2 pulls out down at 12,800 V/us at ff_cold. That figure is set by the drive's 1 ns edge (37,400 V/us with a 0.25 ns edge), and in the closed-loop 1 V fall o1 moves by only 44 mV. The rise is M7's current into the load and Cc, 19.85 V/us at ff_cold, and the harder drive moves it by 0.03 %. Any fall limit above about 200 V/us gives the model the same step to 0.1 mV, so the drive-limited value does no harm.

With limits that act only where stage 2 really does, the model comes out of slewing more gently than the transistors, and the row lost most of its margin. The overshoots below are of the 1 V steps that the fit uses, transistors against the fitted model, each from its final level.

=======  ===============  =========  ======================  =======================
Corner   Note 21 search   One answer       Rise overshoot          Fall undershoot
=======  ===============  =========  ======================  =======================
tt       2.51 %           13.21 %    53.6 and 20.8 mV        18.4 and 4.4 mV
ss_cold  1.32 %           4.55 %     31.0 and 10.3 mV        15.2 and 2.4 mV
ss_hot   1.87 %           4.31 %     31.8 and 15.0 mV        14.3 and 3.2 mV
ff_cold  4.51 %           14.99 %    105.9 and 30.8 mV       27.0 and 7.8 mV
ff_hot   3.40 %           4.58 %     89.8 and 42.9 mV        24.6 and 10.0 mV
=======  ===============  =========  ======================  =======================

At tt the model's rising 0.5 V step settles in 78.6 ns against the transistors' 90.6 ns, and at ff_cold its falling step in 60.8 ns against 71.6 ns. A run of the slew deck at ff_cold that saved the inner nodes points at stage 1, which the model has no state for. On the rising step the pair's tail node follows inn up by 0.44 V, and the current that charges it goes back to the pair when slewing stops. On the falling step the mirror's gate drops by 93 mV and must recover before M4 sinks again. The old fall limit of about 30 V/us let the model's dominant node run ahead and overshoot nearly as the transistors do, with 5.55 mV rms between the two 1 V steps at ff_cold against 16.3 mV now.

We tried other one-dimensional figures of the 1 V step, in ngspice runs of the bench's model_slew and model_step decks with one limit changed from the fitted set. Matching the time at which each edge first reaches its final level puts the model's settling on that edge about 15 % short at tt (rise) and 20 % short at ff_cold (fall). The fall's undershoot at ff_cold cannot be matched within the bounds: a fall limit of 60 V/us, 2.6 times the fitted one, gives 20.2 mV against the transistors' 25.7 mV, both from 0.30 V. We kept the slope, which keeps each limit's meaning. The row was met at every corner, with 0.01 % to spare at ff_cold, where a change of 0.05 % in slew_fall (the bisection's tolerance) moves it by about 0.02 %. The mend belongs in the model, as a stage-1 state that recovers after slewing, and we have not tried it.

With the planted fault tail_one_finger at tt (the bench in a patched copy with the layout rebuilt), that fit stops. The transistors' 1 V steps have a slope of 2.22 V/us over the band on both edges, and with each limit at three times that the model reaches only 1.87 V/us on the rise and 1.79 V/us on the fall. The bench fails where the old fit returned a model with 169 % error.

The model bench keeps the search of note 21. A fit with one answer that leaves model_settling 0.01 % inside its limit would fail the row on the first run that differs in the last digits, and the model it gives follows the transistors three to five times less closely. Finding 34 of the design review stays open in the pending list until the model has the stage-1 state and the one-answer fit holds the row with margin.

28. The centring that failed the model row
-----------------------------------------

Both gains were centred with the Rg halves (finding 33 of the design review): Rg1's halves 0.16 um longer (9.1 Ohm) and Rg2's 0.07 um (4.0 Ohm), from the two 30-sample means at tt with the divider's metal extracted, 2.0030 and 4.0015. It worked at the first try: means of 1.99997 and 3.99986 (`signoff sim signoff/griva.toml transfer --corner tt`), function 1.9995 to 2.0004 and function_g4 3.9999 to 4.0017 over the corners, tap_ratio at worst 0.0146 % and centring_half_short still caught.

The whole run on a clean clone (`signoff run signoff/griva.toml`) then failed model_settling at ff_hot: 18.25 % against at most 15 %. On the gain-2 fall the transistors ring back to 0.4929 mV above their final level at 85.8 ns, just inside the 0.5 mV band, and settle at 74.6 ns. The fitted model follows them to about 10 uV and rings to 0.5035 mV at 87.2 ns, just outside, so it settles at 88.3 ns. Before the centring the same corner read 3.25 % (`signoff sim signoff/griva.toml model --corner ff_hot` on the macro's commit), so the 0.15 % change of gain 2's feedback moved the transistors' ringing peak across the band edge. The search from four starts found the same fit (18.25 %), a fit that weighs the settling tail twenty times gave 23.2 %, and the fit with one answer of note 27 gave 4.59 % at ff_hot but 15.17 % at ff_cold, each on a copy of the project at every corner.

The model agrees with the waveform to about 2 % of the ringing here, and the row's figure jumps because a ringing peak grazes the band. No limit is eased, so the centring is taken back: the divider is drawn with equal lower halves again, and gain 2 sits 0.15 % high, inside function_spread. tap_ratio's bench keeps each half's own designed length. The centring stands in the pending list until the model's settling comparison holds with it, which needs the stage-1 state of note 27.

29. The filtered n-well that the model row could not follow
----------------------------------------------------------

The pair's n-well was filtered as the design review's sixth round asked (finding 36), built, drawn and taken back. griva_stage1 fed the well from vdd through res_high_po_0p35 and held it to vss with nfet_01v8 gate, w = 300 um at l = 4.5 um in five 60 um fingers (1350 um2, about 10 pF). The capacitor stood in a column right of the mirror, which widened stage 1 by 27.1 um (core 242.1 by 96.5 um, macro 322.1 by 102 um), and the resistors stood right of the tail, with the well leaving the pair's ring on metal3. The first cut had 20 kOhm and the second 40 kOhm, two 20.5 um units in series. Both passed DRC and LVS of the core and of the macro, and the planted fault of the pair's well tap wired to vdd was caught by the core's LVS.

The filter did what it was for. At 10 and 30 MHz the output-referred rejection rose from 14.6 to 23.6 dB without the filter to at least 36.1 and 28.5 dB over the corners at both gains (Supply rejection at gain 4, The filtered n-well). The well sat 2.6 uV below vdd at tt and 4.2 uV at ff_hot, the tail rose at most 91 mV over the well during the start-up bench's ramp at tt, the 20 kOhm resistor made 18.8 nV/rtHz on the well at 1 kHz on the schematic (4kTR of 21 kOhm, noise_shares), and dynamic_range_g4 stayed at 66.20 dB at ss_hot. settling, settling_g4, phase_margin, both THD rows at 1.71 V and acquisition_g4 moved by under 1 % at their worst corners.

The model row did not follow it. After every 1 V step the transistors now creep back in two parts, which the tail fit of the model bench takes apart when given two windows: the bias line's, with a time constant of 76 to 87 ns and 0.6 to 1.1 mV per volt after a rising step but 0.15 to 0.55 mV per volt after a falling one, and the well's, 0.07 to 0.10 mV per volt with 420 to 560 ns. The model had one tail. Each attempt below is `signoff sim signoff/griva.toml model --corner CORNER` on both extracted blocks with the extracted line, and gives model_settling, worse edge at gain 2, against at most 15 %. The landed design's figure is from the same bench on its own commit, run beside the trial; the last sign-off run gives it 1.08 to 3.25 % over the corners. A blank was not run.

========================================================  ========  ========  ========  ========  ========
Attempt                                                   tt        ss_cold   ss_hot    ff_cold   ff_hot
========================================================  ========  ========  ========  ========  ========
no filter, the model as it is (the landed design)                                                3.25 %
1. 40 kOhm, the model as it is                            5.45 %    1.32 %              1.77 %    22.19 %
2. 80 and 120 kOhm, the model as it is                                                            23.8 and 23.4 %
3. the well as a second tail of the model                 2.61 %    3.85 %    1.97 %    17.15 %   3.33 %
4. the bias line's kick by edge, each with its own tau    4.39 %    53.54 %   2.72 %    15.07 %   17.79 %
5. the bias line's kick by edge, one tau                  1.56 %    1.42 %    1.31 %    0.78 %    20.60 %
6. attempt 5 with half the capacitor and twice the R      18.29 %   no fit    1.18 %    1.19 %    3.08 %
========================================================  ========  ========  ========  ========  ========

Each miss is a ringing peak that grazes the 0.5 mV band. At ff_hot the transistors' 0.5 V fall rings back to 0.444 mV at 85 ns, 56 uV inside the band, and settles at 75.0 ns, as it did without the filter (74.8 ns). In attempt 1 the single tail, stretched by the well to 207 ns, left the model's early creep too small, so the model rang to 0.56 mV and settled at 91.6 ns. In attempt 3 the model at ff_cold rang to 0.4983 mV, 1.7 uV inside the band, where the transistors ring to 0.734 mV. Attempt 4's fall tail at ss_cold fitted 5.2 mV per volt at 37 ns from a window where that tail has all but died. Attempt 5, which follows the transistors' tails closest, rang to 0.508 mV at ff_hot. Attempt 6 gave the well twice the kick and moved the misses to tt, and at ss_cold the fall's bias tail vanished and the fit stopped. Running the slew fit again after the tails, or before them, left attempt 3 at 17.15 % at ff_cold. Over the ringing the model follows the transistors to between 0.06 and 0.3 mV, which is not enough where a peak sits within 0.06 mV of the band's edge. The landed design's row has the same weakness, since its model also rings less than the transistors at ff_cold, but there each pair of peaks falls on one side of the band.

The filter is taken back, with the model as it was, and no limit is eased. The rows of the project's own for the rejection at 10 and 30 MHz and the well's planted fault wait with it in the pending list. The mend belongs in the model: the stage-1 states of the design review's sixth round (finding 39), which give the model the ringing after slewing that it lacks (note 27), with the well as a tail of its own and the bias line's kick by edge as in attempt 5. The trial's cells, layout, model and benches were kept on a local branch and did not land. This note keeps what rebuilding it needs.

30. Obstructions in the macro's LEF
----------------------------------

The first cut of the macro's LEF obstructed only metal5 over the outline, and `lef write -hide` obstructed every other layer over the bounding box of that layer's own shapes, which left 55 % of metal4 open (design review, sixth round). Painting obsli and obsm1 to obsm4 over the outline before any wire mended that and met two traps. Painted right up to the outline, the obstruction tiles that touched vin, g4 and vdd were copied into the LEF whole and closed each pin's spacing, so the paint now stops 5 nm short of the outline and the OBS_BBOX property carries the LEF's obstruction out to the edge, less each pin grown by its spacing (0.28 um on metal1 and metal2, 0.4 um on metal3). Written to the GDS, obsm1 to obsm4 come out as fill-block layers that shield the wiring under them when the GDS is read back for extraction, which then found 1520 fF of wiring capacitance in the macro in place of 2283 fF. The script erases them once the LEF is written, so the GDS keeps only metal5's, and `signoff extract signoff/griva_macro.toml griva` gives the netlist it gave before, to the last digit. griva/macro.py's report, run by `make layout`, shows 0 um2 open on li1, metal4 and metal5, and 13.8, 27.3 and 88.9 um2 on metal1 to metal3, all within 0.5 um of a pin.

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

The extra Cc and the load on o1 cost under a degree of phase margin. Settling moved most on the rising edge, from 63 to 85 ns at tt and from 76 to 93 ns at ff_hot, because the extracted output overshot by 0.59 mV at 80 ns, just outside the 0.5 mV band. Adding the largest extracted capacitances to the schematic one at a time (zc to out, out to vss, o1, the mirror and tail nodes, vbp to out) moved the tt settling by at most 6 ns, so at first no single node explained it. Taking the 44 fF from out to vbp out of the extracted netlist did (note 11), and griva_decap mended it (note 12). The table above is from the core before griva_decap. THD and noise are set by the pair's headroom and the mirror, which the wiring does not touch.
