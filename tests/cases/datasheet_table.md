| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop gain | at least 1.99, at most 2.01 | 1.9971 | V/V | ff_cold | 1.9971 | 1.9991 | met on the schematic |
| THD at 100 kHz | at most -66 | -71.5 | dBc | ff_cold | -79 | -71.5 | met on the schematic |
| THD at 100 kHz, 1.71 V | at most -66 | -60.25 | dBc | ss_hot vdd=1.71 | -60.25 | -60.25 | missed on the schematic |
| Settling of a 0.5 V step | at most 250 | 120.5 | ns | ss_hot | 70.25 | 120.5 | met on the schematic |
| Loop phase margin | at least 55 | 68.2 | deg | tt | 68.2 | 73.9 | met on the schematic |
| Dynamic range | at least 66 | 69.5 | dB | ss_hot | 69.5 | 69.5 | met on the schematic |
| Input offset, mean plus and minus 3 sigma | at least -15, at most 15 | -5.25 | mV | ss_hot, 3sigma of 30 samples | -5.25 | 4.75 | met on the schematic |
| Supply power | at most 1.5 | 0.75 | mW | tt | 0.75 | 0.75 | met on the schematic |
| Supply current in power-down | at most 1 | 0.0006 | uA | tt | 0.0006 | 0.0006 | met on the schematic |
| Controller leakage | at most 0.1 | 0.00039 | uA | tt | 0.00039 | 0.00039 | met |
| Controller power at 50 MHz | no limit | 203.5 | uW | tt | 203.5 | 203.5 | measured (stretch) |
| Acquisition of the switched 3 pF, gain 2 | at most 250 | 119.25 | ns | ss_hot vin=0.65 | 60.5 | 119.25 | met on the schematic |
| Acquisition of the switched 3 pF, gain 4 | at most 250 | 193.5 | ns | ss_hot g4=1 vin=0.325 | 139.75 | 193.5 | met on the schematic |
| Model against transistors on settling | at most 15 |  | % |  |  |  | not measured |
| Bounding box of the core | no limit | 13922 | um2 | the bounding box of griva_opamp | 13922 | 13922 | measured (stretch) |
