# Longest conversion, attempt 3: faster preamps and fewer replica cycles

Attempts 1 and 2 left the longest conversion at 1.87 to 1.90 us against the 1.70 us aimed at. It is
set in two places: the check threshold (N_CHK replica cycles before the check), which bounds the
fine count of the conversions that go straight to fine, and the steady residue window (all
N_CHK + N_ADD replica cycles), whose top adds about 31 cycles for each 32 LSB it sits higher. The
window's bottom must stay above the lag that the fine phase needs, and that lag spreads with the
bias current between corners, mostly through the zero-crossing comparator's preamp time constant
(13.2 ns at tt, from the block runs below).

This attempt asks the model what it would take: the comparators' preamp time constants scaled
(0.5 is what a preamp at twice its current with half its load resistance would give at the same
gain in weak inversion: more supply current, against the 110 uA aimed at), and replica cycles taken away before the check and in the coarse phase. Each row is
`python3 tools/fine_phase_study.py --params KEY.json --vdd V --temp T --preamp-scale S --n-chk N
--n-add A` on the model's block runs at each corner from CI on f07a369 (extracted source array,
schematic blocks; build/cache/model_params of that run), TRIM 32, 8 inputs an LSB. No circuit was
changed and no transistor run was made.

| preamp scale | N_CHK | N_ADD | longest (us) tt / slow / fast | missing codes | worst DNL (LSB) | residue window, Nc >= 8 (LSB) |
|---|---|---|---|---|---|---|
| 1 | 10 | 4 | 1.89 / 1.90 / 1.89 | 0 / 0 / 0 | 0.12 / 0.37 / 0.26 | 35 .. 67 / 27 .. 59 / 41 .. 73 |
| 1 | 8 | 4 | 1.73 / 1.73 / 1.73 | 0 / 1 / 0 | 0.13 / 1.00 / 0.26 | 19 .. 51 / 11 .. 43 / 24 .. 56 |
| 1 | 8 | 3 | 1.73 / 1.73 / 1.72 | 0 / 24 / 0 | 0.13 / 1.26 / 0.26 | 11 .. 43 / 6 .. 35 / 16 .. 48 |
| 1 | 7 | 4 | 1.64 / 1.65 / 1.65 | 3 / 32 / 0 | 1.25 / 3.39 / 0.50 | 11 .. 43 / 6 .. 35 / 16 .. 48 |
| 0.5 | 10 | 4 | 1.88 / 1.89 / 1.93 | 0 / 0 / 0 | 0.13 / 0.37 / 0.26 | 40 .. 72 / 32 .. 64 / 45 .. 77 |
| 0.5 | 8 | 4 | 1.72 / 1.73 / 1.78 | 0 / 0 / 0 | 0.13 / 0.37 / 0.13 | 23 .. 55 / 16 .. 48 / 28 .. 61 |
| 0.5 | 8 | 3 | 1.72 / 1.73 / 1.72 | 0 / 0 / 0 | 0.13 / 0.37 / 0.13 | 15 .. 47 / 8 .. 40 / 20 .. 52 |
| 0.5 | 7 | 4 | 1.64 / 1.64 / 1.69 | 0 / 3 / 0 | 0.37 / 1.00 / 0.13 | 15 .. 47 / 8 .. 40 / 20 .. 52 |
| 0.5 | 7 | 3 | 1.64 / 1.64 / 1.64 | 0 / 37 / 0 | 0.37 / 1.38 / 0.13 | 7 .. 39 / 4 .. 32 / 12 .. 44 |

The first row is the circuit as it stands (the model bench's figures in that CI). With the
preamps as they are, two check cycles fewer already lose a code at slow. Preamps twice as fast with
N_CHK 8 and N_ADD 3 keep every code at every corner, but the longest conversion is 1.72 / 1.73 /
1.72 us, and one check cycle fewer loses 3 to 37 codes at slow. A faster preamp narrows the lag but
does not move the spread between corners: the window still sits 12 LSB lower at slow than at fast,
and slow sets how low it may go. The 1.70 us aim (the row model_t_max, at most 2.0 us, is met) is
missed after three attempts; what would meet it is a threshold that tracks the lag over corners
(the replica current taken from the bias that sets the preamps' current), which the plan does not
have, or a replica step finer than one unit for 10 ns.
