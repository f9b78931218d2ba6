* GRIVA offset: input-referred error Vout / 2 - Vin at Vin = 0.40 V, from a transient

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_opamp.spice
.include ../cells/griva.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vsrc src 0 0.40
Rsrc src vin 1k
Xdut vin vout iref vdd 0 griva
Cload vout 0 3p

.control
save v(vout) v(vin)
tran 10n 10u
meas tran vout_end avg v(vout) from=8u to=10u
meas tran vin_end avg v(vin) from=8u to=10u
let offset_mv = (vout_end / 2 - vin_end) * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
