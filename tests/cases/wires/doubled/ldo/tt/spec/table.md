| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LDO dropout at 1 mA with the rail at its ripple trough (schematic) | at most 20 | 5.1451 | mV | tt cwire=3e-16 | 5.1451 | 5.1451 | met on the schematic |
| LDO rejection of rail ripple at 10 MHz, rail at its trough (schematic) | at least 21 | 42.309 | dB | tt cwire=3e-16 | 42.309 | 42.309 | met on the schematic |
| LDO start from enable to within 1 % (schematic) | at most 100 | 12.342 | ns | tt cwire=3e-16 | 12.342 | 12.342 | met on the schematic |
| LDO loop phase margin, worst of 0.05 and 1 mA (schematic) | at least 45 | 77.73 | deg | tt cwire=3e-16 | 77.73 | 77.73 | met on the schematic |
