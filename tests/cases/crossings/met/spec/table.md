| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached over all bands and the control range | at most 7.8 | 7.402 | GHz | slow_cold | 7.402 | 7.402 | met |
