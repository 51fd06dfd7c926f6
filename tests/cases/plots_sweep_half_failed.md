# Model sweep

Stand-in with a row whose Vout cell alone reads failed.

| corner | VIN (V) | load (uA) | clock (kHz) | Vout (V) | efficiency (%) |
|---|---|---|---|---|---|
| tt | 0.55 | 0.2 | 25 | 1.634 | 56.0 |
| tt | 0.55 | 0.5 | 62.5 | failed | 62.0 |
