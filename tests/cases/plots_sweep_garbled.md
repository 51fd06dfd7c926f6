# Model sweep

Stand-in with one garbled efficiency cell.

| corner | VIN (V) | load (uA) | clock (kHz) | Vout (V) | efficiency (%) |
|---|---|---|---|---|---|
| tt | 0.55 | 0.2 | 25 | 1.634 | 56.0 |
| tt | 0.55 | 0.5 | 62.5 | 1.610 | 6l.0 |
| tt | 0.55 | 1 | 125 | 1.570 | 71.0 |
