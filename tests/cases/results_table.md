| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| eye height after the equaliser, differential at the summer output at the sampling instant; transistors | at least 60 | 71.25 | mV | ss | 71.25 | 71.25 | met on the schematic |
| PRBS7 bit errors at 8 Gb/s, whole transistor lane, every corner | at most 0 | 2 | bits | ss | 0 | 2 | missed on the schematic |
