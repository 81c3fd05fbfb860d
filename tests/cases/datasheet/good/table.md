| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model: SNDR | at least 84 |  | dB |  |  |  | not measured |
| extracted: DC gain | at least 60 | 66.25 | dB | ss_cold | 66.25 | 78.5 | met on the schematic |
| transistors: supply current | at most 330 | 281.6 | uA | tt load=2 | 279.4 | 281.6 | met on the schematic |
| transistors: phase skew | at most 50 | 19.6 | ps | ss_cold | 8.5 | 19.6 | met on the schematic |
