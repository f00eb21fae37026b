| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF-to-baseband voltage gain, extracted LNA | at least 12 | 30.1 | dB | ff flo=850000000.0 | 30.1 | 32.3 | met |
