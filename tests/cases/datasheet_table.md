| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest gain a \| b over the swing | at least 60 | 62.1 | dB | ss | 62.1 | 68 | met on the schematic |
| Settling error | at most 0.8 | 0.143 | mV | ss | 0.019 | 0.143 | met |
| Not yet built | at most 1 |  | LSB |  |  |  | not measured |
