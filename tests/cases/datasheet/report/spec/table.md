| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PCE into 500 ohm at 1.5 V | at least 80 | 82.25 | % | ss_cold rl=500 | 82.25 | 85.5 | met on the schematic |
| \|t_off - t_zero-current\| of the NMOS diode | at most 3 | 2.8 | ns | ss_cold rl=200 | 1.1 | 2.8 | met on the schematic |
| samples that lock, model | at least 99 |  | % |  |  |  | not measured |
| controller current, fast and hot | at most 300 | 82.5 | uA | ss_cold | 82.5 | 82.5 | met on the schematic (stretch) |
