| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Loop phase margin | at least 55 | 61.08 | deg | ff_hot_low | 61.08 | 61.08 | met on the schematic |
| Trim step | at least 0.26, at most 0.28 | 0.2581 | mV | ss_passives_fast | 0.2581 | 0.2581 | missed on the schematic |
