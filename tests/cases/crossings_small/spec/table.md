| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current at no load, whole block | at most 20 | 19.4 | uA | ss_lowrc_hot | 10.5 | 19.4 | met |
| phase_margin | at least 45 | 48 | deg | ff_highrc_hot cload=10p iload=0 | 48 | 90 | met |
| output_error_mismatch | at most 20 | 8.25 | mV | tt sample 2 | 3.5 | 8.25 | met |
| psrr_10k | no limit | 30 | dB | ss_cold iload=0 | 30 | 38 | measured (stretch) |
| supply current at no load, whole block, over mismatch samples | at most 20 | 13.9 | uA | ff_hot sample 2 | 13 | 13.9 | met |
