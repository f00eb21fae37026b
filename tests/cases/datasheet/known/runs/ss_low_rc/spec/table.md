| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Drop of the desired gain caused by a blocker, at the trimmed code | at most 1 | 1.2 | dB | ss_low_rc code=12.0 flo=1000000000.0 | 0.8 | 1.2 | missed |
