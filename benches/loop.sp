* GRIVA loop: loop gain by Tian injection at the op-amp output, divider and load in place

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_line.spice
.include ../cells/griva_opamp.spice

Vdd vdd 0 {vdd}
Iref vdd iref 10u

* gain select: a standard cell's output resistance
.param g4 = 0
Vg4 g4drive 0 {g4 * vdd}
Rg4 g4drive g4 2k

* mid-scale: 0.8 V out at gain 2, 0.95 V at gain 4
.param vmid = {g4 > 0.5 ? 0.2375 : 0.40}
Vsrc src 0 {vmid}
Rsrc src vin 1k

* loop broken between the core output (amp) and the output node (vout)
* driver on: pd low through a standard cell's output resistance
Vpd pddrive 0 0
Rpd pddrive pd 2k
Xcore vin fb amp iref pd vdd 0 griva_opamp
Vinj vout amp dc 0 ac 1
Iinj 0 vout dc 0 ac 0
Xfeedback vout fb g4 vdd 0 griva_feedback
Xline vin vout fb iref g4 pd vdd 0 griva_line
Cload vout 0 3p

.control
save v(amp) v(vout) v(fb) i(vinj)

* voltage injection
ac dec 20 1 1g
let tv = -v(amp) / v(vout)
let beta = v(fb) / v(vout)

* current injection
alter Vinj acmag = 0
alter Iinj acmag = 1
ac dec 20 1 1g
let ia = -i(vinj)
let ti = -ia / (ia + 1)

* T = (Tv Ti - 1) / (Tv + Ti + 2)
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let beta = ac1.beta
write loop.raw frequency tloop beta
.endc
.end
