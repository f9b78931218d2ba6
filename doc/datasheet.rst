GRIVA datasheet
===============

GRIVA is a non-inverting ADC driver on SKY130 with two gain settings. At gain 2 it takes a telemetry sense voltage of 0.15 to 0.65 V from a 1 kOhm source and drives it as 0.3 to 1.3 V onto the 3 pF sampling capacitor of a 10-bit SAR converter; at gain 4, selected by the g4 pin, it takes 0.15 to 0.325 V to 0.6 to 1.3 V. The amplifier is a two-stage Miller op-amp with a PMOS input pair, and a res_high_po divider with Rf = Rg sets the gain, with its middle tap (gain 2) or its lower tap (gain 4) switched to the inverting input.

Both leaf blocks, the op-amp core (griva_opamp) and the divider (griva_feedback), are drawn and extracted, so every simulated figure below comes from the extracted layout, unless it says otherwise.

Block diagram
-------------

::

                    iref (10 uA)
                         |
                  +--------------+
                  |  griva_bias  |
                  +--------------+
                         | vbp
                  +--------------+  o1  +--------------+
   vin ---------->| inp          |----->| griva_stage2 |-----+-----> vout (3 pF)
                  | griva_stage1 |      +--------------+     |
             +--->| inn          |                           |
             |    +--------------+                           |
             |           inn      +----------------+         |
             +--------------------| griva_feedback |<--------+
                                  +----------------+
                                          ^ g4

============  ==============  ===========================================================================
Block         Cell            Contents
============  ==============  ===========================================================================
Bias          griva_bias      wide-swing cascoded NMOS and PMOS mirrors fed from the 10 uA reference, and
                              the power-down switches
Decoupling    griva_decap     PMOS gate capacitance that holds the bias line vbp to vdd
Stage 1       griva_stage1    PMOS pair on pfet_01v8_lvt in its own n-well, NMOS mirror load, PMOS tail
Stage 2       griva_stage2    NMOS common source with a PMOS load, Miller Cc on cap_mim_m3_1, Rz on res_high_po,
                              and the power-down clamp on o1
Feedback      griva_feedback  Rf from vout to fb and Rg from fb to vss, 9 kOhm each on res_high_po, with
                              NMOS tap switches to inn from fb (gain 2) and from Rg's middle (gain 4)
============  ==============  ===========================================================================

The input pair is the low-threshold pfet_01v8_lvt, because the standard pfet_01v8 would need its source above the supply at the 0.65 V input. Every other transistor is nfet_01v8 or pfet_01v8.

Pins
----

The top cell is griva, with its ports in this order.

======  =========  ===========================================================
Pin     Direction  Description
======  =========  ===========================================================
vin     input      driver input, after the source's 1 kOhm
vout    output     driver output, to the converter's sampling capacitor
iref    input      sinks the 10 uA reference current
g4      input      gain select: low for gain 2, high for gain 4 (a logic level of the supply)
pd      input      power-down: high turns the driver off (a logic level of the supply)
vdd     supply     positive supply
vss     supply     ground
======  =========  ===========================================================

Operating conditions
--------------------

These are the specification's conditions. Every bench drives vin through the 1 kOhm source and loads vout with 3 pF.

=========================  =====  =====  =====  ====
Parameter                  Min    Typ    Max    Unit
=========================  =====  =====  =====  ====
Supply voltage             1.71   1.8    1.89   V
Junction temperature       -40    27     105    C
Reference current                 10            uA
Source resistance                 1             kOhm
Load capacitance                  3             pF
Input voltage              0.15          0.65   V
Output voltage             0.3           1.3    V
=========================  =====  =====  =====  ====

The sign-off corners are tt at 1.8 V and 27 C, ss at 1.71 V with high sheet resistance and capacitance at -40 C and 105 C, and ff at 1.89 V with low sheet resistance and capacitance at -40 C and 105 C.

Electrical characteristics
--------------------------

The Limit column gives each row's limit: the specification's, or the project's own for the rows that the specification does not set, such as those at gain 4, of acquisition, of power-down and of the controller. Stretch rows are printed and hold no limit. The Source column says whether a figure comes from the model, the schematic or the extracted layout. The run was made on a clean clone of the project with an empty HOME.

.. include:: datasheet_tables.rst

Typical curves
--------------

.. include:: datasheet_curves.rst

Power-up
--------

The driver starts when the supply and the reference current come up with pd low. The bias is fed from a plain mirror of the reference, so it has no zero-current state and needs no start-up circuit. The start-up row in the electrical characteristics gives the time from the start of a 1 us ramp of both until the output stays within 1 % of 0.80 V, with the input held at 0.40 V.

Power-down
----------

With pd high, switches in the bias pull its PMOS lines to vdd and its NMOS lines to vss, take the reference input to vss, and a clamp holds the first stage's output at vss. Every current source is then off, and the output falls to vss through the divider. The driver's supply current in power-down, with the reference excluded, is in the pd_current rows of the electrical characteristics, and the time from the pd edge back to 0.1 % in the wake row.

The reference current has its own path in power-down. The switch on iref takes the pin to vss, so the host's 10 uA flows on to vss through the driver, with the pin a few millivolts above vss (the row of the iref pin), and the host's source keeps its compliance. That current is the host's and is not in the driver's power-down budget. A host that turns its reference off in power-down must bring it back before pd falls, since the wake row starts with the reference present.

Gain setting
------------

g4 low closes XS2 between the divider's middle tap and the inverting input, for gain 2; g4 high closes XS4 on the lower tap, for gain 4. The Miller capacitor is the same at both settings, and no switch is in the compensation. A change of g4 settles to 0.1 % of the new output within the gain_change row's figure, and the overload_g4 row gives the recovery from the output's upper wall at gain 4. Every bench drives g4 through 2 kOhm with 1 ns edges, a stand-in for a standard cell's output. Every row of the specification is run at gain 2, and the rows of the group Gain 4 repeat those that the gain bears on.

Acquisition
-----------

The converter's switched sampling capacitor kicks the output at the start of every sample. The acquisition rows put the converter's front end behind the output (a bootstrapped NMOS switch into 3 pF, 250 ns track at 1 MS/s, the capacitor reset to vss or to 1.3 V between samples) and give the time from the switch closing until the capacitor stays within 0.5 LSB (0.488 mV) of the level that the output held before the kick, at the bottom, middle and top of each gain's span. The acquisition_peak rows give the highest output while tracking, which stays below the lowest supply. The curve of the kick and its recovery draws the worst case. Under griva_ctrl, with the same front end and a sequencer that starts a track on every free edge with ready high, the samples_in_error row counts the held samples more than 0.5 LSB from the settled output.

Supply
------

The driver has no filter on its supply. The Supply rejection rows give the output-referred rejection at 1 kHz, 100 kHz and 1 MHz, and the supply_ripple rows the error that 10 mV of ripple on vdd puts on the output at 1, 10 and 30 MHz, the amplitude that a sample can catch. Above a few megahertz the loop no longer holds the output against the supply, so the integrator keeps the driver's vdd quiet in the band where a processor's supply carries most of its noise. For example, an output error under half an LSB (0.488 mV) needs the ripple on vdd below 10 mV times 0.488 mV over the row's figure at that frequency. A filter in the macro would not pay: a pole at 10 MHz behind 50 Ohm needs about 320 pF, some 38000 um2 of MOS gate, more than the whole macro.

At low frequency the rejection is set by the input pair's n-well, which is tied to vdd for headroom at the 0.15 V input, so the supply moves the pair's thresholds through the body effect. At gain 4 the input sits lower and the noise gain is twice that of gain 2, so the rejection at 1 kHz is up to 19 dB lower there than at gain 2.

Controller
----------

griva_ctrl (rtl/griva_ctrl.sv) drives pd and g4 from the host's en and gain_sel on the converter's clock, and raises ready once the output can be sampled. It is synthesised and placed and routed on sky130hd by the stock OpenROAD flow.

=========  =========  ============================================================
Port       Direction  Meaning
=========  =========  ============================================================
clk        input      converter clock, 10 to 50 MHz
rst_n      input      reset, active low, asserted asynchronously, released synchronously
en         input      1 runs the driver, 0 powers it down
gain_sel   input      0 for gain 2, 1 for gain 4
pd         output     power-down, to the driver's pd
g4         output     tap select, to the driver's g4
ready      output     the output is within 0.1 % in the present setting
=========  =========  ============================================================

en and gain_sel pass through two flip-flops each. When en rises, pd falls and ready rises WAKE_COUNT clocks later. When en falls, or gain_sel changes while the driver runs, ready falls first, and pd or g4 moves TRACK_COUNT clocks after the last edge at which ready was high, so that a converter's 250 ns track started on that edge finishes before anything moves. ready rises again SETTLE_COUNT clocks after a g4 edge. A change that arrives during a count is taken when the count ends. While the driver is powered down, g4 follows gain_sel. Reset leaves pd high, g4 low and ready low. The host holds rst_n low until the supply and the reference are up, keeps clk running until the controller has answered a change, and may stop clk once pd is high, starting it again before it raises en.

.. include:: datasheet_control.rst

Layout
------

The op-amp core is drawn by a Magic script from the kit's device generators and extracted with its capacitances. The input pair is a common-centroid cross-quad of four units with dummies in its own n-well, and the NMOS mirror and the bias mirrors are interdigitated with dummies. Stage 2 has its Miller capacitor units and Rz beside M6 and M7. The row over the bias and stage 1 is the vbp decoupling, about 10 pF of PMOS gate by its drawn area.

The divider is drawn by its own script: eight halves of res_high_po_5p73 in one row, A B C D D C B A for Rf1, Rf2, Rg1 and Rg2 so that both taps share the row's centroid, with a dummy at each end, one p-tap ring, and the tap switches and their inverter above the ring. Its tracks carry metal1, metal2 and metal3 stacked, and Rg2 returns to the vss pin on its own strap. It is extracted with its resistances, so the tap ratios and the gain include the metal of its tracks.

.. include:: datasheet_area.rst

.. figure:: griva_opamp_layout.png

   The drawn op-amp core, with the bias, stage 1 and stage 2 from left to right and the vbp decoupling above the first two. The picture is rendered by ``make picture`` from the GDS that ``make layout`` builds, so it shows the drawn layout.

.. figure:: griva_feedback_layout.png

   The drawn divider: the eight halves between two dummies in one p-tap ring, with the tap switches and the inverter above. Rendered by ``make picture`` from the GDS that ``make layout`` builds.

Hard macro
----------

GRIVA is delivered as one hard macro, the cell griva, with the core and the divider side by side and the line between them drawn. Its LEF abstract obstructs li1 and metal1 to metal5 over the whole cell, open only at each pin and the spacing around it, so no route of the die may cross it, and every pin lies on the cell's edge. vss is joined to the divider's ground at one point, under the divider's vss pin, and the divider's substrate is cut off by the substrate marker, so the gain's ground is the vss pin itself. vin, pd, g4 and vdd are on the top edge, iref on the left edge, and vout and vss on the bottom edge.

.. include:: datasheet_macro.rst

The line's capacitance (cells/griva_line.spice) comes from the macro's extraction, less the two blocks' own, and every electrical characteristic above is simulated with it. The row macro_settling_g4, the gain-4 step on the whole extracted macro, holds the macro itself to the settling limit in its own sign-off configuration.

.. figure:: griva_layout.png

   The macro griva: the op-amp core on the left and the divider on the right, inn crossing along the top edge, and vout and the ground join at the bottom of the gap between them. Rendered by ``make picture`` from the GDS that ``make layout`` builds.

Behavioural model
-----------------

model/griva_opamp.va is a Verilog-A model of the op-amp core for ngspice (``make model`` compiles it with OpenVAF), with the pins inp, inn, out and vss. It carries the open-loop gain, two poles and a zero (the second pole and the zero moving with the output level), a square and a cubic term of the static transfer with soft walls at both rails, tanh-limited slewing of the input stage and of the output stage on each edge, the inverting input's capacitance to ground and to the non-inverting input, and the bias line's recovery after an output step, an input offset that decays with tau_bias. Its parameters are fitted at each corner by the model bench from block simulations of the extracted blocks at gain 2, so the figures below belong to one corner each. The bench then runs the 0.5 V step at both gains on the model and on the transistors, with no parameter fitted again for gain 4, and the rows model_settling and model_settling_g4 compare their 0.1 % settling times. The Model records give its static linearity and long spectra.

.. include:: datasheet_model.rst

What is not met
---------------

.. include:: datasheet_open.rst

What is not covered
-------------------

The line's resistance is not in any figure, since the macro is extracted with capacitance only (the substrate marker over the divider needs it). The divider's own metal is extracted with resistance. The divider's halves are placed in a common centroid, but a gradient across the die is not in any figure, since the kit's mismatch model draws each half on its own.

The specification takes the offset on schematic transistors. The offset row and histogram here come from the extracted core. The project overview gives the schematic figure under Results.

The converter's front end in the acquisition rows is a fixture of the converter's, sized here. A converter whose switch or boost capacitor is larger draws more charge from the output when its switch closes.

At the fs_hot crossing (fast PMOS, slow NMOS, 1.71 V, 105 C), which lies outside the sign-off corners, the input pair leaves saturation at the 0.15 V input and THD misses the specification's limit. The case stands in the project's pending list, above, because the mend needs a change of the first stage's architecture.
