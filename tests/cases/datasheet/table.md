| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output ripple peak to peak at 1 mA (transistors) | at most 25 | 6.04 | mV | fast_hot | 2.1 | 6.04 | met on the schematic |
| efficiency at 1 mA and 3.3 V, counting the 3.3 V and 1.8 V rails (transistors) | at least 48 | 62.53 | % | slow_cold vdd=3.3 | 62.53 | 63.49 | met on the schematic |
| LDO rejection from its input at 1 MHz and 1 mA, stretch goal (schematic) | at least 20 | 13.4 | dB | fast_hot | 13.4 | 19.8 | missed (stretch) |
| LDO bias power from VDD18 with no load (schematic) | at most 2 | 4.2 | uW | typical | 4.2 | 4.2 | missed on the schematic |
