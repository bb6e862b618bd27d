# Wait from power-up to the first valid conversion

Runs of 2026-12-25: whole circuit on transistors with the source array as extracted (`signoff
extract signoff/kiestep.toml kiestep_srcarray`, capacitance only) and the other blocks as
schematics, the control logic as RTL under d_cosim, the deck of `kiestep/conversion.py`. Input
90 % of full scale, TRIM 32, each corner at its own supply and temperature (tt 1.2 V 27 C, slow
1.08 V -40 C, fast 1.32 V 105 C). One ngspice thread a run.

The power-up runs were made by a driver outside the repository that takes
`kiestep.conversion.deck()` and changes these lines of it:

- VDDA, VDD and the TRIM5 source: `pwl(0 0 100n VDD)`, a ramp from zero in 100 ns. No `.ic`:
  the operating point is the circuit's at t = 0, with every supply at 0 V.
- RST_N rises at 150 ns; START is high from N + 3 ns to N + 13 ns (N after the ramp began), and
  the run's stop time moves by N with it.
- The host's sink, present from the start, as one that cannot pull the pin below VSSA:
  `biref IREF 0 i = 3.125e-06 * tanh(max(v(IREF), 0) / 0.05)`. From 0.47 V up, the lowest
  operating voltage of the pin (0.47 to 0.84 V over the corners), it is the deck's 3.125 uA to
  within 2e-8, so it equals the settled deck's ideal source.
- The measures of the conversion's start and its first reset edge look from N - 20 ns on.

The settled starts are the deck as `kiestep/conversion.py` writes it (supplies at their value in
the operating point, START at 23 ns).

| corner | settled start | START at 15 us | START at 10 us |
|---|---|---|---|
| tt | 467 | 467 | 467 |
| slow | 467 | 467 | 467 |
| fast | 469 | 469 | 469 |

OVR was clear in every run. CPU time a run: settled 117 to 140 s, 10 us 606 to 703 s, 15 us 920
to 1058 s.

IREF, the array's common gate line, in the 15 us runs: lifted by the supply ramp to 1.12 / 1.01 /
1.24 V (tt / slow / fast) at 100 ns, then pulled down by the host's 3.125 uA alone. Its distance
from its value at 15 us:

| time after the ramp began | tt | slow | fast |
|---|---|---|---|
| 1 us | 194.6 mV | 201.4 mV | 184.3 mV |
| 5 us | 5.87 mV | 3.78 mV | 8.42 mV |
| 7 us | 0.87 mV | 0.44 mV | 1.58 mV |
| 10 us | 0.049 mV | 0.018 mV | 0.125 mV |
| 12 us | 0.007 mV | 0.002 mV | 0.022 mV |

At 10 us the codes already equal the settled ones, but at fast the gate line is still 0.125 mV
from its final value, falling by a factor of about 2.4 a microsecond; by 12 us it is within
0.022 mV at every corner. The datasheet gives 15 us: the runs that set it read each corner's
settled code. A slower supply ramp and a supply dip were not run.

## The ideal sink: not the host's

The first runs at 10 us kept the deck's ideal 3.125 uA source on IREF. With the supplies at
0 V the macro carries that current only with the pin far below VSSA: the operating point at t = 0
put IREF at -3.58 V at slow. It was still -3.58 V at 200 ns, after the ramp, and then rose by
about 0.7 V a microsecond (-3.34 V at 1 us, -0.74 V at 5 us, 0.39 V at 9 us); at 10 us it was
0.443 V against 0.471 V settled, and the conversion read 433 (against 467). The same source gave
467 at tt and 468 at fast. A host's sink is a mirror that cannot pull its pin below VSSA, so the
runs above model it so.
