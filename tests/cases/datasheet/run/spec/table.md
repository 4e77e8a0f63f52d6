| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Untrimmed temperature error, fixed-seed mismatch | at most 2.5 |  | C |  |  |  | not measured |
| Supply current after the search | at most 120 | 50 | uA | typical | 50 | 50 | met on the schematic |
| Buffer phase margin into 2 pF | at least 55 | 63.918 | deg | fast_hot | 63.918 | 76.453 | met on the schematic |
| Real-number model against the transistors at 27 C | at most 0.3 | 0.0405 | C | typical | 0.0405 | 0.0405 | met |
| Model's winner distribution against the bank-sizing rule | at least 0.01 |  |  |  |  |  | not measured |
| Self-checking controller bench against its reference model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Start-up circuit current once the core runs | at most 1 | 0.70243 | uA | fast_hot ramp_s=0.001 | 0.3684 | 0.70243 | met on the schematic |
