# Hand-over sweep at fast, TRIM 32

Made by `python3 -m kiestep.handover --corner fast --trim 32 --center 144 --half-width 5` on 2026-12-23: whole circuit on transistors (schematic), control logic under d_cosim, one conversion an input.

| input (LSB) | raw code | step from previous | Nc | Nf |
|---|---|---|---|---|
| 139.0 | 142 |  | 3 | 46 |
| 139.5 | 143 | 1 | 3 | 47 |
| 140.0 | 143 | 0 | 3 | 47 |
| 140.5 | 144 | 1 | 3 | 48 |
| 141.0 | 144 | 0 | 3 | 48 |
| 141.5 | 145 | 1 | 3 | 49 |
| 142.0 | 145 | 0 | 3 | 49 |
| 142.5 | 146 | 1 | 3 | 50 |
| 143.0 | 146 | 0 | 3 | 50 |
| 143.5 | 147 | 1 | 3 | 51 |
| 144.0 | 147 | 0 | 3 | 51 |
| 144.5 | 148 | 1 | 3 | 52 |
| 145.0 | 148 | 0 | 3 | 52 |
| 145.5 | 149 | 1 | 3 | 53 |
| 146.0 | 149 | 0 | 3 | 53 |
| 146.5 | 150 | 1 | 3 | 54 |
| 147.0 | 150 | 0 | 3 | 54 |
| 147.5 | 151 | 1 | 3 | 55 |
| 148.0 | 151 | 0 | 3 | 55 |
| 148.5 | 152 | 1 | 3 | 56 |
| 149.0 | 152 | 0 | 3 | 56 |

Verdict: MISSED: the sweep stays at Nc = 3 and crosses no coarse boundary.
