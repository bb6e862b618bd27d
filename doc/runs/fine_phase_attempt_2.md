# Longest conversion, attempt 2: the integrator on the core's bias

The integrator was moved to the core's own bias in its testbench, its output cascode was kept
saturated at fast (cascode resistor 24 um, second stage L 1 um), and the model was rerun over all
codes at each corner (model bench, TRIM 32, schematic, commit c12ccbc).

| corner | longest (us) | check threshold (LSB) | residue for Nc >= 8 (LSB) | DNL (LSB) |
|---|---|---|---|---|
| slow | 1.90 | 87 | 8 .. 40 | 0.37 |
| tt | 1.89 | 86 | 18 .. 50 | 0.12 |
| fast | 1.88 | 85 | 28 .. 61 | 0.12 |

Before the change the windows were 8 .. 39, 17 .. 49 and 26 .. 58 LSB and the longest codes 1.90,
1.88 and 1.86 us. The opamp's gain-bandwidth with the integrate loads is 43 / 63 / 75 MHz, so the
integrator's part of the lag still shortens from slow to fast, and the comparators' preamp time
constant (10.1 / 8.7 / 6.6 ns before the change) moves the window by another 11 LSB. The longest
code is set by the check threshold, which this change does not move. The target (1.70 us at every
corner, the same window at every corner) is still missed.
