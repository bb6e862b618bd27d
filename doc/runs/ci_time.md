# CI time: conversion deck options and the adc bench's conversions

CI's CPU time is mostly the adc bench's whole conversions: 10 to 14 a corner, each the whole circuit
on transistors with the extracted source array and the logic under d_cosim. These runs chose the
conversion deck's options and record what the changes did to every code. All were made on the
circuit of commit c025acd (schematic blocks, extracted array), one ngspice thread a run.

## Deck options, one conversion

With an XSPICE instance in a deck, ngspice 45 runs at trtol = 1 whatever `.option trtol` says, and
`xtrtol` sets it. Each variant below adds to the deck as it stood (gear, reltol 1e-4, 0.5 ns
maximum step). CPU seconds are user plus system time of the one ngspice process.

| variant | 10 % read at TRIM 32, tt: code, CPU (s), timepoints | 95 % at TRIM 36, fast: code, CPU (s), timepoints |
|---|---|---|
| xtrtol 7, chgtol 1e-13 (kept) | 55, 109, 11,674 | 490, 102, 11,356 |
| the same, abstol 1e-11 | 55, 109, 11,678 | |
| the same, vntol 1e-5 | 55, 107, 11,678 | |
| the same, 2 ns maximum step | 55, 101, 9,791 | |
| the same, reltol 3e-4 | 55, 84, 8,619 | 490, 71, 8,518 |
| the same, reltol 3e-4 and 1 ns maximum step | | 490, 63, 7,375 |
| the same, reltol 3e-4 and 2 ns maximum step | | 490, 72, 6,869 |

The tt runs shared a loaded machine at the lowest priority, the fast ones ran on idle cores.

reltol 3e-4 with a 1 ns maximum step was then run at all 30 points of the table below: it moved
three codes at tt and four at slow by one LSB (the half-LSB dither reads at 10 % and 90 %, the 5 % and
95 % conversions at slow), and one run at tt and one at slow stopped with "Timestep too small". The
deck keeps xtrtol 7 and chgtol 1e-13 alone.

## Every conversion of the adc bench, before and after

"Before" is the deck without the two options, "after" the deck with them, at the points that the adc
bench ran at each corner (`signoff sim signoff/kiestep.toml adc --corner C`, commit 9b072c9, which
differs from c025acd in the bench's code only). The trim path was the same (TRIM 32, then 34 at tt
and slow, 36 at fast, each accepted at once). The before runs shared a loaded machine at the
lowest priority, so their CPU time reads somewhat high.

| corner | input | TRIM | V, C | code before / after | t_conv (us) before / after | IAVDD (uA) before / after | CPU before (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.100000 | 32 | 1.2, 27 | 55 / 55 | 1.580 / 1.580 | 129.25 / 129.16 | 292 |
| tt | 0.100977 | 32 | 1.2, 27 | 55 / 55 | 1.580 / 1.580 | 129.25 / 129.16 | 297 |
| tt | 0.900000 | 32 | 1.2, 27 | 465 / 465 | 1.650 / 1.650 | 129.82 / 129.75 | 338 |
| tt | 0.900977 | 32 | 1.2, 27 | 466 / 466 | 1.660 / 1.660 | 129.86 / 129.79 | 346 |
| tt | 0.050000 | 34 | 1.2, 27 | 29 / 29 | 1.320 / 1.320 | 128.05 / 128.00 | 306 |
| tt | 0.100000 | 34 | 1.2, 27 | 55 / 55 | 1.580 / 1.580 | 129.25 / 129.16 | 293 |
| tt | 0.100977 | 34 | 1.2, 27 | 55 / 55 | 1.580 / 1.580 | 129.25 / 129.16 | 291 |
| tt | 0.900000 | 34 | 1.2, 27 | 465 / 465 | 1.650 / 1.650 | 129.82 / 129.75 | 340 |
| tt | 0.900977 | 34 | 1.2, 27 | 465 / 465 | 1.650 / 1.650 | 129.82 / 129.75 | 388 |
| tt | 0.950000 | 34 | 1.2, 27 | 490 / 490 | 1.590 / 1.590 | 129.55 / 129.49 | 372 |
| slow | 0.100000 | 32 | 1.2, 27 | 55 / 55 | 1.580 / 1.580 | 110.83 / 110.77 | 318 |
| slow | 0.100977 | 32 | 1.2, 27 | 56 / 56 | 1.590 / 1.590 | 110.87 / 110.80 | 327 |
| slow | 0.900000 | 32 | 1.2, 27 | 466 / 466 | 1.660 / 1.660 | 111.48 / 111.40 | 358 |
| slow | 0.900977 | 32 | 1.2, 27 | 466 / 466 | 1.660 / 1.660 | 111.47 / 111.40 | 413 |
| slow | 0.050000 | 34 | 1.08, -40 | 30 / 30 | 1.330 / 1.330 | 80.68 / 80.63 | 273 |
| slow | 0.100000 | 34 | 1.2, 27 | 55 / 55 | 1.580 / 1.580 | 110.83 / 110.77 | 319 |
| slow | 0.100977 | 34 | 1.2, 27 | 56 / 56 | 1.590 / 1.590 | 110.87 / 110.80 | 336 |
| slow | 0.900000 | 34 | 1.2, 27 | 465 / 465 | 1.650 / 1.650 | 111.43 / 111.36 | 406 |
| slow | 0.900977 | 34 | 1.2, 27 | 465 / 465 | 1.650 / 1.650 | 111.43 / 111.36 | 408 |
| slow | 0.950000 | 34 | 1.08, -40 | 491 / 491 | 1.600 / 1.600 | 82.05 / 81.98 | 397 |
| fast | 0.100000 | 32 | 1.2, 27 | 55 / 55 | 1.580 / 1.580 | 152.92 / 152.84 | 274 |
| fast | 0.100977 | 32 | 1.2, 27 | 55 / 55 | 1.580 / 1.580 | 152.91 / 152.83 | 237 |
| fast | 0.900000 | 32 | 1.2, 27 | 466 / 466 | 1.660 / 1.660 | 153.46 / 153.37 | 258 |
| fast | 0.900977 | 32 | 1.2, 27 | 466 / 466 | 1.660 / 1.660 | 153.45 / 153.36 | 394 |
| fast | 0.050000 | 36 | 1.32, 105 | 29 / 29 | 1.320 / 1.320 | 205.87 / 205.82 | 225 |
| fast | 0.100000 | 36 | 1.2, 27 | 55 / 55 | 1.580 / 1.580 | 152.92 / 152.84 | 278 |
| fast | 0.100977 | 36 | 1.2, 27 | 55 / 55 | 1.580 / 1.580 | 152.91 / 152.83 | 238 |
| fast | 0.900000 | 36 | 1.2, 27 | 464 / 464 | 1.640 / 1.640 | 153.36 / 153.27 | 386 |
| fast | 0.900977 | 36 | 1.2, 27 | 465 / 465 | 1.650 / 1.650 | 153.41 / 153.32 | 390 |
| fast | 0.950000 | 36 | 1.32, 105 | 490 / 490 | 1.590 / 1.590 | 207.47 / 207.41 | 265 |

All 30 codes and conversion times are the same; the supply current moves by at most 0.09 uA. The
bench's figures (conv5, conv95, t95, iavdd, agree5, agree95) at the three corners read as in CI on
c211c1f: -0.35 / 0.4 / -0.1 LSB at 5 %, -0.15 / 0.6 / 0.1 LSB at 95 %, 1.59 / 1.6 / 1.59 us,
129.49 uA at tt (129.6 before), and 0 LSB of disagreement with the model. The before runs took
3263 / 3555 / 2945 CPU-s at tt / slow / fast; the whole adc bench after took 1158 / 1115 / 1279
CPU-s, the model's block runs included.

## The bench

- The corner's 5 % and 95 % conversions run once, at the kept trim; before, they also ran at
  every trim tried.
- The model's block runs at a corner (seven short decks, about 3 CPU-minutes) are made once and
  shared by the adc and model benches (`kiestep/model_params.py`).
- signoff gets the job count from `nproc`, and the adc bench a third of the cores it may run on
  a corner, so a run confined by `taskset` runs no more simulations than it has cores.

## Where the time goes

`signoff run -j 2 signoff/kiestep.toml` on commit 9b072c9, confined to two cores (`taskset -c
0,1`), took 3527 s and 6679 CPU-s (111 CPU-minutes). Wall time of each bench's runs, two at a
time: adc 1476 / 1230 / 1301 s (tt / slow / fast), comp 20 samples 492 s, compth 20 samples
436 s, ratio 100 samples 320 s, model 147 / 132 / 138 s, flow 285 s, vth 31 to 34 s a corner, the
faults 468 s. The rows that now judge both comparators' offsets at three corners add about 80
runs of 33 to 40 CPU-s each (`signoff sim ... comp compth --corner fast --samples 4`, commit
062013a); a 1 ns maximum step in those benches left their time as it was.

## The comparator benches: a coarse ramp, then a fine one

The comp and compth benches found each sample's trip point from one pair of ramps at 0.5 mV a
cycle over +-15 mV (1.5 us of simulated time with the decision-time run). They now run three
shorter transients: a coarse pair of ramps at 3 mV a cycle over +-18 mV, a fine pair at 0.5 mV a
cycle over +-3.5 mV about the coarse trip, and the decision-time steps with the supply current and
kickback after them (0.82 us in all). The reading keeps the fine ramp's resolution; the offset that
the coarse ramp can still read is about +-14 mV (+-14.3 mV before), and one beyond it fails the
run (tests/test_comp.py plants 20 mV).

Both decks were run at the same 20 seeds, `signoff sim signoff/kiestep.toml BENCH --corner C
--samples 20` (schematic), on commit 0695836 ("before") and on the same commit with the new decks
("after"), each confined to three cores of an otherwise idle machine beside the other. CPU is the
user time of the whole command, its nominal run included.

| bench | corner | sigma before / after (mV) | mean before / after (mV) | 3 sigma about the mean, before / after (mV) | largest change of one sample (mV) | CPU before / after (s, 20 samples) |
|---|---|---|---|---|---|---|
| comp | tt | 0.667 / 0.633 | 0.224 / 0.263 | 2.22 / 2.16 | 0.20 | 1056 / 589 |
| comp | slow | 0.801 / 0.802 | 0.733 / 0.722 | 3.14 / 3.13 | 0.23 | 1020 / 505 |
| comp | fast | 0.682 / 0.688 | 0.215 / 0.198 | 2.26 / 2.26 | 0.19 | 1013 / 521 |
| compth | tt | 2.600 / 2.590 | 0.719 / 0.725 | 8.52 / 8.50 | 0.18 | 875 / 419 |
| compth | slow | 2.671 / 2.666 | 1.074 / 1.075 | 9.09 / 9.07 | 0.24 | 876 / 460 |
| compth | fast | 2.597 / 2.588 | 0.482 / 0.499 | 8.27 / 8.26 | 0.18 | 875 / 444 |

No sample moved by more than 0.24 mV, within the two readings' quantization (each resolves a
quarter of 0.5 mV about the mean of its two ramps, and the ramps sample the input at different
phases). Every row holds as before: comp_offset 0.63 / 0.80 / 0.69 mV sigma against 1.5 mV, and
the threshold comparator's 3 sigma 8.50 / 9.07 / 8.26 mV against 12.5 / 9.75 / 14.5 mV. The six
runs of 20 samples took 5715 CPU-s before and 2938 after: about 46 CPU-minutes less for CI.

## The comparator benches: the trip point by bisection

The coarse and fine ramps above still took about 10 CPU-s a sample of clock cycles before the
decision-time run. The comp and compth benches now find the trip point by bisection instead: nine
short runs, each from its own operating point with INP standing still at INN plus an offset, the
comparator reset from 0.1 to 5 ns, one decision on the CLK edge at 5 ns and OUT read at 7.5 ns;
each run halves the interval that holds the trip, from +-16 mV to 1/16 mV, and the trip is the
mean of INP - INN (read 0.2 ns before the deciding edge) over the last run that read high and the
last that read low. The decision-time run with the supply current and kickback after it is as
before. An offset beyond +-16 mV reads the same way in every run and fails the bench
(tests/test_comp.py plants +20 and -20 mV, and reads planted offsets of +4 and -7 mV within
0.1 mV). The input pair margin and the preamp's common mode are read in the last run, at the trip.

The two methods measure slightly different things. Each bisection run decides on an input that has
stood still for 5 ns, which is the comparator's static offset. Each ramp read the input at the
decision that flipped OUT, with the preamp lagging the ramp; the mean of the upward and downward
ramps cancels that lag only where it is the same both ways. At slow, where the preamp is slowest,
the ramp mean read about 0.4 mV higher in the mean of the 20 samples and 0.6 mV higher in the
nominal run (0.71 against 0.11 mV); the spread is the same within 0.03 mV.

Both decks were run at the same 20 seeds, `signoff sim signoff/kiestep.toml BENCH --corner C`
(schematic, -j 6 on six otherwise idle cores), on commit f07a369 ("ramps") and on the same commit
with the bisection decks ("bisection"). The row figures are signoff's: sigma for comp_offset,
the mean's magnitude plus 3 sigma for the threshold rows.

| bench | corner | row figure, ramps / bisection (mV) | sigma, ramps / bisection (mV) | mean, ramps / bisection (mV) | largest change of one sample (mV) | largest change less the mean change (mV) |
|---|---|---|---|---|---|---|
| comp | tt | 0.633 / 0.626 | 0.633 / 0.626 | 0.263 / 0.201 | 0.24 | 0.20 |
| comp | slow | 0.802 / 0.824 | 0.802 / 0.824 | 0.722 / 0.341 | 0.63 | 0.25 |
| comp | fast | 0.688 / 0.640 | 0.688 / 0.640 | 0.198 / 0.118 | 0.33 | 0.26 |
| compth | tt | 8.50 / 8.49 | 2.590 / 2.591 | 0.725 / 0.713 | 0.13 | 0.13 |
| compth | slow | 9.07 / 9.18 | 2.666 / 2.694 | 1.075 / 1.099 | 0.16 | 0.14 |
| compth | fast | 8.26 / 8.22 | 2.588 / 2.588 | 0.499 / 0.456 | 0.15 | 0.11 |

Every row holds: comp_offset 0.63 / 0.82 / 0.64 mV against 1.5 mV, the threshold rows 8.49 /
9.18 / 8.22 mV against 12.5 / 9.75 / 14.5 mV. CPU time of 20 samples and the nominal run (user
time of the whole command): comp at tt 434 / 242 s, comp at slow 438 / 217 s, compth at slow
383 / 183 s, so the six runs of 20 samples take about 1300 CPU-s instead of 2938, about 27
CPU-minutes less for CI.

## CI on two cores, before and after

`.ci/run` on a fresh clone with an empty HOME, confined to two cores (`taskset -c 0,1`), on
commit f07a369 (comparator ramps) and on commit e9f50ad (the changes below). The lines are what CI
printed (its wall time, `times`, and tools/bench_times.py's wall time of each bench run; each run
is one ngspice or Python process on one core, two at a time).

| | f07a369 | e9f50ad |
|---|---|---|
| CI wall time | 4775 s | 3862 s |
| CI CPU time, user + system of all it ran | 150.9 + 1.1 min | 122.3 + 1.0 min |
| kiestep verdict | SIGNOFF FAIL (fault c_r_half_size: the model stopped with an error) | SIGNOFF PASS, 31 of 31 rows, 6 of 6 faults |
| srcarray, crossings | PASS, OPEN (vcas_crossing only) | PASS (2 of 2 faults), OPEN (vcas_crossing only) |
| unit tests | 156 passed, 155 s | 163 passed, 105 s |
| adc tt / slow / fast | 1197 / 1113 / 1094 s | 1639 / 1356 / 1219 s |
| comp, 63 runs / compth, 60 runs | 1387 / 1115 s | 757 / 592 s |
| model tt / slow / fast | 204 / 203 / 143 s | 18 / 17 / 17 s |
| ratio, 100 runs | 341 s | 399 s |
| vth / vthstep, three corners | 292 s / - | 363 / 39 s |
| flow | 222 s | 261 s |
| faults | 662 s | 135 s (kiestep), 5 s (srcarray) |

The changes:

- the comparator benches find the trip point by bisection (the section above): 2502 s to 1349 s;
- the model's block runs are made once a corner: the cache key now leaves out the comment line
  that names the bench in each bench's copy of the cells, so the model bench reads what the adc
  bench made (before, the cache held six entries for three corners): 550 s to 52 s;
- the faults: c_r_half_size is caught by vth_step on a short bench of the vth deck's first 135 ns
  (vthstep, 12 to 14 s a corner; on f07a369 it reran the model's block runs and then failed to
  give model_t_max a value), replica_half_current reruns the same short bench instead of vth, and
  fine_unit_wide is caught by the array's own row array_ratio (signoff/srcarray.toml) instead of
  100 mismatch samples of ratio: 662 s to 140 s.

The same ten conversions a corner took longer in the second run: 1219 to 1639 s against 1094 to
1197 s, with the same codes, trims and figures. For about ten minutes during the adc bench at tt
and slow, scratch model runs (tools/fine_phase_study.py, five at a time) and a unit test run used
the machine's other cores, and single conversions then took up to 348 s against about 100 s
later in the same run; the adc bench at fast, which ran after them, still took 1219 s against
1094 s. CPU time on this machine moves by 10 to 20 % from run to run with what else it runs, so
the adc bench is 54 to 69 of CI's CPU-minutes. With it at its f07a369 figure, CI would read about
110 CPU-minutes: still above the 100 allowed.

What is left is mostly the 30 whole conversions of the adc bench (about 100 CPU-s each on an idle
core, the whole circuit on transistors with the extracted array; in the 95 % conversion of
`make convert`, profiled with ngspice's `rusage`, the devices' evaluation was nine tenths of the
time, at about 3.7 Newton iterations a time point and 54 time points a clock cycle in the window),
then the flow, the comparators' 120 mismatch samples, ratio's 100 and vth.
The trim procedure needs its four reads at TRIM 32 and four at the trim it computes, and the
corner its 5 % and 95 % conversions: ten conversions a corner at three corners. A 0.5 ns maximum
step in the vth deck (0.2 ns now) saved at most 7 % of its time and a 1 ns one at most a fifth,
and at 1 ns the deck gave no figures at tt and slow; reltol 1e-3 in the comparator benches' ramp
decks cut their time by a third but moved kickback by 5 % and decision time by 1 %. Neither was
kept.

## Round 4: the operating point's iteration limit, and run 10 on the nominal run only

Each of these runs was made on commit 112aac6 or on it with the change named, one ngspice thread
a run; CPU is the user time of the one ngspice process.

**Where the small benches' time went.** Every block bench's operating point starts with Newton's
method from zero; with signoff's `itl1=300` a failing first attempt spent 300 iterations before
gmin stepping found the point, where ngspice's default gives up after 100. In the ratio bench
(three operating points on the extracted array, slow) that was 1734 Newton iterations and 5.2 s
of analysis; with itl1 100, 1134 iterations and 2.6 s, and the same ratio to the last digit. In
the comparator bench at tt (ten operating points) it was 12.9 CPU-s against 17.4 (the runs shared
the machine with a CI run), with every figure the same. `.option noopiter` (straight to gmin
stepping) took ratio to 831 iterations but moved its figures in the fourth digit, so it was not
kept. The decks of the whole core (the conversion, the model's rundown, leak and stb) keep itl1
300 in their own `.option` line, which doc/failures.md's slow-process conversions needed; signoff's
options now leave itl1 at its default for the block benches.

**What the change found.** `signoff run signoff/kiestep.toml` on 112aac6 with and without itl1 300
(8 cores, schematic blocks and extracted array) gave the same figures in every run of every bench
(ratio's 100 samples, vth, vthstep, vg, stb, leak, noise, steer, the model at tt and slow, the
adc bench's conversions at tt and slow) except three of the zero-crossing comparator's samples at
fast: samples 1, 10 and 16 read offsets 0.16, 0.25 and 0.22 mV apart and a preamp common mode up
to 14 mV apart. The bench left the latch deciding at the operating point, where a balanced latch
(90 uA from VDDC) and a decided one (10 uA) both solve the circuit; Newton's method found one,
gmin stepping the other, and 5 ns of reset did not wash out which. The comparator benches now
hold the reset at the operating point (CMPEN, and compth's HOLD, let go at 1 ns, inside the
clock's reset half). With that, `signoff sim signoff/kiestep.toml comp compth --corner fast
--samples 20` gave the same 88 figures with itl1 300 and with the default.

Against the bench as it was (CI on 112aac6), the reset at the operating point moved the
zero-crossing comparator's samples at fast by up to 0.34 mV and its preamp common mode up by
about 15 mV in four samples, and the threshold comparator's by up to 0.14 mV. The rows:

| row (tt / slow / fast) | CI on 112aac6 | reset at the operating point, itl1 100 |
|---|---|---|
| comp_offset, sigma of 20 samples (mV) | 0.626 / 0.824 / 0.640 | 0.614 / 0.748 / 0.665 |
| threshold rows, mean's magnitude plus 3 sigma (mV) | 8.49 / 9.18 / 8.22 | 8.42 / 9.16 / 8.15 |
| comp_current (uA) | 13.91 / 9.05 / 21.63 | 13.91 / 9.05 / 21.63 |
| comp_pair_margin (mV) | 348.4 / 482.9 / 166.5 | 343.9 / 472.2 / 165.5 |

(`signoff sim signoff/kiestep.toml comp compth --corner C --samples 20`, schematic, for the right
column; the threshold rows' limits are 12.5 / 9.75 / 14.5 mV.)

**Run 10 on the nominal run only.** Each sample ran the whole bench, the nine bisection runs and
then run 10 (250 ns of clocked decisions for the decision times, the supply current and the
kickback), though the rows over samples read only the offset; run 10 was about 5 of the 9 CPU-s
of a threshold comparator sample. The decks now take a parameter `decide` (1 by default), and the
offset rows set `at = {decide = 0}`, so their samples stop after the bisection; the rows of run
10 read the nominal run as before. The threshold comparator had no row on run 10: its run 10 ran
only inside the samples, where it also failed the bench when a 1 mV decision did not settle
before the next reset. After CI on 1a6f89c, where the compth bench made no nominal run and so no
run 10, a row compth_current (at most the plan's 25 uA a comparator) was added, which makes the
nominal run at each corner: 14.97 / 9.62 / 23.33 uA at tt / slow / fast, with 1.09 / 1.51 /
1.02 ns decisions (`signoff sim signoff/kiestep.toml compth --corner tt,slow,fast --samples 0`,
schematic). In CI on 112aac6 the samples at fast drew 22.45 to 24.49 uA. A zero-crossing comparator sample at tt then took 3.8 CPU-s.
tests/test_comp.py reads a planted +4 mV with decide = 0 within 0.1 mV of the whole bench.

**Tried and not kept.** A maximum step of 0.25 to 1 ns in run 10 (0.1 ns, the print step, now)
cut the threshold comparator's run 10 by at most 15 % and moved the decision time in the fourth
digit. In the conversion deck a 1 ns maximum step (0.5 ns now) cut one conversion's CPU time by
8 % (98.6 against 107.5 s, 10 % at 2 ns) with the same code, but in the adc bench at fast the
conversion of 0.900977 at TRIM 32 stopped with "Timestep too small" at 5.5 ns.

**CI on two cores.** `.ci/run` on a fresh clone of 1a6f89c with an empty HOME, confined to two
cores (`taskset -c 0,1`), with nothing else running on the machine: 3729 s of wall time and
116.6 + 1.0 = 117.6 CPU-minutes (123.3 on e9f50ad); SIGNOFF PASS for kiestep (31 of 31 rows, 6
of 6 faults) and srcarray, crossings OPEN on vcas_crossing alone, 172 unit tests passed, `make
convert` code 493. Every figure of every run of every bench other than comp and compth (the 30
conversions' codes, conversion times and supply currents, ratio's 100 samples, vth, vthstep, vg,
stb, leak, noise, steer, the model at three corners) was the same as in `.ci/run` on 112aac6 (a
fresh clone on six cores).

| bench (wall time of its runs, one process a run, two at a time) | e9f50ad | 1a6f89c |
|---|---|---|
| comp, 63 runs / compth, 60 runs | 757 / 592 s | 340 / 195 s |
| ratio, 100 runs | 399 s | 393 s |
| adc tt / slow / fast | 1639 / 1356 / 1219 s | 1515 / 1447 / 1495 s |
| flow | 261 s | 322 s |
| vth, three corners | 363 s | 406 s |

The comparator benches now take 9 CPU-minutes instead of 22. The adc bench's own count of its
CPU time (bench_cpu_s, its conversions and the model's block runs) was 1507 / 1448 / 1595 s at tt
/ slow / fast, 76 of CI's 118 CPU-minutes: about 140 CPU-s a conversion.

**The machine's own speed.** After that CI run, with nothing else of this project running, the
deck of one 10 % conversion at TRIM 32, tt (the deck measured at 107.5 CPU-s at the start of this
round, beside two other conversions and a CI run on six cores) took 137.6 CPU-s alone on one
core, 138.7 and 144.2 s as two side by side on two cores, and 129 to 142 s as three on two cores
beside two on two others: the same code, 57, each time. So sharing the cores did not raise the
CPU time; the machine ran the same deck about 28 % slower than three hours before. CI's CPU time
on this machine therefore moves by a quarter or more from hour to hour with nothing in the
project changed, and 118 CPU-minutes measured in the slower state would scale to about 92 at the
earlier speed; that is an estimate, not a run, and ci-time stays pending until a two-core run
reads under 100. The count of work that does not depend on the machine's speed, the Newton
iterations, fell where this round changed it (ratio 1734 to 1134 a sample; comparator samples
from ten transient runs to nine short ones).
