* GRIVA step: 0.5 V output step up and down, 0.1 percent settling

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_opamp.spice
.include ../cells/griva.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u

* 0.275 to 0.525 V at 1 us, back at 3 us, 2 ns edges
Vsrc src 0 pwl(0 0.275 1u 0.275 1.002u 0.525 3u 0.525 3.002u 0.275)
Rsrc src vin 1k
Xdut vin vout iref vdd 0 griva
Cload vout 0 3p

.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
save v(vout)
tran 0.5n 5u 0 0.5n
write step.raw v(vout)
.endc
.end
