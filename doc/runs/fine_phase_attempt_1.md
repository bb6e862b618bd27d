# Longest conversion, attempt 1: fewer replica cycles before the check

The model's longest conversion is an input just below the check threshold, which runs down with
fine cycles alone. The check threshold is 83 / 85 / 87 LSB at fast / tt / slow (model over all codes,
TRIM 32, schematic, commit c025acd), so the longest code takes 102 + 85 cycles, about 1.88 us.
To reach 1.70 us the check threshold must be 68 LSB or less.

We moved replica cycles from before the check (N_CHK) to the coarse phase (N_ADD) in the model,
with the tt parameters of that run and VTH - VG scaled by one replica cycle (I_r T / C_r) a cycle.
No transistor run was made.

| N_CHK | N_ADD | longest (us) | check (LSB) | Nc = 2 residue (LSB) | steady residue (LSB) | missing codes |
|---|---|---|---|---|---|---|
| 10 | 4 | 1.88 | 85 | 29 .. 50 | 17 .. 51 | 0 |
| 8 | 6 | 1.71 | 68 | 12 .. 33 | 4 .. 49 | 3 |
| 8 | 5 | 1.71 | 68 | 12 .. 33 | 4 .. 42 | 3 |
| 7 | 7 | 1.66 | 60 | 5 .. 25 | 3 .. 49 | 21 |
| 6 | 8 | 1.66 | 52 | 3 .. 17 | 2 .. 49 | 52 |

The threshold rises by one replica cycle a coarse cycle, so a lower start leaves the first two or
three coarse cycles with a residue too small for the lag to decay before the zero crossing, and
codes go missing. The lag that the threshold must cover is about 48 LSB at tt, of which the comparators'
preamp time constant (8.7 ns) gives about 28 LSB, the coarse current's
on-time after its edge (3.9 ns) about 12 LSB and the integrator's slow share about 8 LSB.
