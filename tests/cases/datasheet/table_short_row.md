| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC, CD 5 pF | at most 400 | 350.79 | e | ff_hot cd=5p cl=0.5p | 255.23 | met on the schematic |
