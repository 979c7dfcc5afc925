| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF after trim at 27 C | at least 0.597, at most 0.603 | 0.59939 | V | slow temp=27 | 0.59939 | 0.59939 | met on the schematic |
