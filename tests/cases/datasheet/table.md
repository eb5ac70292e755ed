| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output drift at the 1.2 V code | at most 60 | 20.125 | ppm/C | fast_hot | 10.25 | 20.125 | met on the schematic |
| Supply rejection at 1 kHz | at least 46 | 50.25 | dB | slow_cold | 50.25 | 61 | met on the schematic |
| Model against transistors | at most 1 |  | mV |  |  |  | not measured |
