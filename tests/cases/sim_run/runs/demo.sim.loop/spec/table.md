| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest phase error over the last 5 cycles | at most 20 | 7.81 | ps | tt | 7.81 | 7.81 | met on the schematic |
| largest phase error over the last 5 cycles | at most 20 | 7.81 | ps | tt | 7.81 | 7.81 | met on the schematic |
| power | at most 20 | 18.53 | mW | tt | 18.53 | 18.53 | met on the schematic |
| model against transistors on the same phase step | at most 20 | 10.45 | % | tt | 10.45 | 10.45 | met on the schematic |
| fractional lock on transistors | at most 20 |  | ps |  |  |  | not measured |
| agreement_stretch | at most 10 |  | % |  |  |  | not measured (stretch) |
