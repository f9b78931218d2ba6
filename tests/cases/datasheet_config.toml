# Configuration of the datasheet test run: three corners and one row of each kind

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 105

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40

[[bench]]
name = "transfer"
deck = "benches/transfer.sp"

[[bench]]
name = "thd"
deck = "benches/thd.sp"
post = "python3 -m griva.post thd"

[[bench]]
name = "step"
deck = "benches/step.sp"
post = "python3 -m griva.post step --edges 1e-6,3e-6 --step 0.5"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
post = "python3 -m griva.post loop"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "pd_current"
deck = "benches/pd_current.sp"

[[bench]]
name = "flow"
command = "python3 -m griva.flow_report"
no_corners = "timed at the flow's own corners"

[[bench]]
name = "acquisition"
deck = "benches/acquisition.sp"
post = "python3 -m griva.post acquisition --labels vss,top"

[[spec]]
name = "gain"
figure = "transfer.gain"
min = 1.99
max = 2.01
unit = "V/V"
about = "Closed-loop gain"

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -66
unit = "dBc"
about = "THD at 100 kHz"

[[spec]]
name = "thd_low"
figure = "thd.thd_dbc"
max = -66
unit = "dBc"
about = "THD at 100 kHz, 1.71 V"
corners = ["ss_hot"]
at = {vdd = 1.71}
reason = "a crossing kept as a row"

[[spec]]
name = "settling"
figure = "step.settle_ns"
max = 250
unit = "ns"
about = "Settling of a 0.5 V step"

[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 55
unit = "deg"
about = "Loop phase margin"

[[spec]]
name = "dynamic_range"
figure = "noise.dynamic_range_db"
min = 66
unit = "dB"
about = "Dynamic range"
corners = ["ss_hot"]
reason = "taken at the slow hot corner only"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -15
max = 15
samples = 30
statistic = "3sigma"
unit = "mV"
about = "Input offset, mean plus and minus 3 sigma"
corners = ["tt", "ss_hot"]
reason = "typical and slow"

[[spec]]
name = "power"
figure = "transfer.power_mw"
max = 1.5
unit = "mW"
about = "Supply power"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "acquisition"
figure = "acquisition.acquisition_ns"
max = 250
unit = "ns"
about = "Acquisition of the switched 3 pF, gain 2"
corners = ["ss_hot"]
at = {vin = [0.15, 0.65]}
reason = "the slow hot corner only"

[[spec]]
name = "acquisition_g4"
figure = "acquisition.acquisition_ns"
max = 250
unit = "ns"
about = "Acquisition of the switched 3 pF, gain 4"
corners = ["ss_hot"]
at = {g4 = 1, vin = [0.15, 0.325]}
reason = "the slow hot corner only"

[[spec]]
name = "pd_current"
figure = "pd_current.pd_current_ua"
max = 1
unit = "uA"
about = "Supply current in power-down"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "ctrl_leakage"
figure = "flow.leakage_tt_ua"
max = 0.1
unit = "uA"
about = "Controller leakage"
corners = ["tt"]
reason = "runs once"

[[spec]]
name = "ctrl_power"
figure = "flow.power_tt_uw"
unit = "uW"
about = "Controller power at 50 MHz"
corners = ["tt"]
stretch = true

[[spec]]
name = "model_settling"
figure = "model.settling_error_pct"
max = 15
unit = "%"
about = "Model against transistors on settling"

[[spec]]
name = "area"
figure = "griva_opamp.area_um2"
unit = "um2"
about = "Bounding box of the core"
stretch = true
