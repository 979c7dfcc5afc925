| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PSRR at 1 kHz | at least 40 | 38.422 | dB | fast vdd=1.14 | 38.422 | 38.422 | missed on the schematic |
