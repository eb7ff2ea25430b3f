| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached over all bands and the control range | at most 7.8 |  | GHz |  |  |  | not measured |
| highest frequency reached over all bands and the control range | at least 8.2 |  | GHz |  |  |  | not measured |
