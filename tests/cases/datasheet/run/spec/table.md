| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| carry DNL | at least -0.5, at most 0.5 | -0.3 | LSB | slow_cold sample 1 | -0.3 | 0.2 | met on the schematic |
| worst INL, 99th percentile | at most 1 |  | LSB |  |  |  | not measured |
| step settling | at most 2 | 1.4 | us | slow_cold | 0.9 | 1.4 | met on the schematic |
| buffer phase margin | at least 50 | 66 | deg | slow_cold cload=10p mode=1 | 66 | 90 | met on the schematic |
| transfer error | at least -5, at most 5 | 1.5 | LSB | typ code=0 | -0.5 | 1.5 | met on the schematic |
| error after one edge | at least -5, at most 5 | 2.5 | LSB | slow_cold code=0 | -1 | 2.5 | met on the schematic |
| error after a reset | at least -5, at most 5 | 4 | LSB | slow_cold code=1023 | 3 | 4 | met on the schematic |
| state after power-up | at least -1, at most 1 | 0.1 | LSB | typ | 0.05 | 0.1 | met on the schematic |
| integrated noise | at most 30 | 32 | uV | slow_cold | 29 | 32 | missed on the schematic (stretch) |
| largest gate-source voltage | at most 3.3 | 3.6 | V | slow_cold | 3.6 | 3.6 | missed on the schematic (stretch) |
| largest gate-drain voltage | at most 3.3 | 3.5 | V | slow_cold | 3.5 | 3.5 | missed on the schematic (stretch) |
