Design review
=============

The plan was reviewed before any circuit existed, with only the specification and the plan to go on. Each finding below has the fix that the plan took, and the test or run that now covers it. Figures are from the schematic, from the runs named in the last column. Where the circuit later departed from the plan's fix, the row says so and the note in Design failures gives the cause.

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
     - Bench icmr at every corner (tail margin 149 mV at ss_cold, `make blocks`). Benches thd and step at ss_cold and ff_hot in every `signoff run`.
   * - 2
     - With the low-threshold pair, both pair drains bind at the 0.15 V input at ff_hot, where the mirror and M6 set them near 0.5 V.
     - serious
     - The mirror runs in weak inversion and M6 is sized for a low Vgs6. The circuit needed more than the plan gave: the vdd-tied n-well and M6 at W/L 2000 (Design failures, note 3).
     - Bench icmr at every corner, printing both pair margins and V(o1) at the 0.15 V input (74 mV and 0.51 V at ff_hot). Bench thd at ff_hot (-71.4 dBc).
   * - 3
     - The noise budget left out the NMOS mirror's flicker noise and used an optimistic gm1, for an estimate of 65.4 dB.
     - serious
     - Rf = Rg = 10 kOhm, mirror L of 1 um, and a budget with the mirror and pair flicker noise. The circuit also raised the pair's W/L to 80 (Design failures, note 4).
     - Bench noise at every corner, printing the share of each signal-path device, the divider, the source and the bias at 1 kHz and 100 kHz (`make blocks`). At ss_hot the two mirror devices carry 91 % of the noise power at 1 kHz and 78 % at 100 kHz, and the dynamic range is 67.2 dB.
   * - 4
     - The planned model has no input capacitance, so its loop lacks the feedback pole and its settling time differs from the transistors' by about 34 % at ss_hot.
     - serious
     - The model carries the inverting input's capacitance and closes its loop through the same divider netlist.
     - Not built yet. Listed in signoff/pending until the model lands.
   * - 5
     - The planted circuit faults as first sketched are not caught.
     - serious
     - Each fault is sized against the design's margins. The Miller capacitor is two equal units, sized so that leaving one off fails phase_margin (Design failures, note 5).
     - Fault cc_unit_off, caught at four corners (48.8 deg at ff_cold). Fault bias_feed_from_vbn, caught at every corner. The stage-1 tail fault comes with the model and is listed in signoff/pending.
   * - 6
     - The startup row can pass on a driver that never starts, since an output parked at a rail is already within 1 % of its own final value.
     - serious
     - The bench measures against the expected 0.80 V, and a trace that ends outside the band reports its full length.
     - The pytest case of a trace that settles to a wrong level. Fault bias_feed_from_vbn, which leaves the bias in its zero-current state (20 us at every corner). Benches startup_lag (reference 5 us behind the supply) and startup_slow (100 us ramp) at every corner, `make blocks`.
   * - 7
     - Output-high headroom binds at ss_hot, not ss_cold.
     - minor
     - M7 sized for about 0.3 V of Vsd,sat at ss_hot.
     - Bench swing at every corner: M7 keeps 268 mV over Vdsat at 1.3 V at ss_hot.
   * - 8
     - The offset budget left out the divider's ratio mismatch and the finite-gain mean.
     - minor
     - Divider units 1.41 um wide, both terms in the budget.
     - The offset row, 5.36 mV as mean and 3 sigma at ss_cold. The budget in doc/budget.rst.
   * - 9
     - Loop-gain injection gives T, which reads 6 dB low as open-loop gain.
     - minor
     - The loop bench prints A0 = T(0) / beta, with beta from the same run.
     - The pytest case with known T and beta. Bench loop at ss_cold (67.3 dB).
   * - 10
     - Stage 2 did not meet the zero-offset ratio once the mirror runs in weak inversion.
     - minor
     - Stage 2 at 250 uA, sized by the ratio and by the Vgs6 bound.
     - Bench transfer prints the systematic offset at the nominal point (-0.28 mV at tt).
