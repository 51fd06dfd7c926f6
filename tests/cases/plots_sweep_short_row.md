# Model sweep

Stand-in with a row that lacks its clock cell.

| corner | VIN (V) | load (uA) | clock (kHz) | Vout (V) | efficiency (%) |
|---|---|---|---|---|---|
| tt | 0.55 | 0.2 | 25 | 1.634 | 56.0 |
| tt | 0.55 | 0.5 | 1.610 | 62.0 |
