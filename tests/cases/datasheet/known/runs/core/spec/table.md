| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF-to-baseband voltage gain, extracted LNA | at least 12 | 29.96 | dB | ff flo=850000000.0 | 29.96 | 32.3 | met |
