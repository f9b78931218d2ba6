# GRIVA

GRIVA is a non-inverting ADC driver on SKY130 with two gain settings. At gain 2 it buffers a telemetry sense voltage of 0.15 to 0.65 V, seen through a 1 kOhm source, onto the 3 pF sampling capacitor of a 10-bit SAR converter as 0.3 to 1.3 V; at gain 4, set by the g4 input, it takes 0.15 to 0.325 V to 0.6 to 1.3 V. The amplifier is a two-stage Miller op-amp with a PMOS input pair, closed by a res_high_po divider whose tap to the inverting input is chosen by two NMOS switches, and runs from 1.71 to 1.89 V over -40 to 105 C with a 10 uA bench reference.

```
              iref (10 uA)
                   |
            +-------------+  vbp (vbn vbnc vbpc kept for the bias mirrors)
            | griva_bias  |-------------------------+
            +-------------+                         |
 vin --1k--+-- inp +--------------+ o1 +--------------+
           |       | griva_stage1 |--->| griva_stage2 |----+------ vout ---+--- 3 pF
           |   inn | PMOS pair,   |    | NMOS CS,     |    |               |
           |   +-->| NMOS mirror  |    | PMOS load,   |    |             (SAR)
           |   |   +--------------+    | Cc and Rz    |    |
           |   |                       +--------------+    |
           |   |                  +-- griva_feedback ------+
           |   +------------ inn -| out-Rf-fb-Rg/2-rgm-Rg/2-vss
           |                      | XS2 fb-inn, XS4 rgm-inn
 g4 ------------------------------| inverter: g4 low = XS2 on
                                  +------------------------
```

The input pair is pfet_01v8_lvt, the kit's low-threshold 1.8 V PMOS, because the standard pfet_01v8 needs so much Vsg that its source would rise above the supply at the 0.65 V input. Every other transistor is nfet_01v8 or pfet_01v8.

## Results

The op-amp core (griva_opamp) is drawn and extracted; the feedback divider is still a schematic. Every row below comes from `signoff run signoff/griva.toml`, which simulates the core's extracted netlist (Magic, parasitics "c") with the schematic divider, at the corner where the row is worst. The model rows compare the Verilog-A model, fitted at each corner from block benches of that same netlist, with the extracted transistors. The full table with the spread over corners is written by each run to build/signoff/griva/spec/table.md, and the datasheet (doc/datasheet.rst) gives minimum, typical and maximum.

| Row | Limit | Worst figure | Corner | Bench |
|---|---|---|---|---|
| Closed-loop gain, typical (function_typ) | 1.99 to 2.01 V/V | 1.9977 | tt | transfer |
| Closed-loop gain (function) | 1.99 to 2.01 V/V | 1.9974 | ff_hot | transfer |
| THD at 100 kHz, 1.0 Vpp | at most -66 dBc | -75.72 dBc | ss_cold | thd |
| THD, fast and hot at 1.71 V (thd_fast_low_supply) | at most -66 dBc | -77.32 dBc | ff_hot at 1.71 V | thd |
| Settling of a 0.5 V step to 0.1 % | at most 250 ns | 98.5 ns | ff_hot | step |
| Loop phase margin | at least 55 deg | 63.2 deg | ff_cold | loop |
| Dynamic range, 1 kHz to 10 MHz | at least 66 dB | 69.88 dB | ss_hot | noise |
| Input offset, mean and 3 sigma of 30 samples | within 15 mV | 3.91 mV | ss_cold | offset |
| Power at 1.8 V and 27 C | at most 1.5 mW | 0.805 mW | tt | transfer |
| Start-up to 1 % of 0.80 V | at most 10 us | 1.18 us | ss_cold | startup |
| Model against transistors on 0.1 % settling (model_settling) | at most 15 % | 5.59 % | ff_hot | model |
| SFDR of a 4096-point model spectrum (stretch) | at least 72 dB | 84.49 dB | ff_hot | model |
| Open-loop DC gain (stretch) | at least 66 dB | 67.00 dB | ss_cold | loop |

The gain-4 rows are the project's own, in signoff/griva.toml, from the same run. Each drives g4 high through 2 kOhm with 1 ns edges, a stand-in for a standard cell's output; the gain-2 rows hold it low the same way.

| Gain-4 row | Limit | Worst figure | Corner | Bench |
|---|---|---|---|---|
| Closed-loop gain over 0.15 to 0.325 V (function_g4) | 3.98 to 4.02 V/V | 3.991 | ff_cold | transfer |
| THD at 100 kHz, 0.7 Vpp on 0.95 V (thd_g4) | at most -66 dBc | -78.44 dBc | ss_cold | thd |
| THD at gain 4, fast and hot at 1.71 V (thd_g4_fast_low_supply) | at most -66 dBc | -74.28 dBc | ff_hot at 1.71 V | thd |
| Settling of a 0.5 V step, 0.7 to 1.2 V, to 0.1 % (settling_g4) | at most 250 ns | 200.8 ns | ss_hot | step |
| Loop phase margin (phase_margin_g4) | at least 55 deg | 76.7 deg | ff_cold | loop |
| Dynamic range, 1 kHz to 10 MHz (dynamic_range_g4) | at least 66 dB | 66.19 dB | ss_hot | noise |
| Input offset at 0.24 V, 30 samples (offset_g4) | within 15 mV | 4.01 mV | tt | offset |
| Gain change, g4 edge to 0.1 % of the new output, worse direction (gain_change) | at most 500 ns | 186.8 ns | ss_hot | gain_change |
| Overload recovery, 0.50 V back to 0.25 V in (overload_g4) | at most 500 ns | 221.2 ns | ss_hot | overload |

The specification takes the offset on schematic transistors. signoff simulates the extracted core for every row, so the row above is the extracted figure, and `signoff sim signoff/griva.toml offset --schematic` gives 3.78 mV at ss_cold on the schematic. The THD row at 1.71 V guards the tightest crossing of the specification's ranges (doc/crossings.rst). The core alone is held to its own rows by `signoff run signoff/griva_opamp.toml`, with DRC (KLayout and Magic), LVS and extraction. Its unity-gain row has the least margin of all, 2 % at ss_hot, after the resize for gain 4 (doc/failures.rst, note 15).

| Core row (griva_opamp alone, 3 pF load) | Limit | Worst figure | Corner |
|---|---|---|---|
| Open-loop DC gain, output at mid-scale | at least 60 dB | 69.5 dB | ff_hot |
| Open-loop unity-gain frequency | at least 16 MHz | 16.35 MHz | ss_hot |
| Area of the drawn core (stretch) | none | 20741 um2 (215.0 x 96.5 um) | |

![Drawn op-amp core: bias, stage 1 and stage 2 from left to right, the vbp decoupling over the bias and stage 1](doc/griva_opamp_layout.png)

The core is drawn by layout/griva_opamp.tcl from the kit's device generators, with one script for each block. The bias (left) has its iref mirrors interdigitated with dummies. Stage 1 (middle) has the input pair as a cross-quad of four units with dummies in its own n-well, the NMOS mirror interdigitated ABBA with dummies, and the tail in its own ring. Stage 2 (right) has M6 and M7 beside the four Miller units and Rz. The PMOS current sources on vbp (bias unit, tail and M7) all use 30 um fingers in one orientation. The row over the bias and stage 1 is griva_decap, 1800 um2 of PMOS gate from vbp to vdd, which keeps the output step from kicking the bias line (doc/failures.rst, note 12).

The model (model/griva_opamp.va, compiled by `make model` with OpenVAF) carries finite gain, two poles and a zero, the second pole and the zero moving with the output level, a square and a cubic term with soft swing walls at both rails, tanh-limited slewing of the input stage and of the output stage on each edge, and the inverting input's capacitance to ground and to the other input. The model bench (griva/model_bench.py) fits every parameter at each corner from four block benches of the extracted core (open-loop AC at three output levels, closed-loop DC sweep, 1 V steps, input current) and prints them with the comparison. It is the project's behavioural view for records too long for CI, such as `make linearity`.

At the fs_hot crossing (fast PMOS, slow NMOS, 1.71 V, 105 C), which is outside the sign-off corners, the pair leaves saturation at the 0.15 V input and THD is -59.5 dBc at gain 2 and -58.1 dBc at gain 4 on the schematic (make crossings). Sizing cannot mend it within this first stage, as the design failures note explains, and it stands in signoff/pending.

The specification asks for no logic, so the driver has no logic bench, timing or flow.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off. `signoff run signoff/griva_opamp.toml` (the drawn core) ends SIGNOFF PASS. `signoff run signoff/griva.toml` ends SIGNOFF PASS as well. signoff/pending keeps the project's own open items, which gate nothing in signoff and are printed by CI: the fs_hot crossing, and findings 15, 17 and 18 of the second design-review round, which the controller and power-down (not built yet) will cover.

Planted faults, each a patch that signoff applies to a copy and rebuilds with `make layout`:

| Fault | Slip | Caught by |
|---|---|---|
| cc_plates_to_vss | the Miller capacitor's bottom plates strapped to vss instead of the output | phase_margin, at every corner |
| bias_feed_from_vbn | the PMOS reference branch fed from vbn, which leaves the bias at zero current | startup, at every corner |
| tail_one_finger | the stage-1 tail left at one finger of nine | settling, at every corner; it also moves the model's fitted GBW and slew rates (doc/model_records.rst) |
| pair_unit_swapped | one unit of the input pair's cross-quad wired to the other side | lvs of the core |

## Use

Two commands do all the set-up on a fresh machine, with ngspice, OpenVAF, Magic, netgen, KLayout, the SKY130 PDK under $PDK_ROOT and `signoff` installed:

| Command | What it does |
|---|---|
| `make typical` | makes the Python environment, runs every row's bench at the typical corner and prints its figures |
| `make test` | makes the Python environment, runs pytest, builds the layout, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

| Other target | What it does |
|---|---|
| `make model` | compiles the Verilog-A model with OpenVAF into build/model/griva_opamp.osdi |
| `make layout` | draws the core with Magic into build/layout/griva_opamp.gds |
| `make picture` | renders doc/griva_opamp_layout.png from that GDS with KLayout's Python module ($PYTHON_EXE) |
| `make blocks` | block benches (input common-mode sweep, output swing, slow and lagging start-up, noise shares, stage gains) at every corner, tabled in doc/block_benches.txt |
| `make linearity` | the model bench again at every corner with the finding-4 run (no input capacitance), static INL and a 65536-point model spectrum, and the model fitted to a copy with the tail fault, recorded in doc/model_records.rst |
| `make datasheet` | the datasheet's tables and curves (doc/datasheet_*.rst and .png) from the last `signoff run signoff/griva.toml` and simulations of their own |
| `make crossings` | each block's shortest benches at the crossings of process, supply, temperature and passives, and 30-sample mismatch at the headroom corners, recorded in doc/crossings.rst (`make mismatch` writes the same record) |
| `make budget` | the error budget with simulated figures from one run of each bench at tt, doc/budget.rst |
| `make sensitivity` | the table of which device size moves which op-amp figure, from ngspice perturbations of the schematic at the typical corner, doc/sensitivity.rst |

## Ports

| Cell | Ports | Notes |
|---|---|---|
| griva | vin vout iref g4 vdd vss | vin is the driver input after the source's 1 kOhm; g4 high selects gain 4 |
| griva_opamp | inp inn out iref vdd vss | the core: bias and both stages |
| griva_bias | iref vbn vbnc vbp vbpc vdd vss | iref sinks the 10 uA reference |
| griva_stage1 | inp inn o1 vbp vdd vss | pair on pfet_01v8_lvt in its own n-well, tied to vdd |
| griva_stage2 | o1 out vbp vdd vss | Cc on cap_mim_m3_1, Rz on res_high_po |
| griva_decap | vbp vdd | PMOS gate capacitance that holds vbp to vdd |
| griva_feedback | out inn g4 vdd vss | Rf = Rg = 10 kOhm from 1.41 um wide units; XS2 joins the fb tap to inn at gain 2, XS4 the rgm tap at gain 4; a local inverter drives XS2 |

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| layout/ | the Magic script of the core (griva_opamp.tcl) and one script a block, and the picture renderer |
| model/ | the Verilog-A model of the op-amp core |
| benches/ | ngspice decks, one a bench, the model bench's decks (benches/model/), the crossing corners (crossings.toml) and the model records' configuration (model_records.toml) |
| griva/ | measurement code used by the benches, the model's fit and bench, the error budget, the datasheet generator, the sensitivity script and the records |
| signoff/ | the sign-off configuration of the driver, the core's analog configuration, the locked limits and the pending list |
| doc/ | datasheet, error budget, sensitivity table, design review, failure notes, block-bench, crossings and model records, layout picture |
| tests/ | pytest cases, tests/cases/ (inputs written here), tests/faults/ (planted faults) |

The Python code needs numpy, scipy and matplotlib, and pytest for the tests. `make` installs them into .venv. The model needs OpenVAF.
