| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current at no load, whole block | at most 20 | 13.25 | uA | ff_hot | 11.5 | 13.25 | met |
| phase_margin | at least 45 | 50.5 | deg | tt cload=10p iload=0 | 50.5 | 90 | met |
| output_error_mismatch | at most 20 | 8.25 | mV | tt sample 2 | 3.5 | 8.25 | met |
| area | at most 100000 | 20000 | um2 | the bounding box of ldo | 20000 | 20000 | met |
| psrr_10k | no limit | 35 | dB | tt iload=0 | 30 | 38 | measured (stretch) |
