* GRIVA opamp_open_loop: open-loop gain of the core alone into 3 pF

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_opamp.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vinp inp 0 dc 0.40 ac 1
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xcore inp inn out iref pd vdd 0 griva_opamp
Cload out 0 3p

* Gain of 2 at DC only, so the output sits at mid-scale; the loop is open above a millihertz.
Rtop out inn 1g
Rbottom inn 0 1g
Cservo inn 0 1

.control
save v(out)
ac dec 20 1 1g
let gain_db = vdb(out)
meas ac dc_gain_db find gain_db at=10
meas ac unity_gain when gain_db=0
let unity_gain_mhz = unity_gain / 1e6
echo "unity_gain_mhz = $&unity_gain_mhz"
.endc
.end
