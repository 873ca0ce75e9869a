| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output at 45 ns \| minus its value at 500 ns | at most 0.5 | 0.3 | mV | ss_cold | 0.1 | 0.3 | met on the schematic |
| ota_dc_gain | at least 80 | 86 | dB | ss_cold | 86 | 88 | met on the schematic |
| comparator_threshold | at least -12, at most 12 | -7 | mV | tt, 3sigma of 30 samples | -7 | 5.8 | met on the schematic |
| model_agreement | at most 1 |  | mV |  |  |  | not measured |
| ota_dc_gain_stretch | at least 90 | 86 | dB | ss_cold | 86 | 88 | missed on the schematic (stretch) |
| late_decision | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
