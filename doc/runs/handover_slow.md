# Hand-over sweep at slow, TRIM 32

Made by `python3 -m kiestep.handover --corner slow --trim 32 --center 142 --half-width 4` on 2026-12-23: whole circuit on transistors (schematic), control logic under d_cosim, one conversion an input; this record was rewritten from the logs in build/handover/slow_2215.

| input (LSB) | raw code | step from previous | Nc | Nf |
|---|---|---|---|---|
| 138.0 | 142 |  | 4 | 14 |
| 138.5 | 143 | 1 | 4 | 15 |
| 139.0 | 143 | 0 | 4 | 15 |
| 139.5 | 144 | 1 | 4 | 16 |
| 140.0 | 144 | 0 | 4 | 16 |
| 140.5 | 145 | 1 | 4 | 17 |
| 141.0 | 145 | 0 | 4 | 17 |
| 141.5 | 146 | 1 | 4 | 18 |
| 142.0 | 146 | 0 | 4 | 18 |
| 142.5 | 147 | 1 | 4 | 19 |
| 143.0 | 147 | 0 | 4 | 19 |
| 143.5 | 148 | 1 | 4 | 20 |
| 144.0 | 148 | 0 | 4 | 20 |
| 144.5 | 149 | 1 | 4 | 21 |
| 145.0 | 149 | 0 | 4 | 21 |
| 145.5 | failed: conversion log lacks ovr, iavdd_ua | | | |
| 146.0 | 150 |  | 4 | 22 |

Verdict: FAILED: 1 conversions did not finish.
