* GRIVA supply rejection: a unit signal on vdd, output-referred, at either gain

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_line.spice
.include ../cells/griva_opamp.spice
.include ../cells/griva.spice

* The supply carries the signal. The reference's source hangs from vdd as the host's would, and
* g4's standard cell drives its high level from vdd, so both move with the supply.
Vdd vdd 0 dc {vdd} ac 1
Iref vdd iref 10u

* gain select: a standard cell's output resistance, its high level on vdd
.param g4 = 0
Eg4 g4drive 0 vdd 0 {g4}
Rg4 g4drive g4 2k

* mid-scale: 0.8 V out at gain 2, 0.95 V at gain 4; the input source is quiet
.param vmid = {g4 > 0.5 ? 0.2375 : 0.40}
Vsrc src 0 {vmid}
Rsrc src vin 1k
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xdut vin vout iref g4 pd vdd 0 griva
Xline vin vout xdut.inn iref g4 pd vdd 0 griva_line
Cload vout 0 3p

.control
save v(vout)
ac dec 20 100 100meg
write supply_rejection.raw v(vout)
* rejection: how far the output lies below the unit supply signal
meas ac vout_1k_db find vdb(vout) at=1e3
meas ac vout_100k_db find vdb(vout) at=1e5
meas ac vout_1m_db find vdb(vout) at=1e6
meas ac vout_10m_db find vdb(vout) at=1e7
meas ac vout_30m_db find vdb(vout) at=3e7
let psrr_1k_db = -vout_1k_db
let psrr_100k_db = -vout_100k_db
let psrr_1m_db = -vout_1m_db
let psrr_10m_db = -vout_10m_db
let psrr_30m_db = -vout_30m_db
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_1m_db = $&psrr_1m_db"
echo "psrr_10m_db = $&psrr_10m_db"
echo "psrr_30m_db = $&psrr_30m_db"

* the output's error for 10 mV of ripple on the supply, the amplitude that a sample can catch
let ripple_1m_mv = 10 * exp(vout_1m_db * ln(10) / 20)
let ripple_10m_mv = 10 * exp(vout_10m_db * ln(10) / 20)
let ripple_30m_mv = 10 * exp(vout_30m_db * ln(10) / 20)
echo "ripple_1m_mv = $&ripple_1m_mv"
echo "ripple_10m_mv = $&ripple_10m_mv"
echo "ripple_30m_mv = $&ripple_30m_mv"
.endc
.end
