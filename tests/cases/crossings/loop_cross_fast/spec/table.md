| Row | Limit | Worst | Unit | Where | Least | Greatest |
|---|---|---|---|---|---|---|
| error amplifier loop phase margin | at least 55 | 83.612 | deg | cross_fast | 83.612 | 83.612 |
