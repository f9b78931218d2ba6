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
