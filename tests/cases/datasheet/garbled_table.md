| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output ripple peak to peak at 1 mA (transistors) | at most 25 | 6.04 | mV | fast_hot | met |
