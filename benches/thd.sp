* GRIVA thd: 100 kHz, 1.0 Vpp output, coherent spectrum

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_opamp.spice
.include ../cells/griva.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u

* 0.25 V peak on 0.40 V through 1 kOhm
Vsrc src 0 sin(0.40 0.25 100k)
Rsrc src vin 1k
Xdut vin vout iref vdd 0 griva
Cload vout 0 3p

.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
save v(vout)
* two periods to settle, four for the spectrum
tran 2n 60u 0 2n
write thd.raw v(vout)
.endc
.end
