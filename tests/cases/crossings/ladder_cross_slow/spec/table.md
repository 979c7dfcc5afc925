| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| resistance of a closed ladder switch | at most 40 | 28.191 | Ohm | cross_slow | 28.191 | 28.191 | met on the schematic |
| VREF step from code 15 to 16 during the search | at least 0.8, at most 1.2 | 1.0455 | LSB | cross_slow | 1.0455 | 1.0455 | met on the schematic |
