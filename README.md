# GRIVA

GRIVA is a non-inverting gain-of-2 ADC driver on SKY130. It buffers a telemetry sense voltage of 0.15 to 0.65 V, seen through a 1 kOhm source, onto the 3 pF sampling capacitor of a 10-bit SAR converter as 0.3 to 1.3 V. The amplifier is a two-stage Miller op-amp with a PMOS input pair, closed by a res_high_po divider, and runs from 1.71 to 1.89 V over -40 to 105 C with a 10 uA bench reference.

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
           |   +------------- fb ---+ griva_feedback +-----+
           |                        | Rf out-fb, Rg fb-vss |
```

The input pair is pfet_01v8_lvt, the kit's low-threshold 1.8 V PMOS, because the standard pfet_01v8 needs so much Vsg that its source would rise above the supply at the 0.65 V input. Every other transistor is nfet_01v8 or pfet_01v8.

## Results

Every figure below comes from the schematic (the core is not drawn yet), from `signoff run signoff/griva.toml` with the bench named in the table, at the corner where it is worst. The full table with the spread over corners is written by each run to build/signoff/griva/spec/table.md.

| Row | Limit | Worst figure | Corner | Bench |
|---|---|---|---|---|
| Closed-loop gain, typical (function_typ) | 1.99 to 2.01 V/V | 1.998 | tt | transfer |
| Closed-loop gain (function) | 1.99 to 2.01 V/V | 1.9979 | ff_cold | transfer |
| THD at 100 kHz, 1.0 Vpp | at most -66 dBc | -71.4 dBc | ff_hot | thd |
| Settling of a 0.5 V step to 0.1 % | at most 250 ns | 76.3 ns | ss_hot | step |
| Loop phase margin | at least 55 deg | 67.1 deg | ff_cold | loop |
| Dynamic range, 1 kHz to 10 MHz | at least 66 dB | 67.2 dB | ss_hot | noise |
| Input offset, mean and 3 sigma of 30 samples | within 15 mV | 5.36 mV | ss_cold | offset |
| Power at 1.8 V and 27 C | at most 1.5 mW | 0.670 mW | tt | transfer |
| Start-up to 1 % of 0.80 V | at most 10 us | 0.79 us | ss_cold | startup |
| Open-loop DC gain (stretch) | at least 66 dB | 67.3 dB | ss_cold | loop |
| Model against transistors on settling | at most 15 % | not built | | model |
| SFDR of the model spectrum (stretch) | at least 72 dB | not built | | model |
| Area of the drawn core (stretch) | none | not drawn | | layout |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off. The run today ends SIGNOFF OPEN, because the items in signoff/pending are not built yet: the Verilog-A model and its rows, the drawn and extracted core, and the planted faults that come with them.

## Use

Two commands do all the set-up on a fresh machine, with ngspice, the SKY130 PDK under $PDK_ROOT and `signoff` installed:

| Command | What it does |
|---|---|
| `make typical` | makes the Python environment, runs every row's bench at the typical corner and prints its figures |
| `make test` | makes the Python environment, runs pytest, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

`make blocks` runs the block benches (input common-mode sweep, output swing, slow and lagging start-up, noise with each block's share) at every corner and records them in doc/block_benches.txt. `make budget` writes the error budget again, and `make sensitivity` the table of which device size moves which op-amp figure, from ngspice perturbations at the typical corner.

## Ports

| Cell | Ports | Notes |
|---|---|---|
| griva | vin vout iref vdd vss | vin is the driver input after the source's 1 kOhm |
| griva_opamp | inp inn out iref vdd vss | the core: bias and both stages |
| griva_bias | iref vbn vbnc vbp vbpc vdd vss | iref sinks the 10 uA reference |
| griva_stage1 | inp inn o1 vbp vdd vss | pair on pfet_01v8_lvt in its own n-well |
| griva_stage2 | o1 out vbp vdd vss | Cc on cap_mim_m3_1, Rz on res_high_po |
| griva_feedback | out fb vss | Rf = Rg = 10 kOhm from 1.41 um wide units |

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| benches/ | ngspice decks, one a bench |
| griva/ | measurement code used by the benches, the error budget and the sensitivity script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | error budget, sensitivity table, design review, failure notes, block-bench record |
| tests/ | pytest cases, tests/cases/ (inputs written here), tests/faults/ (planted faults) |

The Python code needs numpy and scipy, and pytest for the tests. `make` installs them into .venv.
