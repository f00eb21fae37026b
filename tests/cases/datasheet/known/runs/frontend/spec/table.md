| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF-to-baseband voltage gain at a 5 MHz IF, mid trim code | at least 12 | 29.726 | dB | ff flo=1000000000.0 | 29.726 | 34.5 | met on the schematic |
| LNA output tone over an equal \| input tone | at least 15 | 15.2 | dB | ss flo=1000000000.0 | 15.2 | 16 | met on the schematic |
| Blocker 1 dB compression point, on the model | at least -8 | -6.5 | dBm | ss | -6.5 | -5 | met |
| Phase of the TIA open-loop gain at 5 MHz | at least -20, at most 20 | -11.177 | deg | tt | -11.177 | -11.177 | met on the schematic |
| Untrimmed baseband DC offset, sigma | no limit | 10.399 | mV | tt flo=850000000.0 | 10.399 | 10.399 | measured (stretch) |
