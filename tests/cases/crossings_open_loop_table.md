| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain into the rated load | at least 72 | 95.1 | dB | slow_cold_typical | 95.1 | 95.1 | met on the schematic |
