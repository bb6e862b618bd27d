# Hand-over sweep at fast, TRIM 32

Made by `python3 -m kiestep.handover --corner fast --trim 32 --center 149 --half-width 3` on 2026-12-23: whole circuit on transistors (schematic), control logic under d_cosim, one conversion an input.

| input (LSB) | raw code | step from previous | Nc | Nf |
|---|---|---|---|---|
| 146.0 | 149 |  | 3 | 53 |
| 146.5 | 150 | 1 | 3 | 54 |
| 147.0 | 150 | 0 | 3 | 54 |
| 147.5 | 151 | 1 | 3 | 55 |
| 148.0 | 151 | 0 | 3 | 55 |
| 148.5 | 152 | 1 | 3 | 56 |
| 149.0 | 152 | 0 | 3 | 56 |
| 149.5 | 153 | 1 | 4 | 25 |
| 150.0 | 153 | 0 | 4 | 25 |
| 150.5 | 154 | 1 | 4 | 26 |
| 151.0 | 154 | 0 | 4 | 26 |
| 151.5 | 155 | 1 | 4 | 27 |
| 152.0 | 155 | 0 | 4 | 27 |

Verdict: met: every 1/2 LSB step moves the code by 0 or 1, across the hand-over from Nc = 3 to 4.
