# Hand-over sweep at slow, TRIM 32

Made by `python3 -m kiestep.handover --corner slow --trim 32 --center 133 --half-width 5` on 2026-12-23: whole circuit on transistors (schematic), control logic under d_cosim, one conversion an input.

| input (LSB) | raw code | step from previous | Nc | Nf |
|---|---|---|---|---|
| 128.0 | 132 |  | 3 | 36 |
| 128.5 | 133 | 1 | 3 | 37 |
| 129.0 | 133 | 0 | 3 | 37 |
| 129.5 | 134 | 1 | 3 | 38 |
| 130.0 | 134 | 0 | 3 | 38 |
| 130.5 | 135 | 1 | 3 | 39 |
| 131.0 | 135 | 0 | 3 | 39 |
| 131.5 | 136 | 1 | 3 | 40 |
| 132.0 | 136 | 0 | 3 | 40 |
| 132.5 | 137 | 1 | 3 | 41 |
| 133.0 | 137 | 0 | 3 | 41 |
| 133.5 | 138 | 1 | 3 | 42 |
| 134.0 | 138 | 0 | 3 | 42 |
| 134.5 | 139 | 1 | 3 | 43 |
| 135.0 | 139 | 0 | 4 | 11 |
| 135.5 | 140 | 1 | 4 | 12 |
| 136.0 | 140 | 0 | 4 | 12 |
| 136.5 | 141 | 1 | 4 | 13 |
| 137.0 | 141 | 0 | 4 | 13 |
| 137.5 | 142 | 1 | 4 | 14 |
| 138.0 | 142 | 0 | 4 | 14 |

Verdict: met: every 1/2 LSB step moves the code by 0 or 1, across the hand-over from Nc = 3 to 4.
