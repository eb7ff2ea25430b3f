| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached over all bands and the control range | at most 7.8 | 7.402 | GHz | slow_cold | 7.402 | 7.402 | met |
| highest frequency reached over all bands and the control range | at least 8.2 | 8.103 | GHz | slow_cold | 8.103 | 8.103 | missed |
| margin of the divider chain's highest working input \| over the oscillator's highest frequency | at least 10 | 13.6 | % | slow_cold | 13.6 | 13.6 | met |
| band_step_largest | at most 49 | 61.25 | MHz | slow_cold | 61.25 | 61.25 | missed |
