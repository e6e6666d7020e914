| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed loop reaches and holds lock from preset codes with a phase error, at the typical corner (transistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Supply power of the whole loop at lock, buffer into 100 fF included (transistors) | at most 20 | 3.5 | mW | ss | 2.5 | 3.5 | met on the schematic |
