* GRIVA stage_gain: DC gain of each op-amp stage and of the core, and its unity-gain frequency

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_line.spice
.include ../cells/griva_opamp.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vinp inp 0 dc 0.40 ac 1
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xcore inp inn out iref pd vdd 0 griva_opamp
Cload out 0 3p

* The divider stays on the output as the load it is in the driver, and closes the loop at DC only
* through the servo, so the output sits at mid-scale and the loop is open above a microhertz.
* gain 2: g4 low through a standard cell's output resistance
Vg4 g4drive 0 0
Rg4 g4drive g4 2k
Xfeedback out fb g4 vdd 0 griva_feedback
Xline inp out fb iref g4 pd vdd 0 griva_line
Rservo fb inn 1g
Cservo inn 0 1

.control
save v(inp) v(inn) v(out) v(xcore.o1)
ac dec 20 1 1g

* gains against the differential input
let vid = v(inp) - v(inn)
let stage1_db = vdb(xcore.o1) - db(vid)
let stage2_db = vdb(out) - vdb(xcore.o1)
let opamp_db = vdb(out) - db(vid)
meas ac stage1_gain_db find stage1_db at=10
meas ac stage2_gain_db find stage2_db at=10
meas ac opamp_gain_db find opamp_db at=10

* crossings
let pole_db = opamp_gain_db - 3
meas ac dominant_pole_hz when opamp_db=pole_db fall=1
meas ac unity_gain_hz when opamp_db=0 fall=1
let dominant_pole_khz = dominant_pole_hz / 1e3
let unity_gain_mhz = unity_gain_hz / 1e6
echo "dominant_pole_khz = $&dominant_pole_khz"
echo "unity_gain_mhz = $&unity_gain_mhz"
.endc
.end
