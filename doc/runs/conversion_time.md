# Longest conversion: the model's slowest input on transistors at slow

The model over all codes (the `model` bench of the CI run on commit 57a4518, parameters from block
simulations at each corner with the extracted source array) puts the longest conversion just
below the check threshold, where the whole residue goes to the fine count: 1.88 / 1.90 / 1.87 us
at tt / slow / fast, at 81.1 / 82.3 / 80.3 LSB of input. Slow is the worst corner, so its slowest
input and four inputs below it were converted once each on transistors with

```
python3 -m kiestep.convert --x X --corner slow
```

on commit cae8ae8 (whole circuit, schematic blocks, control logic under d_cosim, TRIM 32,
2026-12-23). The conversion time runs from the window's start to DONE.

| input (LSB) | code | conversion time (us) | Nc | Nf |
|---|---|---|---|---|
| 74.3 | 79 | 1.82 | 0 | 79 |
| 76.3 | 81 | 1.84 | 0 | 81 |
| 78.3 | 83 | 1.86 | 0 | 83 |
| 80.3 | 85 | 1.26 | 2 | 21 |
| 82.3 (model's slowest) | 87 | 1.28 | 2 | 23 |

On transistors the check threshold lies between 78.3 and 80.3 LSB, a little below the model's
(about 82 LSB), so the model's slowest input already converts with two coarse cycles. The longest
conversion seen on transistors is 1.86 us, below the model's 1.90 us and the 2.0 us the converter
must meet. The same offset between model and transistors shows at the hand-over from Nc = 3 to 4
(doc/runs/handover_slow.md).
