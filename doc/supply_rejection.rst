Supply rejection at gain 4
==========================

At 1 kHz and ff_hot the output-referred supply rejection is 54.5 dB at gain 4 against 73.6 dB at gain 2 (`signoff sim signoff/griva.toml supply_rejection --corner ff_hot`, both blocks extracted). The noise gain explains 6 dB of the 19 dB. This record traces the rest to its path.

The runs below are the decks that `signoff sim signoff/griva.toml supply_rejection --corner ff_hot` writes (and with `--schematic`, for the cases that reach single devices), copied to a scratch folder, edited by hand in the one line named, and run with ngspice. Only the edit differs from the bench. They were run once and are not part of any make target.

================================================  ==========  =================  ============
Case                                              Gain, vin   1 kHz              100 kHz
================================================  ==========  =================  ============
bench, extracted blocks                           4, 0.2375   54.4 dB            53.0 dB
the reference's source from a quiet supply        4, 0.2375   54.4 dB            53.0 dB
g4's high level from a quiet supply               4, 0.2375   54.4 dB            53.3 dB
the divider's vdd (its inverter) quiet            4, 0.2375   54.3 dB            53.0 dB
bench at other inputs                             4, 0.175    51.5 dB            50.8 dB
                                                  4, 0.30     56.5 dB            54.5 dB
bench at gain 2, other inputs                     2, 0.175    68.9 dB            60.3 dB
                                                  2, 0.2375   69.3 dB            60.3 dB
                                                  2, 0.40     73.5 dB            60.5 dB
bench, schematic                                  4, 0.2375   54.5 dB            53.3 dB
the pair's n-well on a quiet supply, schematic    4, 0.2375   74.0 dB            74.0 dB
                                                  4, 0.30     69.5 dB            69.5 dB
                                                  2, 0.40     85.8 dB            83.5 dB
================================================  ==========  =================  ============

The path is the input pair's n-well. It is tied to vdd (Design failures, note 3), so a signal on vdd moves the pair's thresholds through the body effect. The body effect acts on both devices alike, so the stage sees it as a common-mode input, and what its common-mode rejection leaves passes to the output with the noise gain. With the n-well alone on a quiet supply, the rejection at gain 4 rises by 19.5 dB to 74.0 dB, and at gain 2 by 12 dB. No other supply connection that can be moved alone changes it: the reference's source, g4's high level and the divider's inverter each move it by under 0.3 dB. The tail, M7 and the decoupling cannot be tested alone, since their gate line vbp follows vdd by design and moving one side of them breaks that.

The gain setting acts through the input's level. At gain 4 the mid-scale input is 0.2375 V, where the pair's drains have the least room at ff_hot, and the rejection falls by 2 to 3 dB for each 60 mV lower input (51.5 dB at 0.175 V, 56.5 dB at 0.30 V). At gain 2 the same inputs cost 4.2 dB from 0.40 to 0.2375 V. The open-loop gain at gain 4's operating point is also 2.4 dB lower at ff_hot (59.5 against 61.8 dB, `signoff sim signoff/griva.toml loop --corner ff_hot`), which the output-referred rejection feels at 1 kHz, where the loop still has nearly its DC gain. We did not separate these parts further.

It is not a fault. The n-well sits on vdd because a source-tied n-well left the pair out of saturation at the 0.15 V input at ff_hot, and the mend for both is a change of the first stage's architecture, as for the fs_hot crossing in the pending list. A filter on the n-well alone would need a time constant of hundreds of microseconds to act at 1 kHz, tens of megaohms against the well's few hundred femtofarads. The rejection is stated in the datasheet as it is, with the output's error for 10 mV of supply ripple at 1, 10 and 30 MHz (rows supply_ripple and supply_ripple_g4), where a processor's supply carries most of its noise.

The filtered n-well
-------------------

The same path carries the supply into the pair at high frequency. A trial on the schematic with the extracted line (design review, sixth round) showed the output-referred rejection at gain 2 rising from 18.5 to 42.0 dB at 10 MHz and from 14.7 to 34.0 dB at 30 MHz at ss_cold once the n-well alone sat on a quiet source. The well carries only its junction leakage, so it can be filtered where the supply cannot. A filter was built, drawn and then taken back, because the model row could not be held at every corner with it (Design failures, note 29). It fed the well from vdd through res_high_po (first 20 kOhm, then 40 kOhm as two 20.5 um units of res_high_po_0p35 in series) and held it to vss with 1350 um2 of nfet_01v8 gate (about 10 pF). The pole sat near 400 kHz with 40 kOhm, so the filter did nothing at 1 kHz, where gain 4's dip stays, and the well's DC level stayed within microvolts of vdd.

The runs below are `signoff sim signoff/griva.toml supply_rejection --corner CORNER` on both extracted blocks with the extracted line and the filter in place, the first column with 20 kOhm and the others with 40 kOhm. Without the filter the same bench gives 14.6 to 21.2 dB at gain 2 and 18.7 to 23.6 dB at gain 4 at 10 and 30 MHz over the corners (`signoff run signoff/griva.toml` on a clean clone of the landed design).

=========  ======================  ======================  ======================
Corner     20 kOhm, gain 2         40 kOhm, gain 2         40 kOhm, gain 4
           (10 and 30 MHz)         (10 and 30 MHz)         (10 and 30 MHz)
=========  ======================  ======================  ======================
tt         36.3 and 29.2 dB        38.1 and 29.4 dB        38.2 and 31.2 dB
ss_cold    36.2 and 29.7 dB        38.1 and 30.0 dB        38.5 and 32.1 dB
ss_hot                             36.1 and 29.1 dB        36.9 and 30.4 dB
ff_cold    37.9 and 29.0 dB        39.9 and 29.3 dB        39.2 and 31.6 dB
ff_hot                             37.3 and 28.5 dB        36.8 and 30.1 dB
=========  ======================  ======================  ======================

At 10 MHz the 20 kOhm filter left the rejection 3.7 dB short of a quiet well at ss_cold (36.2 against 39.9 dB), and 40 kOhm closed half of that. At 30 MHz the filter no longer decides the figure. With the well on an ideal quiet source the same ss_cold deck gives 30.2 dB, and 40 kOhm already gave 30.0 dB. What is left is stage 2's own coupling of out to vdd: M7's drain junction to its n-well and its gate-drain capacitance from vbp, which follows vdd by design, and 85 fF of wiring, mostly stage 2's drain plate over M7's source stripes. Taking the 85 fF out of the extracted netlist alone raises the 30 MHz figure to 32.0 dB with the quiet well, and to 31.2 dB with the filter at ff_cold. Rows of the project's own at 35 dB for 10 MHz and 28 dB for 30 MHz were met at every corner and both gains with the filter, and wait with it in the pending list. The 30 dB that the plan aimed at for 30 MHz needs stage 2 drawn with less of out over vdd, or more loop gain there, as well as the filter.

The quiet-well and wiring trials each edit one line of the extracted deck that signoff wrote for the bench (its cells.spice), ran once with ngspice, and are not part of any make target.
