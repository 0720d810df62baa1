# demo

## 2 Results

The table gives each row with its figure.

| row | limit | value | corrected | corner | source | run |
|---|---|---|---|---|---|---|
| gain_error | 2 LSB | 1.5 LSB worst, 0.5 LSB least | | typical | schematic, DAC extracted | test run |
| margin_deg | 60 deg | 66, 61, 64 deg (typical, slow_cold, fast_hot) | | slow_cold | schematic | test run |
| offset_mv | -3 to 3 mV | 2.9 mV (2 mismatch samples) | | typical | DAC extracted | test run |

## 3 Next
