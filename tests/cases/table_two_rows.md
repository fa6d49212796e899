| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Maximum gain at 6 MHz, whole chain | at least 54 | 58.16 | dB | ss_cold | 58.16 | 66.86 | met |
| Model gain at 6 MHz against the transistor chain | at most 1.5 | 0.61952 | dB | ff_cold | 0.47456 | 0.61952 | met |
