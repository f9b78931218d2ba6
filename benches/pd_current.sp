* GRIVA power-down current: pd high, input at 0.40 V, reference on its own supply

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_line.spice
.include ../cells/griva_opamp.spice
.include ../cells/griva.spice

* The reference has its own supply, so that Vdd carries the driver's current alone.
Vdd vdd 0 {vdd}
Vrefsupply refsupply 0 {vdd}
Iref refsupply iref 10u
Vsrc src 0 0.40
Rsrc src vin 1k
* gain 2: g4 low through a standard cell's output resistance
Vg4 g4drive 0 0
Rg4 g4drive g4 2k
* power-down: pd high through a standard cell's output resistance
Vpd pddrive 0 {vdd}
Rpd pddrive pd 2k
Xdut vin vout iref g4 pd vdd 0 griva
Xline vin vout xdut.inn iref g4 pd vdd 0 griva_line
Cload vout 0 3p

* Taken from a transient, after the decoupling on vbp has charged to vdd, since a failed
* operating point would pass silently into the transient.
.control
save i(vdd) v(vout) v(iref)
tran 10n 20u
meas tran supply avg i(vdd) from=18u to=20u
meas tran vout_pd avg v(vout) from=18u to=20u
* the reference's path in power-down: the host's 10 uA flows to vss through the iref switch
meas tran iref_pd avg v(iref) from=18u to=20u
let pd_current_ua = -supply * 1e6
let vout_pd_mv = vout_pd * 1e3
let iref_pd_mv = iref_pd * 1e3
print pd_current_ua vout_pd_mv iref_pd_mv
.endc
.end
