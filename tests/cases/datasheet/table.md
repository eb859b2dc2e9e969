| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC, CD 5 pF | at most 400 | 350.79 | e | ff_hot cd=5p cl=0.5p | 255.23 | 350.79 | met on the schematic |
| white noise density on VREF, CD returned to VREF (to_vss 0) and to VSS (to_vss 1) | no limit | 51.437 | nV/rtHz | tt cd=5p cl=0.5p to_vss=0 | 3.1523 | 52.499 | measured on the schematic (stretch) |
| gain from VREF to AOUT referred to the input as charge | no limit | 327.26 | fC/V | tt cd=5p cl=0.5p to_vss=0 | 321.2 | 5345.7 | measured on the schematic (stretch) |
