* GRIVA under its controller: griva_ctrl in Icarus through d_cosim, against the core and the divider

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_line.spice
.include ../cells/griva_opamp.spice
.include ../cells/griva.spice

* supply up in 1 us, the reference 5 us behind it; the host releases rst_n once both are up
* The bridges drive the full supply level from the start, ahead of the ramp.
Vdd vdd 0 pwl(0 0 1u {vdd})
Iref vdd iref pwl(0 0 5u 0 6u 10u)
Vsrc src 0 0.30
Rsrc src vin 1k

* host: 50 MHz clock, stopped from 14 to 15 us while pd is high
* en rises at 8 us (wake), gain_sel goes to 1 at 10 us, back to 0 at 11.5 us and to 1 again
* at 11.6 us, inside the settle count; en falls at 13.5 us and rises again at 15.5 us.
Vclock clock 0 pulse(0 {vdd} 0 0.2n 0.2n 9.8n 20n)
Bclk clk 0 V = (time < 14u || time > 15u) ? v(clock) : 0
Vrst rst_n 0 pwl(0 0 7u 0 7.0002u {vdd})
Ven en 0 pwl(0 0 8u 0 8.0002u {vdd} 13.5u {vdd} 13.5002u 0 15.5u 0 15.5002u {vdd})
Vgain gain_sel 0 pwl(0 0 10u 0 10.0002u {vdd} 11.5u {vdd} 11.5002u 0 11.6u 0 11.6002u {vdd})

* host pins into the logic, at half the supply
.model host_in adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2})
Ahost [clk rst_n en gain_sel] [clk_d rst_n_d en_d gain_sel_d] host_in

* controller
.model controller d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/logic/griva_ctrl.vvp"]
Actrl [clk_d rst_n_d en_d gain_sel_d] [pd_d g4_d ready_d] controller

* controller outputs as standard cells: supply levels, sub-nanosecond edges, 2 kOhm out
.model cell_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd / 2} t_rise = 0.3n t_fall = 0.3n)
Acell [pd_d g4_d ready_d] [pd_cell g4_cell ready] cell_out
Rpd pd_cell pd 2k
Rg4 g4_cell g4 2k

Xdut vin vout iref g4 pd vdd 0 griva
Xline vin vout xdut.inn iref g4 pd vdd 0 griva_line
Cload vout 0 3p

.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
save v(vout) v(clk) v(ready) v(pd) v(g4) v(vdd)
tran 1n 18u 0 1n
write cosim.raw v(vout) v(clk) v(ready) v(pd) v(g4) v(vdd)
.endc
.end
