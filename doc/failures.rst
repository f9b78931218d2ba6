Design failures
===============

Each note is a failure met while building the first cut, with its cause and the fix. The figures are from the schematic, from `signoff sim signoff/griva.toml BENCH --corner CORNER` runs of the bench named.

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
