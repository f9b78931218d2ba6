Design review
=============

The plan was reviewed before any circuit existed, with only the specification and the plan to go on. Each finding below has the fix that the plan took, and the test or run that now covers it. Each figure names its run. In the first three rounds, rows of `signoff run signoff/griva.toml` simulated the extracted core with the schematic divider, and those tables keep the figures of that time. In the fourth round both blocks are extracted, and the block benches that probe devices by name (icmr, swing, noise_shares) run on the schematic. Where the circuit later departed from the plan's fix, the row says so and the note in Design failures gives the cause.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - On pfet_01v8 the pair needs a Vsg of 1.13 V at tt and 1.24 V at ss_cold, so at the 0.65 V input its source would sit above the 1.71 V supply and the tail would be cut off.
     - serious
     - The input pair alone moves to pfet_01v8_lvt in its own n-well. The circuit ties that n-well to vdd rather than to the pair's source (Design failures, note 3).
     - Bench icmr at every corner on the schematic (tail margin 143 mV at ss_cold, `make blocks`), and at the crossings and with 30 mismatch samples (`make crossings`, worst tail margin 136 mV at ss_cold). Benches thd and step at ss_cold and ff_hot on the extracted core in every `signoff run`.
   * - 2
     - With the low-threshold pair, both pair drains bind at the 0.15 V input at ff_hot, where the mirror and M6 set them near 0.5 V.
     - serious
     - The mirror runs in weak inversion and M6 is sized for a low Vgs6. The circuit needed more than the plan gave: the vdd-tied n-well, and M6 at W/L 2000 at first and now 3200 with the mirror at W/L 480 (Design failures, notes 3, 13 and 15).
     - Bench icmr at every corner on the schematic, printing both pair margins and V(o1) at the 0.15 V input (100 and 101 mV, 0.49 V at ff_hot, `make blocks`), and with 30 mismatch samples (worst 97 mV, `make crossings`). Row thd at every corner on the extracted core (worst -75.7 dBc at ss_cold), and the row thd_fast_low_supply at ff_hot and 1.71 V (-77.3 dBc). The pair leaves saturation at the fs_hot crossing, which is outside the sign-off corners (Design failures, note 8, and signoff/pending).
   * - 3
     - The noise budget left out the NMOS mirror's flicker noise and used an optimistic gm1, for an estimate of 65.4 dB.
     - serious
     - Rf = Rg = 10 kOhm, mirror L of 1 um, and a budget with the mirror and pair flicker noise. The circuit went further: stage 1 at 120 uA with the pair at W/L 160 and the mirror at W/L 240 (Design failures, notes 4 and 6), and for gain 4 the tail at 135 uA and the mirror at W/L 480 (notes 13 and 15).
     - Row dynamic_range, 69.88 dB at ss_hot on the extracted core (`signoff run`). Bench noise_shares at every corner on the schematic, printing the share of each signal-path device, the divider, the source and the bias at 1 kHz, at 100 kHz and over the band (`make blocks`). At ss_hot the two mirror devices carry 44 % of the band's noise power, the divider 35 % and the pair 13 %.
   * - 4
     - The planned model has no input capacitance, so its loop lacks the feedback pole and its settling time differs from the transistors' by about 34 % at ss_hot.
     - serious
     - The model carries the inverting input's capacitance and closes its loop through the same divider netlist.
     - The model carries the inverting input's capacitance to ground (Cin) and to the non-inverting input (Cdiff), both fitted from a closed-loop input-current run, and its loop uses the divider netlist that signoff gives the bench (Design failures, note 11). Row model_settling at every corner on the extracted core, worst 5.6 % at ff_hot (`signoff run`; Design failures, note 16). The finding-4 run, the same bench with both capacitances taken out, in Model records, under Input capacitance (`make linearity`). The pytest cases of the two-capacitance fit and of a two-pole response.
   * - 5
     - The planted circuit faults as first sketched are not caught.
     - serious
     - Each fault is a slip that fails its row against the design's own margins, and the design is not changed to catch it. Cc is sized for the loop, so the Miller fault is the bottom plates strapped to vss (Design failures, notes 5 and 7).
     - Fault cc_plates_to_vss, caught by phase_margin at every corner (-12.4 to -16.6 deg). Fault bias_feed_from_vbn, caught by startup at every corner (20 us). Fault tail_one_finger, the stage-1 tail at one finger of nine, caught by settling at every corner (499 to 765 ns), which moves the model's fitted unity-gain frequency and input-stage slew rates down by a factor of six to ten (Model records, under Tail fault). All three patch the schematic and the layout script and are rebuilt with `make layout`. Fault pair_unit_swapped (layout), caught by lvs of the core in `signoff run signoff/griva_opamp.toml`.
   * - 6
     - The startup row can pass on a driver that never starts, since an output parked at a rail is already within 1 % of its own final value.
     - serious
     - The bench measures against the expected 0.80 V, and a trace that ends outside the band reports its full length.
     - The pytest case of a trace that settles to a wrong level. Fault bias_feed_from_vbn, which leaves the bias in its zero-current state (20 us at every corner). Benches startup_lag (reference 5 us behind the supply, 6.16 us at worst) and startup_slow (100 us ramp, 67.3 us at worst) on the extracted core at every corner, `make blocks`.
   * - 7
     - Output-high headroom binds at ss_hot, not ss_cold.
     - minor
     - M7 sized for about 0.3 V of Vsd,sat at ss_hot.
     - Bench swing at every corner on the schematic: M7 keeps 268 mV over Vdsat at 1.3 V at ss_hot (`make blocks`).
   * - 8
     - The offset budget left out the divider's ratio mismatch and the finite-gain mean.
     - minor
     - Divider units 1.41 um wide, both terms in the budget.
     - The offset row, -4.06 mV as mean and 3 sigma at ss_hot on the extracted core, and 4.76 mV at ss_cold on the schematic (`signoff sim signoff/griva.toml offset --schematic`). The Error budget, in its first table.
   * - 9
     - Loop-gain injection gives T, which reads 6 dB low as open-loop gain.
     - minor
     - The loop bench prints A0 = T(0) / beta, with beta from the same run.
     - The pytest case with known T and beta. Bench loop at ss_cold on the extracted core (67.00 dB).
   * - 10
     - Stage 2 did not meet the zero-offset ratio once the mirror runs in weak inversion.
     - minor
     - Stage 2 at 250 uA, sized by the ratio and by the Vgs6 bound.
     - Bench transfer prints the systematic offset at the nominal point (-0.14 mV at tt on the schematic, `signoff sim signoff/griva.toml transfer --corner tt --schematic`).

Second round: the second gain setting
-------------------------------------

The plan for gain 4 was reviewed in the same way before it was built. The figures below are from `signoff run signoff/griva.toml` on the extracted core with the schematic divider, unless a row names another run. Findings 15, 17 and 18 concern the controller and power-down, and are covered by the runs of the third round.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 11
     - The case for switching Cc rested on a settling estimate that was too slow by half; with all four Miller units, gain 4 settles inside 250 ns at ss_hot by estimate.
     - serious
     - Cc stays whole at both settings, and no switch enters the Miller loop.
     - Row settling_g4 at every corner, worst 200.8 ns at ss_hot.
   * - 12
     - The noise column scaled all noise power with the bandwidth; taken apart into flicker and white, the output noise at gain 4 misses the dynamic-range row.
     - serious
     - Flicker and white apart in the budget; the mirror's gate area at a fixed W/L named as the lever. The circuit needed other levers, since the flicker part is 3 % of the noise at gain 4 (Design failures, note 14).
     - Row dynamic_range_g4, 66.19 dB at ss_hot. Bench noise_shares at gain 4 on the schematic (`signoff sim signoff/griva.toml noise_shares --corner ss_hot --schematic --at g4=1`): mirror 49 %, divider 28 %, pair 14 % of the band's noise power.
   * - 13
     - THD at gain 4 had no estimate; with 6 dB less loop gain at 100 kHz it misses -66 dBc by about half a decibel at ff_hot.
     - serious
     - The NMOS Vgs at the 0.15 V input as the lever. The circuit moved the mirror, M6 and the tail together (Design failures, notes 13 and 15).
     - Row thd_g4 at every corner, worst -78.44 dBc at ss_cold, and row thd_g4_fast_low_supply at ff_hot and 1.71 V, -74.28 dBc.
   * - 14
     - A released Miller unit loads the output or kicks it when it is reconnected.
     - serious
     - No Miller unit is switched.
     - Row phase_margin_g4 at every corner with the core as drawn, worst 76.7 deg at ff_cold. Row gain_change at every corner, worst 186.8 ns at ss_hot, and row overload_g4, worst 221.2 ns at ss_hot.
   * - 15
     - The start-up count does not cover the start-up row, so ready would rise before the output is in its band.
     - serious
     - The host holds rst_n or en low until the supply and the reference are up, and a wake count runs from the pd edge.
     - Row wake at every corner, worst 0.763 us at ss_cold, and the cosim bench at 50 MHz with the reference 5 us behind the supply, whose ready rises at least 113.7 ns after the output is in its band (row ready_after_band).
   * - 16
     - The tap switch's overdrive at ss_cold and 1.71 V is about 0.28 V, not 1.06 V, so its on-resistance is near four times the first estimate.
     - minor
     - The switches are sized at ss_cold and 1.71 V.
     - The gain-2 rows with the switches in place: phase_margin 63.2 deg at ff_cold, dynamic_range 69.88 dB at ss_hot, function at worst 1.9974 V/V at ff_hot.
   * - 17
     - The settle count equals the gain_change limit, counted from an edge before the end state began.
     - minor
     - 30 cycles, counted from the g4 edge.
     - SETTLE_COUNT is 15 clocks (300 ns at 50 MHz) against gain_change's 186.8 ns at ss_hot. The testbench's count check (row logic_failures), which catches the fault settle_count_short.
   * - 18
     - An asynchronous reset in the middle of a gain change moved two controls together through a poorly damped state.
     - minor
     - Gone with finding 11, since only g4 remains.
     - The testbench resets in the middle of each sequence (row logic_failures, 0).

Third round: power-down and the controller
------------------------------------------

The power-down circuit and griva_ctrl were reviewed before they were built. The figures are from `signoff run signoff/griva.toml`, whose cosim bench runs griva_ctrl through d_cosim against the extracted core at every corner, and whose logic and flow benches run the testbenches and read the routed controller.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 19
     - A controller that keeps its clock in power-down draws far more than the 1 uA budget, and no simulation with Icarus would show it.
     - serious
     - One power-down budget for the driver and the controller. The host stops clk once pd is high, and the controller's leakage is held beside pd_current.
     - Row ctrl_leakage from the flow's power report, 0.33 nA at tt, beside pd_current, 0.60 nA at tt; the stretch row ctrl_power gives 159 uW with the clock running at 50 MHz. The routed controller has 20 flip-flops, not the 15 of the estimate. With the track count of finding 28 the same rows read 0.39 nA and 203 uW.
   * - 20
     - With the clock stopped two edges after en falls, the synchroniser still holds the old en, so the driver stays on.
     - serious
     - The host keeps clk running until the controller has answered (four clocks to power down, and 16 since the track count of finding 28) and starts it again before raising en.
     - The testbench stops clk once pd is high, holds it stopped and starts it again before en rises, and checks that pd, g4 and ready hold and that the wake then follows (row logic_failures, 0). The cosim bench stops the clock for 1 us in power-down at every corner.
   * - 21
     - ready fell on the edge at which pd rose, so a sample registered on that edge would see the o1 clamp step the output.
     - serious
     - pd, like g4, moves one clock after ready falls.
     - The testbench checks on every pd and g4 edge that ready was low (row logic_failures, 0). Row cycles_out_of_band, 0 of 229 cycles at every corner in the cosim bench.
   * - 22
     - With rst_n high at start-up the flip-flops stay unknown in Icarus, so the reset test could never pass.
     - serious
     - The host holds rst_n low until the supply and the reference are up.
     - The reset test (row logic_unknown_outputs, 0). The cosim bench releases rst_n only after the supply and a reference 5 us behind it are up.
   * - 23
     - The planned d_cosim check of ready could not fail, since the counts carry margin, and the wake row proved the output only to 1 %.
     - minor
     - The cosim bench prints the time from the output's entry into its 0.1 % band to each rise of ready, and the wake row is taken to 0.1 %. The logic fault is caught by the testbench's count check.
     - Row ready_after_band at every corner, least 113.7 ns at ss_hot. Row wake to 0.1 %. Fault settle_count_short, caught by logic_failures (141 failures).
   * - 24
     - A wake count of 500 clocks lasts 50 us at 10 MHz and has no margin at 50 MHz against a 10 us row.
     - minor
     - Both counts are set at 50 MHz from the measured worst case with half again as margin, and the wake row is 5 us to 0.1 %.
     - Row wake at every corner, worst 0.763 us at ss_cold, so WAKE_COUNT is 60 (1.2 us at 50 MHz). The testbench's en-to-ready check at 10 and 50 MHz.

Fourth round: gain accuracy, the drawn divider and acquisition
--------------------------------------------------------------

Before the divider was drawn, the gain was measured under mismatch, and the plan for matched units, the drawn divider, acquisition into the converter's switched capacitor, supply rejection and the model at gain 4 was reviewed by one more reviewer who had the specification, the plan, the present design's cells, decks and records, and the kit's resistor model. The table keeps the findings that the divider, the acquisition benches and the controller's track count answer. The figures are from `signoff run signoff/griva.toml`, which simulates both blocks extracted, and `signoff run signoff/griva_feedback.toml`. The plan's sections on the model at gain 4 and on supply rejection drew no finding. Their rows are model_settling_g4, at worst 5.22 % at ss_cold with nothing fitted again, and the supply-rejection stretch rows at both gains.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 25
     - The function rows are taken without mismatch. Over 30 samples at tt the gain ran from 1.986 to 2.010 and from 3.952 to 4.030 as mean and 3 sigma, from 1.41 um wide units with a sigma near 0.43 % each.
     - serious
     - Eight halves of res_high_po_5p73, 220 um2 of body each, drawn A B C D D C B A, and rows for the gain's spread at both gains (Design failures, note 19).
     - Rows function_spread, 1.9986 to 2.0073 as mean and 3 sigma, and function_g4_spread, 3.9909 to 4.0111, both over 30 samples at tt on both extracted blocks.
   * - 26
     - Area alone leaves gain 4 at 3.9911 less 3 sigma, about 0.001 inside the limit, since identical units fix the ratio and the finite-gain error of 0.22 % stays.
     - serious
     - The half at out is 0.82 um longer (46 Ohm), which centres gain 4 near 4.000 and puts gain 2 near +0.1 %.
     - Row function_g4, 4.0006 to 4.0025 over the corners, and function, 2.0024 to 2.0032. The spread rows above, whose 30-sample means are 4.0010 and 2.0030. Fault centring_half_short, caught by tap_ratio.
   * - 27
     - A transmission gate as the converter's switch has a dead band near 0.95 V at ss_cold and 1.71 V, where neither device conducts, and the planned cases would have hidden it.
     - serious
     - The converter's front end in the benches (benches/sar_frontend.spice, the converter's fixture and not part of griva) is a bootstrapped NMOS switch from kit devices, its boost capacitor 14 x 14 um of cap_mim_m3_1, into 3 pF, with a reset switch to vss or to 1.3 V. Each gain runs the bottom, the middle and the top of its span, and each run takes one sample from each reset level.
     - Rows acquisition, at worst 130.1 ns at ff_hot with 0.65 V in, and acquisition_g4, at worst 193.0 ns at ss_hot with 0.325 V in, the capacitor coming back at vss; both at most 250 ns at every corner. At ss_cold and 1.71 V the mid-scale cases, 0.80 and 0.95 V out, settle in 76.0 and 36.5 ns at gain 2 and in 132.4 and 66.2 ns at gain 4, from vss and from 1.3 V. Rows acquisition_peak and acquisition_g4_peak keep the output while tracking below 1.71 V (at worst 1.659 V at ff_cold, gain 2).
   * - 28
     - ready fell at one edge and g4 or pd moved at the next, inside a 250 ns track that the converter had started on the edge at which ready fell, and cycles_out_of_band could not see it.
     - serious
     - After ready falls, griva_ctrl holds pd and g4 until TRACK_COUNT (13) edges after the last edge with ready high, 260 ns at 50 MHz. A second d_cosim bench (cosim_sampled) runs griva_ctrl with the converter's sequencer and front end, and judges each held sample.
     - The testbench's checks that pd and g4 move no sooner than TRACK_COUNT edges and 250 ns after an edge with ready high, at 10 and 50 MHz (row logic_failures, 0). Row samples_in_error, 0 of 12 samples at every corner, with 3 of the 12 started on an edge at which ready fell. Fault track_count_one, the hold cut to one cycle, which puts 3 samples in error.
   * - 29
     - LVS merges series resistors, so a gain-4 tap drawn between the two halves of Rg1 might pass it, and a spread row would not see a systematic shift.
     - minor
     - The divider's own row, tap_ratio, holds the ratio at each tap to its designed value at every corner.
     - Fault tap_on_wrong_unit: netgen compares the merged lengths, so LVS catches the slip (XRg1a 38.43 against 76.86 um). Fault centring_half_short moves a merged length by 0.5 %, inside the 1 % that LVS allows, and tap_ratio catches it (0.258 % against 0.1 %). Row tap_ratio, at worst 0.00012 % at ss_hot.
   * - 30
     - The loop and model decks instantiate the core and the divider themselves, so wire loads moved into the top cell would drop out of them.
     - minor
     - The line between the core and the divider is one subcircuit, griva_line (10 fF on out, 30 fF on inn), in griva and in every deck that joins the two blocks.
     - Row phase_margin, 62.2 deg at ff_cold, and row model_settling, 4.51 % at worst, both on decks that instantiate griva_line.

Rows 25, 26 and 29 keep the figures of the fourth round. The fifth round's centring with the Rg halves (finding 33) and the divider's stacked tracks (Design failures, note 24) have moved them since.

The reviewer found no fault in the units' resistance and sigma or in the feedback pole with the larger poly. The reviewer took dynamic_range_g4 to keep its 0.19 dB, since the resistance was unchanged, but a trial showed the poly's capacitance costing 0.1 dB. The divider went to 9 kOhm for Rf and Rg to mend it (Design failures, note 20), and the row is 66.23 dB at ss_hot. The larger poly also made the model's agreement hinge on a slow tail that the model lacked (note 21).

Fifth round: the hard macro, centring and reproducible fits
-----------------------------------------------------------

With the specification built and both leaf blocks drawn, a clean-clone run of the project showed gain 2 sitting 0.15 % high, the model's slew fit giving other figures on another machine, and an untraced dip in the supply rejection at gain 4. The plan for the hard macro, the gain's centring at both settings, reproducible fits and the end of supply rejection was reviewed by one reviewer who had the specification, the plan, the present cells, layout scripts, configurations and the extracted netlists of the two blocks. The table keeps the findings that the macro answers, with figures from `signoff run signoff/griva_macro.toml` and `signoff run signoff/griva_feedback.toml`, and from `signoff sim signoff/griva.toml` runs of single benches with the extracted line. Findings 33 (both gains centred with the Rg halves) and 34 (a slew fit with a unique answer) were built and tried, but not kept (Design failures, notes 28 and 27), and stand in the pending list; the row for 33 gives what its trial showed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 31
     - A layout key for griva in griva.toml would hide its children's layouts from the decks that instantiate the core and the divider themselves (loop, the model's decks, the block benches), the line's ideal capacitors in griva.spice would fail the macro's LVS, and reading inn's capacitance from the flat macro would count the blocks' own again.
     - serious
     - griva.toml keeps listing the two leaf blocks. The macro has its own analog configuration, signoff/griva_macro.toml, with the gain-4 step on the whole extracted macro. griva.spice holds only the two blocks, and griva_line carries the macro's extraction less both blocks' own, net by net, written by griva/line.py, which every deck places beside griva (on its inner net xdut.inn) or beside the two blocks.
     - Row macro_settling_g4 at every corner, at worst 194.9 ns at ss_hot on the whole extracted macro, against 194.7 ns for settling_g4 on the extracted blocks with the extracted line (`signoff sim signoff/griva.toml step --corner ss_hot`). Row phase_margin, 62.03 deg at ff_cold (`signoff sim signoff/griva.toml loop --corner ff_cold`), on the loop deck with griva_line. `python -m griva.line --check` prints how far a fresh extraction lies from the committed line.
   * - 32
     - Both blocks tap the substrate, so extraction joins their grounds whether or not a metal join is drawn, and a join left out would pass LVS while in silicon the divider's current returned through the substrate.
     - serious
     - The macro draws the substrate marker (81/53) over the divider, so only the drawn join ties the grounds. Rg2's head has its own metal3 strap straight down to the divider's vss pin at its bottom edge, and the macro's ground join (a via stack under that pin, named ground_join in layout/griva.tcl) ties it to stage 2's vss rail, which runs on along the bottom edge. The divider is extracted with resistance in its own configuration and in griva.toml.
     - Fault ground_join_left_out, caught by the macro's LVS (the divider's substrate and devices come out on a net of their own, apart from the vss pin). Row tap_ratio with the divider's tracks and strap extracted, at worst 0.0128 % at ff_cold (Design failures, note 24).
   * - 35
     - Magic makes a label a LEF pin only when it is declared a port, and without -hide the obstructions cover only drawn metal, which leaves metal5 open over o1 and inn.
     - serious
     - The macro script declares each of the seven labels a port in griva.spice's order with its class and use (vout output, vdd power, vss ground), paints Magic's metal5 obstruction over the whole outline, and writes the LEF with -hide.
     - The lef check of signoff/griva_macro.toml. The LEF has the seven pins, and metal5 is obstructed over the whole 295 by 102 um outline.
   * - 33
     - Centring gain 2 by shortening the out half's extra length would leave the divider's planted fault (that half drawn at the plain length) moving the taps by only 0.105 %, against tap_ratio's 0.1 %, and tap_ratio's bench took one reference length for every lower half.
     - serious
     - The out half keeps its +0.82 um, and tap_ratio's designed divider takes each half's own length. Rg1's halves 0.16 um longer (9.1 Ohm) and Rg2's 0.07 um (4.0 Ohm), chosen from the two 30-sample means at tt with the divider's metal extracted (2.0030 and 4.0015), were built and then taken back (Design failures, note 28). Open in the pending list.
     - The trial's rows: function_spread 1.9967 to 2.0032 with a mean of 1.99997, and function_g4_spread 3.9905 to 4.0093 with a mean of 3.99986 (`signoff sim signoff/griva.toml transfer --corner tt`); tap_ratio at worst 0.0146 % and centring_half_short still caught at 0.253 to 0.255 % (`signoff run signoff/griva_feedback.toml`); model_settling 18.25 % at ff_hot (`signoff run signoff/griva.toml` on a clean clone), which took it back.

Sixth round: the filtered n-well, the macro on a die and the model's stage-1 states
-----------------------------------------------------------------------------------

A clean-clone run showed the pair's n-well carrying the supply's path between 1 and 30 MHz and the macro's LEF leaving 55 % of metal4 open to a die router. The plan's sections on the filtered n-well, the macro on a die and the model's stage-1 states were reviewed by one reviewer who had the specification, the plan, the present cells, decks, model, layout scripts, failure notes and the macro's LEF. The table keeps each finding with what answers it now. Findings 37 and 40 are built. Finding 36 was built and taken back (Design failures, note 29), and findings 38 and 39 are not built yet. All three stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 37
     - Magic replaces metal1 to metal3 and their vias with obsm1 to obsm3 when the obstruction is painted over them. Painted after the wires, as obsm5 was, the obstruction would erase the macro's own wiring, and the clean macro would read in LVS like its planted fault.
     - serious
     - layout/griva.tcl paints obsli and obsm1 to obsm5 over the outline, 5 nm short of it, before any wire or pin, sets OBS_BBOX to the outline, and erases the lower obstructions once the LEF is written, so the GDS carries no fill-block layer that would shield the wiring in extraction (Design failures, note 30).
     - LVS of `signoff run signoff/griva_macro.toml` (46 devices and 7 ports match), the macro's lef check, and the planted fault ground_join_left_out, still caught by LVS. `signoff extract signoff/griva_macro.toml griva` gives the same netlist as before the obstruction, and `python -m griva.line --check` shows no drift.
   * - 40
     - li1 is a routing layer in the kit's technology LEF, and 9 % of it lay open above the core, so a check of every routing layer would fail while only metal1 to metal5 were obstructed.
     - minor
     - li1 is obstructed over the outline with the other layers.
     - griva/macro.py's report, run by `make layout`, which fails when any layer is open beyond 0.5 um around its pins: 0 um2 open on li1, metal4 and metal5, and 13.8, 27.3 and 88.9 um2 on metal1 to metal3, all within the pins' access. Its pytest cases include a LEF with metal4 left open and one with a hole in metal2, which must fail.
   * - 36
     - With 1.5 to 2 pF on the well, a 0.5 V step kicks the well by 40 to 75 mV through the pair, and its slow recovery would move settling by 5 to 30 ns, which the model has no state for.
     - serious
     - The filter was built with about 10 pF of nfet_01v8 gate behind 40 kOhm of res_high_po, and the step bench prints the distance from the final value 150 and 250 ns after each edge (late_rise_150ns_mv and the like). The well's kick then left settling within 1 % at every corner, but the model row could not be held at every corner in six attempts, mostly where a ringing peak sat within 0.06 mV of the band's edge. Taken back, open in the pending list until the model has the stage-1 states of finding 39.
     - Design failures, note 29, with each attempt's model_settling at each corner it was run, and the supply rejection record (10 and 30 MHz at every corner with the filter).
   * - 38
     - The stock flow powers a macro only through metal4 pins under its metal5 straps, and the macro's supply pins are small metal1 shapes, so a die built by that flow leaves GRIVA unpowered.
     - serious
     - Not built yet: vdd and vss as metal4 pins with metal5 open over them, and a test die with griva_ctrl built by the stock flow.
     - Open in the pending list.
   * - 39
     - A stage-1 state sized from the tail node's small-signal admittance would divert four times the transistors' current while slewing.
     - serious
     - Not built yet: the common-source node's capacitance from a large-signal stage-1 bench, and the mirror's pole.
     - Open in the pending list.
