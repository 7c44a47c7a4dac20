| Row | Limit | Worst | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|
| Settling error | at most 0.8 | 0.143 | ss | 0.019 | 0.143 | met |
