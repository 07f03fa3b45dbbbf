| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| A row nobody wrote | at most 1 | 0 | mV | tt | 0 | 0 | met on the schematic |
