* GRIVA sampled under its controller: griva_ctrl and the converter's sequencer in Icarus through
* d_cosim, the converter's front end behind the output, one track on each free edge with ready high

.include ../cells/griva_bias.spice
.include ../cells/griva_stage1.spice
.include ../cells/griva_stage2.spice
.include ../cells/griva_decap.spice
.include ../cells/griva_feedback.spice
.include ../cells/griva_line.spice
.include ../cells/griva_opamp.spice
.include ../cells/griva.spice
.include sar_frontend.spice

* supply up in 1 us, the reference 5 us behind it; the host releases rst_n once both are up
Vdd vdd 0 pwl(0 0 1u {vdd})
Iref vdd iref pwl(0 0 5u 0 6u 10u)
Vsrc src 0 0.30
Rsrc src vin 1k

* host: 50 MHz clock, edge n at n x 20 ns, stopped from 19 to 20 us while pd is high; every
* change of an input comes half a cycle from an edge.
* en rises at 8.01 us, pd falls on edge 403 and ready rises on edge 463, so the converter starts a
* track on edge 464 and every 50 edges after it while ready stays high. Each later change comes
* half a cycle after edge s - 3, where s is such a start, so that the controller sees it on edge s
* and lowers ready just after the converter has started a track there: gain_sel to 1 at 12.23 us
* (s = 614), back to 0 at 15.23 us (s = 764), en low at 18.23 us (s = 914). en rises again at
* 20.51 us.
Vclock clock 0 pulse(0 {vdd} 0 0.2n 0.2n 9.8n 20n)
Bclk clk 0 V = (time < 19u || time > 20u) ? v(clock) : 0
Vrst rst_n 0 pwl(0 0 7u 0 7.0002u {vdd})
Ven en 0 pwl(0 0 8.01u 0 8.0102u {vdd} 18.23u {vdd} 18.2302u 0 20.51u 0 20.5102u {vdd})
Vgain gain_sel 0 pwl(0 0 12.23u 0 12.2302u {vdd} 15.23u {vdd} 15.2302u 0)

* host pins into the logic, at half the supply
.model host_in adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2})
Ahost [clk rst_n en gain_sel] [clk_d rst_n_d en_d gain_sel_d] host_in

* controller and the converter's sequencer, one Icarus design
.model logic d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/logic/cosim_sampled.vvp"]
Alogic [clk_d rst_n_d en_d gain_sel_d] [pd_d g4_d ready_d track_d reset_d] logic

* controller outputs as standard cells: supply levels, sub-nanosecond edges, 2 kOhm out
.model cell_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd / 2} t_rise = 0.3n t_fall = 0.3n)
Acell [pd_d g4_d ready_d] [pd_cell g4_cell ready] cell_out
Rpd pd_cell pd 2k
Rg4 g4_cell g4 2k

Xdut vin vout iref g4 pd vdd 0 griva
Xline vin vout xdut.inn iref g4 pd vdd 0 griva_line

* converter: its clock drivers, and the reset of the capacitor to vss during each conversion
Aclock [track_d reset_d] [track reset] cell_out
Vlevel vreset 0 0
Xsar vout sample track reset vreset vdd 0 sar_frontend

.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
save v(vout) v(sample) v(track) v(clk) v(ready) v(pd) v(g4) v(vdd)
tran 1n 23.2u 0 1n
write cosim_sampled.raw v(vout) v(sample) v(track) v(clk) v(ready) v(pd) v(g4) v(vdd)
.endc
.end
