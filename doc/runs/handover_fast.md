# Hand-over sweep at fast, TRIM 32

Made by `python3 -m kiestep.handover --corner fast --trim 32 --center 153 --half-width 4` on 2026-12-23: whole circuit on transistors (schematic), control logic under d_cosim, one conversion an input; this record was rewritten from the logs in build/handover/fast_2217.

| input (LSB) | raw code | step from previous | Nc | Nf |
|---|---|---|---|---|
| 149.0 | 152 |  | 4 | 24 |
| 149.5 | 153 | 1 | 4 | 25 |
| 150.0 | 154 | 1 | 4 | 26 |
| 150.5 | 154 | 0 | 4 | 26 |
| 151.0 | 155 | 1 | 4 | 27 |
| 151.5 | 155 | 0 | 4 | 27 |
| 152.0 | 156 | 1 | 4 | 28 |
| 152.5 | 156 | 0 | 4 | 28 |
| 153.0 | 157 | 1 | 4 | 29 |
| 153.5 | 157 | 0 | 4 | 29 |
| 154.0 | 158 | 1 | 4 | 30 |
| 154.5 | 158 | 0 | 4 | 30 |
| 155.0 | 159 | 1 | 4 | 31 |
| 155.5 | 159 | 0 | 4 | 31 |
| 156.0 | 160 | 1 | 4 | 32 |
| 156.5 | 160 | 0 | 4 | 32 |
| 157.0 | 161 | 1 | 4 | 33 |

Verdict: MISSED: the sweep stays at Nc = 4 and crosses no coarse boundary.
