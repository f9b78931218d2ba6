* GRIVA acquisition: the kick of the converter's switched 3 pF, settled to 0.5 LSB while tracking

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_line.spice
.include ../cells/griva_opamp.spice
.include ../cells/griva.spice
.include sar_frontend.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u

* gain select: a standard cell's output resistance
.param g4 = 0
Vg4 g4drive 0 {g4 * vdd}
Rg4 g4drive g4 2k

* input held; the rows step it over the bottom, middle and top of the span
.param vin = 0.40
Vsrc src 0 {vin}
Rsrc src vin 1k
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xdut vin vout iref g4 pd vdd 0 griva
Xline vin vout xdut.inn iref g4 pd vdd 0 griva_line

* converter at 1 MS/s: tracks from 1 and 2 us for 250 ns with 0.3 ns edges, and resets from 0.4
* to 0.9 us of each microsecond. The capacitor comes back at vss for the first sample and at the
* top of the span (1.3 V) for the second; the reset level moves while the reset switch is open.
Vtrack track 0 pulse(0 {vdd} 1u 0.3n 0.3n 249.7n 1u 2)
Vreset reset 0 pwl(0 {vdd} 0.9u {vdd} 0.9003u 0 1.4u 0 1.4003u {vdd} 1.9u {vdd} 1.9003u 0)
Vlevel vreset 0 pwl(0 0 1.3u 0 1.3003u 1.3)
Xsar vout sample track reset vreset vdd 0 sar_frontend

.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
save v(vout) v(sample) v(track)
tran 0.2n 2.4u 0 0.2n
write acquisition.raw v(vout) v(sample) v(track)
.endc
.end
