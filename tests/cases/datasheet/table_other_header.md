| Row | Limit | Worst |
|---|---|---|
| ENC, CD 5 pF | at most 400 | 350.79 |
