| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LDO dropout at 1 mA with the rail at its ripple trough (schematic) | at most 20 | 21.5 | mV | ss cwire=3e-16 | 21.5 | 21.5 | missed on the schematic |
| LDO rejection of rail ripple at 10 MHz, rail at its trough (schematic) | at least 21 |  | dB |  |  |  | not measured |
| LDO start from enable to within 1 % (schematic) | at most 100 |  | ns |  |  |  | not measured |
| LDO loop phase margin, worst of 0.05 and 1 mA (schematic) | at least 45 |  | deg |  |  |  | not measured |
