# GRIVA

GRIVA is a non-inverting ADC driver on SKY130 with two gain settings. At gain 2 it buffers a telemetry sense voltage of 0.15 to 0.65 V, seen through a 1 kOhm source, onto the 3 pF sampling capacitor of a 10-bit SAR converter as 0.3 to 1.3 V; at gain 4, set by the g4 input, it takes 0.15 to 0.325 V to 0.6 to 1.3 V. The amplifier is a two-stage Miller op-amp with a PMOS input pair, closed by a res_high_po divider whose tap to the inverting input is chosen by two NMOS switches, and runs from 1.71 to 1.89 V over -40 to 105 C with a 10 uA bench reference.

```
              iref (10 uA)
                   |
            +-------------+  vbp (vbn vbnc vbpc kept for the bias mirrors)
            | griva_bias  |-------------------------+
            +-------------+                         |
 vin --1k--+-- inp +--------------+ o1 +--------------+
           |       | griva_stage1 |--->| griva_stage2 |----+------ vout ---+--- 3 pF
           |   inn | PMOS pair,   |    | NMOS CS,     |    |               |
           |   +-->| NMOS mirror  |    | PMOS load,   |    |             (SAR)
           |   |   +--------------+    | Cc and Rz    |    |
           |   |                       +--------------+    |
           |   |                  +-- griva_feedback ------+
           |   +------------ inn -| out-Rf-fb-Rg/2-rgm-Rg/2-vss
           |                      | XS2 fb-inn, XS4 rgm-inn
 g4 ------------------------------| inverter: g4 low = XS2 on
                                  +------------------------
```

pd, not drawn above, goes to griva_bias and to the o1 clamp in griva_stage2, and griva_ctrl drives both pd and g4 (Power-down and control, below).

The input pair is pfet_01v8_lvt, the kit's low-threshold 1.8 V PMOS, because the standard pfet_01v8 needs so much Vsg that its source would rise above the supply at the 0.65 V input. Every other transistor is nfet_01v8 or pfet_01v8.

## Results

Both leaf blocks, the op-amp core (griva_opamp) and the feedback divider (griva_feedback), are drawn and extracted, and GRIVA is drawn as one hard macro from them (The hard macro, below). Every row below comes from `signoff run signoff/griva.toml` on a clean clone of main with an empty HOME, which simulates the blocks' extracted netlists (Magic, the core with parasitics "c", the divider with "rc") joined by the line that the macro's extraction gives, at the corner where the row is worst, and every row of its table reads "met" on the extracted layout. The model rows compare the Verilog-A model, fitted at each corner from block benches of those same netlists, with the extracted transistors. The full table with the spread over corners is written by each run to build/signoff/griva/spec/table.md, and the datasheet (doc/datasheet.rst) gives minimum, typical and maximum.

| Row | Limit | Worst figure | Corner | Bench |
|---|---|---|---|---|
| Closed-loop gain, typical (function_typ) | 1.99 to 2.01 V/V | 2.0028 | tt | transfer |
| Closed-loop gain (function) | 1.99 to 2.01 V/V | 2.0033 | ss_cold | transfer |
| THD at 100 kHz, 1.0 Vpp | at most -66 dBc | -75.52 dBc | ss_cold | thd |
| THD, fast and hot at 1.71 V (thd_fast_low_supply) | at most -66 dBc | -77.75 dBc | ff_hot at 1.71 V | thd |
| Settling of a 0.5 V step to 0.1 % | at most 250 ns | 101.9 ns | ff_hot | step |
| Loop phase margin | at least 55 deg | 62.0 deg | ff_cold | loop |
| Dynamic range, 1 kHz to 10 MHz | at least 66 dB | 69.90 dB | ss_hot | noise |
| Input offset, mean and 3 sigma of 30 samples | within 15 mV | 4.02 mV | ss_cold | offset |
| Power at 1.8 V and 27 C | at most 1.5 mW | 0.805 mW | tt | transfer |
| Start-up to 1 % of 0.80 V | at most 10 us | 1.19 us | ss_cold | startup |
| Model against transistors on 0.1 % settling (model_settling) | at most 15 % | 3.25 % | ff_hot | model |
| SFDR of a 4096-point model spectrum (stretch) | at least 72 dB | 84.80 dB | ff_hot | model |
| Open-loop DC gain (stretch) | at least 66 dB | 66.56 dB | ss_cold | loop |

The gain-4 rows are the project's own, in signoff/griva.toml, from the same run. Each drives g4 high through 2 kOhm with 1 ns edges, a stand-in for a standard cell's output; the gain-2 rows hold it low the same way.

| Gain-4 row | Limit | Worst figure | Corner | Bench |
|---|---|---|---|---|
| Closed-loop gain over 0.15 to 0.325 V (function_g4) | 3.98 to 4.02 V/V | 4.0029 | ff_hot | transfer |
| THD at 100 kHz, 0.7 Vpp on 0.95 V (thd_g4) | at most -66 dBc | -78.17 dBc | ss_cold | thd |
| THD at gain 4, fast and hot at 1.71 V (thd_g4_fast_low_supply) | at most -66 dBc | -73.28 dBc | ff_hot at 1.71 V | thd |
| Settling of a 0.5 V step, 0.7 to 1.2 V, to 0.1 % (settling_g4) | at most 250 ns | 194.7 ns | ss_hot | step |
| Loop phase margin (phase_margin_g4) | at least 55 deg | 75.7 deg | ff_cold | loop |
| Dynamic range, 1 kHz to 10 MHz (dynamic_range_g4) | at least 66 dB | 66.20 dB | ss_hot | noise |
| Input offset at 0.24 V, 30 samples (offset_g4) | within 15 mV | 3.36 mV | tt | offset |
| Gain change, g4 edge to 0.1 % of the new output, worse direction (gain_change) | at most 500 ns | 180.9 ns | ss_hot | gain_change |
| Overload recovery, 0.50 V back to 0.25 V in (overload_g4) | at most 500 ns | 215.3 ns | ss_hot | overload |
| Model against transistors on 0.1 % settling of the gain-4 step, nothing fitted again (model_settling_g4) | at most 15 % | 5.17 % | ss_cold | model |

The step bench also prints each edge's distance from its final value 150 and 250 ns after the edge (late_rise_150ns_mv and the like), so that a slow tail shows before it costs the settling row. In the same run the distance at 250 ns is at most 0.033 mV at gain 2 (ss_hot, rising) and 0.082 mV at gain 4 (ff_hot, rising), against the 0.5 mV band.

Supply rejection is printed for the datasheet by stretch rows of the project's own, since the specification sets no limit. The supply_rejection bench puts a unit signal on vdd, with the reference's source and g4's high level on vdd as the host's would be, and prints how far the output lies below it at mid-scale (0.80 V out at gain 2, 0.95 V at gain 4). The table gives the least rejection over the corners, from the supply_rejection bench of the same clean clone's `signoff run signoff/griva.toml`, on both extracted blocks with the extracted line.

| Supply rejection, output-referred (stretch) | 1 kHz | 100 kHz | 1 MHz |
|---|---|---|---|
| Gain 2 | 73.6 dB (ff_hot) | 57.1 dB (ss_hot) | 37.1 dB (ss_hot) |
| Gain 4 | 54.5 dB (ff_hot) | 53.1 dB (ff_hot) | 34.9 dB (ss_hot) |

At low frequency the rejection is set by the input pair's n-well, which is tied to vdd for headroom at the 0.15 V input (doc/failures.rst, note 3): with the n-well alone moved to a quiet supply, the rejection at gain 4, 1 kHz and ff_hot rises from 54.5 to 74.0 dB, and nothing else that can be moved alone changes it by more than 0.3 dB. Gain 4 loses more than its 6 dB of noise gain because its mid-scale input sits lower, where the pair has less room, and its loop gain at DC is lower. doc/supply_rejection.rst keeps the runs. It is a cost of the n-well's tie, not a slip, and its mend is the first stage's architecture, as for the fs_hot crossing.

Above a few megahertz the loop no longer holds the output against the supply, and the bench prints the rejection at 10 and 30 MHz too (psrr_10m_db and psrr_30m_db, 14.6 to 21.2 dB at gain 2 and 18.7 to 23.6 dB at gain 4 over the corners in the sign-off run). A filter on the pair's n-well raised it there to at least 36.1 and 28.5 dB over the corners, but was taken back because the model row could not follow it (doc/supply_rejection.rst, doc/failures.rst, note 29). The same bench prints the output's error for 10 mV of ripple on vdd (stretch rows supply_ripple and supply_ripple_g4), which is what an integrator must keep off the driver's supply. The table gives the largest error over the corners, from the same run. An error under half an LSB (0.488 mV) at 30 MHz and gain 2 asks for less than 2.6 mV of ripple on vdd there.

| Output error for 10 mV of supply ripple (stretch) | 1 MHz | 10 MHz | 30 MHz |
|---|---|---|---|
| Gain 2 | 0.14 mV (ss_hot) | 1.28 mV (ss_cold) | 1.85 mV (ss_cold) |
| Gain 4 | 0.18 mV (ss_hot) | 1.08 mV (ss_cold) | 1.17 mV (ss_cold) |

The function rows take the nominal sample. Two more rows of the project's own hold the gain under mismatch, over 30 fixed-seed samples at tt, where the divider's ratio mismatch counts beside the finite gain. The gain is centred against the op-amp's finite gain by a longer half at out in the divider, which puts gain 4's mean at 4.0015 and leaves gain 2's 0.15 % high, at 2.0030. Centring both with the Rg halves as well (Rg1's halves 0.16 um and Rg2's 0.07 um longer) was built and gave means of 1.99997 and 3.99986, but it moved the transistors' settling at ff_hot so that the model row failed, and it was taken back (doc/failures.rst, note 28; design review, finding 33).

| Gain under mismatch | Limit | Mean and 3 sigma | Mean | Bench |
|---|---|---|---|---|
| Gain 2, 30 samples at tt (function_spread) | 1.99 to 2.01 V/V | 1.9986 to 2.0074 | 2.0030 | transfer |
| Gain 4, 30 samples at tt (function_g4_spread) | 3.98 to 4.02 V/V | 3.9914 to 4.0115 | 4.0015 | transfer |

The specification takes the offset on schematic transistors. signoff simulates the extracted blocks for every row, so the row above is the extracted figure, and `signoff sim signoff/griva.toml offset --schematic` gives 4.52 mV at ss_cold (and 3.58 mV for offset_g4 at tt) on the schematic. The figures move by up to 1 mV whenever devices are added or resized, which we take to be the fixed seeds giving every device other draws, as in Design failures, note 12. The THD row at 1.71 V guards the tightest crossing of the specification's ranges (doc/crossings.rst). The core alone is held to its own rows by `signoff run signoff/griva_opamp.toml`, with DRC (KLayout and Magic), LVS and extraction. Its unity-gain row has the least margin of all, 2 % at ss_hot, after the resize for gain 4 (doc/failures.rst, note 15).

| Core row (griva_opamp alone, 3 pF load) | Limit | Worst figure | Corner |
|---|---|---|---|
| Open-loop DC gain, output at mid-scale | at least 60 dB | 69.5 dB | ff_hot |
| Open-loop unity-gain frequency | at least 16 MHz | 16.35 MHz | ss_hot |
| Area of the drawn core (stretch) | none | 20741 um2 (215.0 x 96.5 um) | |

![Drawn op-amp core: bias, stage 1 and stage 2 from left to right, the vbp decoupling over the bias and stage 1](doc/griva_opamp_layout.png)

The core is drawn by layout/griva_opamp.tcl from the kit's device generators, with one script for each block. The bias (left) has its iref mirrors interdigitated with dummies. Stage 1 (middle) has the input pair as a cross-quad of four units with dummies in its own n-well, the NMOS mirror interdigitated ABBA with dummies, and the tail in its own ring. Stage 2 (right) has M6 and M7 beside the four Miller units and Rz. The PMOS current sources on vbp (bias unit, tail and M7) all use 30 um fingers in one orientation. The row over the bias and stage 1 is griva_decap, 1800 um2 of PMOS gate from vbp to vdd, which keeps the output step from kicking the bias line (doc/failures.rst, note 12).

The divider is drawn by layout/griva_feedback.tcl. Rf and Rg are 9 kOhm each, as four 4.5 kOhm units, and each unit is two 2.25 kOhm halves of res_high_po_5p73 at l = 38.43 um, so that each half has 220 um2 of body and a sigma near 0.15 % by the kit's model. The eight halves stand in one row in one orientation, A B C D D C B A for Rf1, Rf2, Rg1 and Rg2, so that both taps share the row's centroid, with a dummy at each end and one p-tap ring round the row. Nested tracks above and below join the halves, metal1 with metal2 and metal3 stacked over it, because the Rf side's joins lie on the outer, longest tracks and on metal1 alone they put 63 Ohm above the gain-4 tap against 14 below it (doc/failures.rst, note 24). Rg2's head leaves on its own metal3 strap, straight down over its half to the vss pin at the bottom edge, so that Rg2's current never runs round the ring. The two tap switches and their inverter sit above the ring, between the taps' risers. The half at out is 0.82 um longer, which centres the gain against the op-amp's finite gain (doc/failures.rst, note 19).

![Drawn divider: eight res_high_po halves between two dummies in one p-tap ring, the tap switches and inverter above](doc/griva_feedback_layout.png)

`signoff run signoff/griva_feedback.toml` holds the divider alone, with DRC (KLayout and Magic), LVS and extraction with resistance, and it ends SIGNOFF PASS. Extraction gives back every half as its own res_high_po instance with its own length, so each keeps its own mismatch draw. Magic adds 109 fF of metal over all the divider's nets and no capacitance of the poly bodies, which the kit's resistor model already carries, and 56 Ohm of metal from out to vss, 42 Ohm above the gain-4 tap and 13 Ohm below it.

| Divider row (griva_feedback alone) | Limit | Worst figure | Corner |
|---|---|---|---|
| Ratio at each tap, out held at 1.0 V, against the designed ratio, worse tap (tap_ratio) | within 0.1 % | 0.0128 % | ff_cold |
| Area of the drawn divider | none | 4656 um2 (72.5 x 64.0 um) | |

The model (model/griva_opamp.va, compiled by `make model` with OpenVAF) carries finite gain, two poles and a zero, the second pole and the zero moving with the output level, a square and a cubic term with soft swing walls at both rails, tanh-limited slewing of the input stage and of the output stage on each edge, the inverting input's capacitance to ground and to the other input, and the bias line's slow recovery after an output step (an offset that decays with tau_bias, doc/failures.rst, note 21). The model bench (griva/model_bench.py) fits every parameter at each corner from four block benches of the extracted blocks at gain 2 (open-loop AC at three output levels, closed-loop DC sweep, 1 V steps and their tail, input current) and prints them with the comparison. It then runs the gain-4 step (0.7 to 1.2 V) on the same parameters, with the divider's netlist at its gain-4 tap and nothing fitted again, so model_settling_g4 tests the model of the op-amp rather than a fit of one loop: at worst 5.17 % at ss_cold, against 3.25 % at gain 2 (ff_hot), on a clean clone's run. The slew fit is a search that does not give one answer, so another machine can give other figures (design review, finding 34, pending): the records gave 4.51 % at ff_cold before, and this run 1.08 % to 3.25 % over the corners. A settling time can also jump where a ringing peak grazes the 0.1 % band (doc/failures.rst, note 28). It is the project's behavioural view for records too long for CI, such as `make linearity`.

At the fs_hot crossing (fast PMOS, slow NMOS, 1.71 V, 105 C), which is outside the sign-off corners, the pair leaves saturation at the 0.15 V input and THD is -60.1 dBc at gain 2 and -58.2 dBc at gain 4 on the schematic with the resized divider (make crossings). Sizing cannot mend it within this first stage, as the design failures note explains, and it stands in signoff/pending.


## The hard macro

An integrator places GRIVA as one cell, griva, drawn by layout/griva.tcl from the two blocks that `make layout` has just drawn. The core sits at the origin and the divider stands 6 um to its right, 3.5 um up, so that stage 2's out bus and the divider's out pin face each other across the gap. Every wire between them is drawn where the script says, with no router.

- vout runs from stage 2's out bus across the gap and up a 2 um metal2 column into the divider's out. The pin hangs from the divider's end of that column on a metal3 strap down to the bottom edge, so the divider's current in the column stays out of the gain and only the load's current flows in the strap.
- inn rises on metal3 from the left end of the divider's inn bus, crosses 2 um above the core's top edge on metal2, and drops into the core's inn pin. It crosses vin, pd and the vdd column at right angles and runs beside nothing. A first cut on metal4 ran beside pd's own metal4 along the core's top edge and took 3.3 fF from inn to pd (doc/failures.rst, note 25).
- The ground join is a via stack under the divider's vss pin, the foot of Rg2's own strap, where stage 2's vss rail ends after running on along the bottom edge. The substrate marker (81/53) over the divider gives the divider's p-taps a substrate of their own, so the two grounds meet only there, and a join left out is an open that LVS sees (fault ground_join_left_out).
- vdd runs from stage 2's rail up the gap to a rail along the top edge, which the divider's vdd column meets. g4 leaves the divider's gate column upward, turns right over the vdd column, and goes up to the top edge clear of inn's riser.

Each port is a labelled pin on the cell's edge, declared a port in griva.spice's order with its direction and use, and the LEF (build/layout/griva.lef) is written from the same layout with li1 and metal1 to metal5 obstructed over the whole outline, open only at each pin and the spacing around it, so that the die's routes never cross inn, o1 or the divider's taps. The macro's obstruction check (`python3 -m griva.macro --check build/layout/griva.lef`, run by `make layout`, which fails with it) gives each layer's open area and the part of it beyond the pins' access, 0.5 um around each pin. On the present LEF, 13.8, 27.3 and 88.9 um2 are open around the pins on metal1, metal2 and metal3, and nothing lies open beyond their access on any layer. The macro is 295.0 by 102.0 um, 30090 um2. The pin table is generated from the LEF by griva/macro.py (`make picture`, doc/datasheet_macro.rst).

| Pin | Direction | Use | Layer | Edge | Position (um) | Width (um) |
|---|---|---|---|---|---|---|
| vin | input | signal | metal3 | top | 43.20 | 0.40 |
| vout | output | signal | metal3 | bottom | 217.46 | 2.00 |
| iref | input | signal | metal2 | left | 9.10 | 0.32 |
| g4 | input | signal | metal2 | top | 267.00 | 0.50 |
| pd | input | signal | metal3 | top | 118.96 | 0.40 |
| vdd | inout | power | metal1 | top | 216.96 | 2.00 |
| vss | inout | ground | metal1 | bottom | 261.48 | 2.95 |

A position is the pin's centre along its edge, from the macro's lower-left corner.

![The macro griva: the op-amp core on the left, the divider on the right, inn along the top edge, vout and the ground join across the bottom of the gap](doc/griva_layout.png)

`signoff run signoff/griva_macro.toml` holds the macro alone, with DRC (KLayout and Magic), LVS of the whole macro against griva.spice and its children, extraction (parasitics "c", since the substrate marker is drawn), the LEF check, and the gain-4 step on the whole extracted macro, where the line's capacitance on inn weighs most. It ends SIGNOFF PASS.

| Macro row (griva alone) | Limit | Worst figure | Corner |
|---|---|---|---|
| Settling of the gain-4 step, 0.7 to 1.2 V, to 0.1 % on the whole extracted macro (macro_settling_g4) | at most 250 ns | 194.9 ns | ss_hot |
| Area of the macro (stretch) | none | 30090 um2 (295.0 x 102.0 um) | |

The line between the blocks is cells/griva_line.spice, written by griva/line.py (`make line`) as the macro's extraction less the core's and the divider's own, net by net, to vss and between the line's nets. Its first line names the extraction that gave it. It puts 19.4 fF from inn to vss, 1.3 fF from inn to vdd and under 0.4 fF from inn to each of vin, pd and g4, and 9.0 fF from vout to vss. The script prints what griva_line cannot carry and leaves it out: capacitance that the macro adds at nets inside a block (2.0 fF in all on the divider's inner nets, 0.3 fF from inn to the core's vbp), negative differences, and pairs under 0.01 fF. The macro's extraction names the divider's nets between resistors in series by position, so the script pools those with the divider's own names for them. `make signoff` ends with `python -m griva.line --check`, which prints how far a fresh extraction lies from the committed figures.

griva.toml keeps listing the two leaf blocks, because a listed parent would hide their layouts from the decks that instantiate them. griva.spice holds only the two blocks, since an ideal capacitor fails the macro's LVS, and every deck places griva_line beside them. A deck that instantiates griva reaches its inner net inn by the name ngspice gives it on flattening (xdut.inn). The netlists that each kind of bench simulates, read from the decks that signoff writes under build/signoff/:

| Benches | Configuration | Core | Divider | Line |
|---|---|---|---|---|
| every row bench of the driver (transfer, thd, step, loop, noise, offset, startup, acquisition, cosim and the rest) | griva.toml | extracted, "c" | extracted, "rc" | griva_line beside griva, or beside both blocks in loop |
| the model bench's block and closed-loop decks (benches/model/) | griva.toml | extracted, "c" | extracted, "rc" | griva_line beside both blocks |
| opamp_open_loop | griva_opamp.toml | extracted, "c" | | |
| tap_ratio | griva_feedback.toml | | extracted, "rc" | |
| macro_step | griva_macro.toml | the whole macro extracted, "c", the line in it | | |

## Acquisition

The converter's sampling capacitor is switched. It tracks the output for 250 ns of each microsecond and comes back from its conversion holding another level, so every sample begins with a charge kick. The acquisition bench (benches/acquisition.sp) puts the converter's front end behind the output. That front end, benches/sar_frontend.spice, is a fixture of the converter's and not part of griva: a bootstrapped NMOS switch (w = 10 um, its gate carried near vdd above the input by 14 x 14 um of the kit's MIM capacitor) into 3 pF, and a reset switch that sets the capacitor between samples, driven by 0.3 ns clock edges. A plain transmission gate would have a dead band near 0.95 V at ss_cold and 1.71 V (design review, finding 27). Each run takes one sample with the capacitor coming back at vss and one with it at 1.3 V, the top of the span, and each gain runs the bottom, the middle and the top of its span. The figure is the time from the switch closing (its clock at half the supply) until the capacitor stays within 0.5 LSB of the level that the output held before the kick, up to the switch opening. Half an LSB of 10 bits over the 1.0 V span is 0.488 mV. These rows are the project's own, from the same run on both extracted blocks.

| Acquisition row | Limit | Worst figure | Where | Bench |
|---|---|---|---|---|
| Kick settled to 0.5 LSB at gain 2, 0.15, 0.40 and 0.65 V in (acquisition) | at most 250 ns | 130.5 ns | ff_hot, 0.65 V in, capacitor back at vss | acquisition |
| The same at gain 4, 0.15, 0.2375 and 0.325 V in (acquisition_g4) | at most 250 ns | 192.5 ns | ss_hot, 0.325 V in, capacitor back at vss | acquisition |
| Highest output while tracking at gain 2 (acquisition_peak) | at most 1.71 V | 1.659 V | ff_cold, 0.65 V in | acquisition |
| Highest output while tracking at gain 4 (acquisition_g4_peak) | at most 1.71 V | 1.535 V | ff_cold, 0.325 V in | acquisition |

The worst case is an empty capacitor at the top of the span. At ss_hot and gain 4 the kick takes the output from 1.301 V down by most of a volt, the driver slews back and overshoots to 1.427 V, and the capacitor is inside 0.5 LSB 192.5 ns after the switch closed. At gain 2 the overshoot is larger, and at ff_cold it reaches 1.659 V, 51 mV below the lowest supply; the peak rows keep it below 1.71 V at every corner. A capacitor that comes back at 1.3 V settles in 103.7 ns at worst (ss_hot, gain 4, 0.15 V in). The datasheet's curve (doc/datasheet_acquisition.png, `make datasheet`) draws the worst case.

![The kick of the 3 pF coming back at vss, gain 4, 0.325 V in, ss_hot: output, capacitor, and the capacitor's error against the 0.5 LSB band](doc/datasheet_acquisition.png)

## Power-down and control

The driver is off, at gain 2 or at gain 4. In power-down (pd high), switches in griva_bias pull vbp and vbpc to vdd and vbn and vbnc to vss, which turns off every current source, and take the reference input to vss, so that the host's reference source keeps its compliance. A clamp in griva_stage2 holds o1 at vss, so M6 is off and the output falls to vss through the divider. Waking is then a start-up from a known state.

griva_ctrl (rtl/griva_ctrl.sv) sequences pd and g4 on the converter's clock and tells the converter when the output can be sampled.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | converter clock, 10 to 50 MHz |
| rst_n | in | reset, active low, asserted asynchronously and released synchronously |
| en | in | 1 runs the driver, 0 powers it down |
| gain_sel | in | 0 for gain 2, 1 for gain 4 |
| pd | out | power-down, to the driver's pd |
| g4 | out | tap select, to the driver's g4 |
| ready | out | the output is within 0.1 % in the present setting |

en and gain_sel pass through two flip-flops each. When en rises, pd falls and ready rises WAKE_COUNT clocks later. When en falls, or gain_sel changes while the driver runs, ready falls first, and pd or g4 moves TRACK_COUNT clocks after the last edge at which ready was high. A converter that starts its 250 ns track on an edge at which ready is high therefore finishes it before anything moves, even when ready falls just after that edge (design review, finding 28). ready rises again SETTLE_COUNT clocks after the g4 edge. A change that arrives during a count is taken when the count ends, and the count then starts again. While the driver is powered down, g4 follows gain_sel. Reset leaves pd high, g4 low and ready low.

| Count | Clocks | At 50 MHz | Set from |
|---|---|---|---|
| WAKE_COUNT | 60 | 1.2 us | wake, 0.763 us at ss_cold (now 0.766 us) |
| SETTLE_COUNT | 15 | 300 ns | gain_change, 186.8 ns at ss_hot (now 180.9 ns) |
| TRACK_COUNT | 13 | 260 ns | the converter's track, 250 ns |

The worst cases of the first two were taken from `signoff run signoff/griva.toml` on the extracted core with the schematic divider. With both blocks extracted the same run gives the figures in brackets, and each count still gives at least half again as margin at 50 MHz. At 10 MHz the same counts last five times longer. TRACK_COUNT is set by the converter's track alone, at 50 MHz, the fastest clock.

The host must keep three rules:

- Hold rst_n low until the supply and the reference current are up.
- Keep clk running from any change of en or gain_sel until the controller has answered, which takes TRACK_COUNT and three more clocks (16) for a power-down while the driver runs.
- Stop clk only once pd is high, and start it again before raising en. The controller's clock would otherwise cost more than the whole power-down budget.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| Supply current in power-down, reference excluded (pd_current) | at most 1 uA | 0.60 nA | tt (0.16 uA at ff_hot) | pd_current |
| The iref pin in power-down, the host's 10 uA flowing to vss through the driver (pd_iref_voltage, stretch) | none | 5.5 to 12.5 mV | ff_cold to ss_hot | pd_current |
| Wake, pd edge to 0.1 % of 2 Vin at 0.40 V in (wake) | at most 5 us | 0.766 us | ss_cold | wake |
| Testbench failures at 10 and 50 MHz (logic_failures) | at most 0 | 0 | no corner | logic |
| Unknown outputs after reset (logic_unknown_outputs) | at most 0 | 0 | no corner | logic |
| Routed DRC violations (ctrl_drc) | at most 0 | 0 | | flow |
| Worst setup and hold slack, slow corner, 5 % derate | at least 0 ns | 14.48 and 0.145 ns | ss 100 C 1.60 V | flow |
| Worst setup and hold slack, fast corner, 5 % derate | at least 0 ns | 15.55 and 0.0996 ns | ff -40 C 1.95 V | flow |
| Controller leakage at tt (ctrl_leakage) | at most 0.1 uA | 0.39 nA | tt | flow |
| Controller power at tt, 50 MHz (ctrl_power, stretch) | none | 203 uW | tt | flow |
| Output's entry into its 0.1 % band to each rise of ready (ready_after_band) | at least 0 ns | 119.6 ns | ss_hot | cosim |
| Cycles begun with ready high in which the output left its band (cycles_out_of_band) | at most 0 | 0 of 205 | every corner | cosim |
| Held samples more than 0.5 LSB from the settled level of the setting that ready announced (samples_in_error) | at most 0 | 0 of 12 | every corner | cosim_sampled |

The logic rows run the testbench and the reset test in Icarus (griva/logic.py). The flow rows come from OpenSTA on the routed database of `make flow` (griva/flow_report.py). The cosim bench runs griva_ctrl through d_cosim against the extracted core and divider, with the controller's outputs as standard cells (supply levels, 0.3 ns edges, 2 kOhm into the pins). Its sequence is a supply ramp with the reference 5 us behind it, reset released once both are up, a wake, gain 2 to 4 and back at 0.30 V in with a second request during the settle count, a power-down, the clock stopped and started again, and a second wake. Together, the driver and the controller draw about 1 nA in power-down at tt with the clock stopped (0.60 nA and 0.39 nA).

The sampled cosim bench (benches/cosim_sampled.sp) loads the output with the converter's front end in place of the fixed 3 pF, and runs griva_ctrl together with the converter's sequencer (benches/sar_timing.sv, a fixture) in one Icarus design. The sequencer starts a 250 ns track on an edge at which ready is high whenever the converter is free, once a microsecond while ready stays high, and resets the capacitor to vss during each conversion. The host's sequence is a wake, gain 2 to 4 and back, a power-down with the clock stopped, and a second wake, at 0.30 V in. Each change of en or gain_sel is timed so that ready falls just after an edge on which a track starts, the case of finding 28, and the bench's post script fails unless three of its twelve tracks start so. Each held sample, the capacitor as the switch starts to open, is judged against the output's level before the kick of that setting's track that comes longest after a move of pd or g4. The worst held sample is 0.040 mV off, at ss_hot. With the hold cut to one cycle (fault track_count_one) three samples are off, by up to 600 mV.

The controller's power rose from 159 to 203 uW at 50 MHz with the track count's counter and its comparison.

![The driver under griva_ctrl at ss_hot: output, g4, pd and ready](doc/cosim_timing.png)

The plot is from `make timing`, the cosim bench at ss_hot on the extracted core, where the output settles slowest.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off. `signoff run signoff/griva_opamp.toml` (the drawn core), `signoff run signoff/griva_feedback.toml` (the drawn divider) and `signoff run signoff/griva_macro.toml` (the hard macro) end SIGNOFF PASS. `signoff run signoff/griva.toml` ends SIGNOFF PASS as well. signoff/pending keeps the project's own open items, which gate nothing in signoff and are printed by CI. They are the fs_hot crossing, findings 33 and 34 of the design review's fifth round and findings 36, 38 and 39 of its sixth:

- both gains centred with the Rg halves, built and taken back because the model row then failed at ff_hot (doc/failures.rst, note 28)
- a slew fit with a unique answer, tried but not adopted, since the model then agrees with the transistors only to 14.99 % at ff_cold against the 15 % row (note 27)
- the pair's n-well filtered against the supply at 10 to 30 MHz, built and taken back because the model row missed at one corner or another in six attempts (note 29), with its rows at 10 and 30 MHz and its planted fault
- supply pins that the stock flow's macro grid reaches and a test die with the controller, not built yet
- the model's stage-1 states, not built yet, which notes 27 to 29 all wait for

Planted faults, each a patch that signoff applies to a copy. The circuit and layout faults are rebuilt with `make layout`, which draws the macro again from the patched blocks, and the logic fault patches the RTL alone:

| Fault | Slip | Caught by |
|---|---|---|
| cc_plates_to_vss | the Miller capacitor's bottom plates strapped to vss instead of the output | phase_margin, at every corner |
| bias_feed_from_vbn | the PMOS reference branch fed from vbn, which leaves the bias at zero current | startup, at every corner |
| tail_one_finger | the stage-1 tail left at one finger of nine | settling, at every corner; it also moves the model's fitted GBW and slew rates (doc/model_records.rst) |
| pair_unit_swapped | one unit of the input pair's cross-quad wired to the other side | lvs of the core |
| settle_count_short | griva_ctrl's settle count compared one cycle short, so ready rises a clock early | logic_failures (135 failures of the testbench) |
| track_count_one | griva_ctrl's hold after ready falls cut to one cycle, the order of finding 28 | samples_in_error, 3 samples at every corner |
| tap_on_wrong_unit | the gain-4 tap switch wired between the two halves of Rg1, so gain 4 becomes 2.67 | lvs of the divider, which compares the lengths of the halves merged in series |
| centring_half_short | the half at out drawn at the plain length, so the gain's centring is lost | tap_ratio (0.253 to 0.255 % against 0.1 %, every corner); LVS passes it, since the merged length is only 0.5 % short |
| ground_join_left_out | the macro's ground join left out, the via stack that ties the divider's vss strap to stage 2's vss rail | lvs of the macro, which finds the divider's substrate and devices on a net of their own, since the substrate marker cuts the divider's substrate off |

The tap drawn onto the wrong unit was the slip that the plan expected LVS to miss. netgen merges the halves in series and then compares their summed lengths within 1 %, so it catches that slip, and the divider's own row guards the smaller slips that stay inside LVS's tolerance.

## Use

Two commands do all the set-up on a fresh machine, with ngspice, OpenVAF, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its stock flow in $FLOW_HOME, the SKY130 PDK under $PDK_ROOT and `signoff` installed:

| Command | What it does |
|---|---|
| `make typical` | makes the Python environment, the model, the layout and the controller with its flow, then runs every row's bench at the typical corner at once on all cores (one run folder and one ngspice thread a bench, TYPICAL_JOBS to change the count) and prints the rows' table; from a fresh clone it took 7 min (420 s) on 8 cores, the model bench's fit the longest part |
| `make test` | makes the Python environment, runs pytest, builds the model, the layout, the controller for d_cosim and its place and route, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

| Other target | What it does |
|---|---|
| `make model` | compiles the Verilog-A model with OpenVAF into build/model/griva_opamp.osdi |
| `make layout` | draws the core and the divider with Magic into build/layout/griva_opamp.gds and build/layout/griva_feedback.gds, then the macro from them into build/layout/griva.gds with its LEF, build/layout/griva.lef, and fails when the LEF leaves a routing layer open beyond its pins' access (`python3 -m griva.macro --check`) |
| `make line` | extracts the macro and both blocks (`signoff extract`, into build/extracted/) and writes cells/griva_line.spice from them with griva/line.py; `make extracted` only extracts |
| `make logic` | compiles griva_ctrl with Icarus into build/logic/griva_ctrl.vvp, which the cosim bench runs through d_cosim, and griva_ctrl with the converter's sequencer into build/logic/cosim_sampled.vvp for the sampled cosim bench |
| `make flow` | places and routes griva_ctrl with the stock OpenROAD flow into build/flow (about 1.5 min) |
| `make timing` | the cosim bench at ss_hot and its timing plot, doc/cosim_timing.png |
| `make picture` | renders doc/griva_opamp_layout.png, doc/griva_feedback_layout.png and doc/griva_layout.png from those GDS files with KLayout's Python module ($PYTHON_EXE), and writes the macro's size and pin table, doc/datasheet_macro.rst, from its LEF |
| `make blocks` | block benches (input common-mode sweep, output swing, slow and lagging start-up, noise shares, stage gains) at every corner, tabled in doc/block_benches.txt |
| `make linearity` | the model bench again at every corner with the finding-4 run (no input capacitance), static INL and a 65536-point model spectrum, and the model fitted to a copy with the tail fault, recorded in doc/model_records.rst |
| `make datasheet` | the datasheet's generated parts (doc/datasheet_*.rst: the electrical characteristics by group for both gains, the controller's counts, answers and power, the model's parameters, the area of both blocks and the open items) and its curves (.png) from the last `signoff run signoff/griva.toml`, the curves from simulations of their own |
| `make crossings` | each block's shortest benches at the crossings of process, supply, temperature and passives, and 30-sample mismatch at the headroom corners, recorded in doc/crossings.rst (`make mismatch` writes the same record) |
| `make budget` | the error budget with simulated figures from one run of each bench at tt, doc/budget.rst |
| `make sensitivity` | the table of which device size moves which op-amp figure, from ngspice perturbations of the schematic at the typical corner, doc/sensitivity.rst |

## Ports

| Cell | Ports | Notes |
|---|---|---|
| griva | vin vout iref g4 pd vdd vss | vin is the driver input after the source's 1 kOhm; g4 high selects gain 4; pd high powers the driver down |
| griva_opamp | inp inn out iref pd vdd vss | the core: bias and both stages |
| griva_bias | iref vbn vbnc vbp vbpc pd vdd vss | iref sinks the 10 uA reference; the power-down switches and their inverter |
| griva_stage1 | inp inn o1 vbp vdd vss | pair on pfet_01v8_lvt in its own n-well, tied to vdd |
| griva_stage2 | o1 out vbp pd vdd vss | Cc on cap_mim_m3_1, Rz on res_high_po; the o1 clamp for power-down |
| griva_decap | vbp vdd | PMOS gate capacitance that holds vbp to vdd |
| griva_feedback | out inn g4 vdd vss | Rf = Rg = 9 kOhm from eight 2.25 kOhm halves of res_high_po_5p73; XS2 joins the fb tap to inn at gain 2, XS4 the rgm tap at gain 4; a local inverter drives XS2 |
| griva_line | vin vout inn iref g4 pd vdd vss | the line between the core and the divider, the macro's extraction less the blocks' own, written by griva/line.py; placed beside griva or beside the two blocks |

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| layout/ | the Magic scripts of the core (griva_opamp.tcl, with one script for each of its blocks), of the divider (griva_feedback.tcl) and of the macro (griva.tcl), and the picture renderer |
| model/ | the Verilog-A model of the op-amp core |
| rtl/ | griva_ctrl, the controller, in SystemVerilog |
| tb/ | griva_ctrl's self-checking testbench and reset test, for Icarus |
| flow/ | griva_ctrl's configuration, constraints and run script for the stock OpenROAD flow on sky130hd |
| benches/ | ngspice decks, one a bench, the model bench's decks (benches/model/), the converter's fixtures (its front end, sar_frontend.spice, and its sequencer, sar_timing.sv, with the sampled cosim bench's top), the crossing corners (crossings.toml) and the model records' configuration (model_records.toml) |
| griva/ | measurement code used by the benches, the model's fit and bench, the error budget, the datasheet generator (griva/datasheet/: the run, its tables, its curves and the command line), the macro's pin table (macro.py), the line's writer (line.py), the sensitivity script and the records |
| signoff/ | the sign-off configuration of the driver, the analog configurations of the core, the divider and the macro, the locked limits and the pending list |
| doc/ | datasheet, error budget, sensitivity table, design review, failure notes, block-bench, crossings and model records, layout picture |
| tests/ | pytest cases, tests/cases/ (inputs written here), tests/faults/ (planted faults) |

The Python code needs numpy, scipy and matplotlib, and pytest for the tests. `make` installs them into .venv. The model needs OpenVAF, the logic Icarus Verilog (iverilog, vvp), and the flow Yosys, OpenROAD and the stock flow in $FLOW_HOME.
