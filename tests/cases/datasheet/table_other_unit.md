| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| white noise density on VREF | no limit | 51.437 | nV/Hz | tt cd=5p cl=0.5p to_vss=0 | 3.1523 | 52.499 | measured on the schematic (stretch) |
