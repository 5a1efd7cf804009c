| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bits tried between the PD pulse and DONE | at least 6, at most 6 | 6 |  | ss_cold | 6 | 6 | met on the schematic |
| DONE after the start of a 1 us ramp with a 300 ns PD pulse in bit 5 | at most 20 | 20.502 | us | ss_cold | 20.502 | 20.502 | missed on the schematic |
