# Sizing

The report at tt with one cell of the feedback's row of tt left out.

| Corner | Supply (uA) | Least margin (mV) | A0 | Efficiency (%) | Rise time (ns) | ENC, devices (e) | ENC with feedback (e) | Rejection (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 110.6 | 87 (M5) | 15141 | 99.79 | 35.0 | 257 | 275 | 35.3 |
| ff_hot | 101.1 | 60 (MR2) | 13941 | 99.77 | 42.5 | 303 | 319 | 34.5 |

| Corner | Leakage | AOUT (V) | Least margin (mV) | Efficiency (%) | Rise time (ns) | Deficit (%) | Tail fit (%) | Undershoot (%) at its fraction of the span | Own noise (e) | Start-up: held from, end less rest |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot | no leakage | 0.711 | 60 (MR2) | 99.75 | 43.6 | 0.023 | 1.10 | 1.05 at 0.36 | 83 | 0.0353 s, -0.0 mV |
| tt | no leakage | 0.703 | 86 (M5) | 99.76 | 35.8 | 0.029 | 1.33 | 0.13 at 0.52 | 0.271 s, 0.3 mV |
| tt | +1 nA | 0.692 | 86 (M5) | 99.75 | 35.8 | 0.039 | 1.89 | 1.53 at 1.00 | 151 |  |
| tt | -1 nA | 0.704 | 86 (M5) | 99.76 | 35.8 | 0.029 | 1.28 | 1.97 at 0.31 | 151 |  |

| Corner | Supply (uA) | Least margin (mV) | A0 | Efficiency (%) | Rise time (ns) | ENC (e) | ENC of the feedback alone (e) | Rejection (dB) | Least phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 101.4 | 60 (MR2) | 13372 | 99.75 | 43.6 | 316 | 83 | 14.8 | 63.4 |
| tt | 110.9 | 86 (M5) | 14390 | 99.76 | 35.8 | 261 | 41 | 14.1 | 63.1 |
