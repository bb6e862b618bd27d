# Kiestep

Kiestep is a 9-bit Wilkinson charge-to-digital converter hard macro on IHP SG13G2, for load-current
telemetry in a power-management chip. It integrates a 0 to 2 uA sense current, sunk from pin IIN,
over a 1 us window on a 4 pF MIM capacitor, then runs the charge down with a 12.5 uA coarse current
and a fine current of 1/32 of it, and reports CODE = 32 x coarse count + fine count. A full-scale
conversion, window included, finishes within 2 us on a 100 MHz clock. It ships with production trim
(six trim pins and an offset word, `doc/trim_procedure.md`).

## Block diagram

```
                   VDDA                                    IREF (3.125 uA sunk)
                    |                                           |
  kiestep_bias -----+-- VG (0.2 VDDA), VCAS, bias currents -> kiestep_srcarray
  (constant gm,     |                                      31 coarse + 1 fine + 2 replica units,
   start-up)        |                                      trim legs 1 .. 1/32 unit, cascodes
                    v                                           | DC  DF  DR  DT0..5
          +--------------------+                                v
  IIN ----| kiestep_integ      |<--- X ---------------- kiestep_steer ---- TRIM0..5
 (0-2 uA) | Miller opamp, C,   |                         saturated PMOS steering,
          | reset, input steer |                         C_r threshold replica -> VTH (reset to OUT)
          +---------+----------+                                |
                    | OUT                                       |
        +-----------+------------+                              |
        v                        v                              |
   kiestep_compth xcth      kiestep_comp xczc                   |
   OUT vs VTH               OUT vs VG                           |
        | CTH                    | CZC                          |
        v                        v                              |
   +---------------------------------------------+              |
   | kiestep_ctrl (SystemVerilog)                |--------------+  RSTN WIN CEN FEN TEN TRSTN
   | reset, window 100 cycles, check, coarse,    |     (kit buffer cells)
   | fine, load, done; CODE[9:0] DONE OVR BUSY   |
   +---------------------------------------------+
        ^ CLK 100 MHz, RST_N, START
```

## Results

`.ci/run` runs `signoff run` whole on each configuration in `signoff/`: `kiestep.toml` (the whole
converter, every analog block as transistors, the kit's standard cells between logic and analog, the
control logic as d_cosim, and the source array as its extracted layout, capacitance only),
`srcarray.toml` (the drawn array: DRC, LVS and its own ratio row) and `crossings.toml` (the crossings
of the ranges that came close to a row). Then `make docs` writes the table below and the datasheet's
curves from that run's folders. The column "netlist" is signoff's label: "extracted" where the
bench holds the drawn array alone, "schematic" where any block of the bench is a schematic. The
adc, model, ratio and noise benches hold the extracted array among schematic blocks, so their rows
read "schematic". The model rows (agree5, agree95 and those named model_) come from the behavioural
model, whose parameters are simulated at the corner with the extracted array.

<!-- results table: begin -->
<!-- written by tools/results_table.py from build/signoff/*/spec/values.csv -->
Figures of CI on 1a6f89c (`signoff run` of each configuration).

| configuration | row | limit | tt | slow | fast | other | netlist |
|---|---|---|---|---|---|---|---|
| kiestep | conv5_tt | -2 .. 2 LSB | -0.1 |  |  |  | schematic |
| kiestep | conv95_tt | -2 .. 2 LSB | 0.1 |  |  |  | schematic |
| kiestep | conv5 | -3 .. 3 LSB | -0.1 | -0.6 | 1.4 |  | schematic |
| kiestep | conv95 | -3 .. 3 LSB | 0.1 | 0.6 | 0.6 |  | schematic |
| kiestep | t95 | <= 2 us | 1.61 | 1.62 | 1.61 |  | schematic |
| kiestep | iavdd | <= 240 uA | 112.2 |  |  |  | schematic |
| kiestep | agree5 | <= 1 LSB | 0 | 0 | 0 |  | schematic |
| kiestep | agree95 | <= 1 LSB | 0 | 1 | 0 |  | schematic |
| kiestep | pm | >= 55 deg | 83.16 | 92.58 | 75.53 |  | schematic |
| kiestep | bias_start | >= 1 uA | 9.448 | 5.253 | 16.15 |  | schematic |
| kiestep | ratio_mc | >= 0.95  |  |  |  | slow, mean of 100 samples: 1 | schematic |
| kiestep | logic_bench | <= 0  | 0 |  |  |  | configured |
| kiestep | logic_reset | <= 0  | 0 |  |  |  | configured |
| kiestep | flow_drc | <= 0  | 0 |  |  |  | configured |
| kiestep | flow_slack | >= 0 ns | 0.092 |  |  |  | configured |
| kiestep | model_dnl | <= 0.5 (stretch) LSB | 0.123 | 0.3731 | 0.2553 |  | schematic |
| kiestep | noise | <= 0.3 (stretch) LSB | 0.1858 | 0.1653 | 0.2182 |  | schematic |
| kiestep | integ_gbw | >= 40 MHz | 62.93 | 43.27 | 75.82 |  | schematic |
| kiestep | integ_cascode | >= 0 mV | 139.7 | 242.2 | 33.13 |  | schematic |
| kiestep | leak_x | <= 0.05 LSB | 0.005059 | 0.0008987 | 0.04172 |  | schematic |
| kiestep | comp_offset | <= 1.5 mV |  |  |  | tt decide=0, sigma of 20 samples: 0.614; slow decide=0, sigma of 20 samples: 0.7482; fast decide=0, sigma of 20 samples: 0.6646 | schematic |
| kiestep | comp_current | <= 25 uA | 13.91 | 9.049 | 21.63 |  | schematic |
| kiestep | comp_pair_margin | >= 50 mV | 343.9 | 472.2 | 165.5 |  | schematic |
| kiestep | vg_move | <= 1 mV | 0.8137 | 0.7183 | 0.8873 |  | schematic |
| kiestep | threshold_offset_tt | <= 12.5 mV |  |  |  | tt decide=0, 3sigma of 20 samples: 8.418 | schematic |
| kiestep | threshold_offset_slow | <= 9.75 mV |  |  |  | slow decide=0, 3sigma of 20 samples: 9.16 | schematic |
| kiestep | threshold_offset_fast | <= 14.5 mV |  |  |  | fast decide=0, 3sigma of 20 samples: 8.152 | schematic |
| kiestep | vth_hold | <= 6.25 mV | 2.258 | 1.775 | 2.864 |  | schematic |
| kiestep | vth_step | 62.5 .. 93.75 mV | 73.73 | 67.44 | 81.05 |  | schematic |
| kiestep | vth_reset | <= 1 mV | 0.0176 | 0.1097 | 0.0099 |  | schematic |
| kiestep | brownout | >= 1 uA | 9.448 | 5.253 | 16.15 |  | schematic |
| kiestep | model_t_max | <= 2 us | 1.89 | 1.9 | 1.89 |  | schematic |
| kiestep | model_missing | <= 0  | 0 | 0 | 0 |  | schematic |
| kiestep | model_inl | <= 1 (stretch) LSB | 0.1655 | 0.4677 | 0.2578 |  | schematic |
| kiestep | model_noise | <= 0.3 (stretch) LSB | 0.1914 | 0.1839 | 0.208 |  | schematic |
| srcarray | array_ratio | <= 1 % | 0.002057 | 0.006514 | 0.007044 |  | extracted |
| crossings | pm_crossing | >= 55 deg |  |  |  | ss_wcs_cold_1v32: 86.15; ff_wcs_cold_1v32: 81.16 | schematic |
| crossings | vcas_crossing | 0.69 .. 0.81 V |  |  |  | ss_wcs_hot_1v08: 0.818; ss_wcs_hot_1v32: 0.863; ss_bcs_hot_1v08: 0.8228; ss_bcs_hot_1v32: 0.8678; ff_wcs_cold_1v08: 0.6481; ff_wcs_cold_1v32: 0.6752; ff_bcs_cold_1v08: 0.6426; ff_bcs_cold_1v32: 0.6679 | schematic |
| crossings | comp_crossing | <= 25 uA |  |  |  | ff_wcs_hot_1v32: 18.65; ff_bcs_hot_1v32: 21.63 | schematic |
<!-- results table: end -->

The table and the datasheet's curves are from `.ci/run` on a fresh clone of commit 1a6f89c with an
empty HOME, confined to two cores (`taskset -c 0,1`, as a 2-core machine runs it; 2026-12-24):
3729 s of wall time and 118 CPU-minutes (user and system time of all it ran), 172 unit tests
passed, `make convert` read code 493 (1.62 us, 112.3 uA), srcarray and kiestep ended SIGNOFF
PASS (kiestep with 31 of 31 rows and 6 of 6 faults, srcarray with 2 of 2 faults), and crossings
ended SIGNOFF OPEN, its one failing row being vcas_crossing, which is listed. Every figure of
every bench other than the two comparator benches read as in `.ci/run` on 112aac6 (six cores), the commit before
(`doc/runs/ci_time.md`, round 4). Commits after 1a6f89c change the docs and the pending list,
and add the row compth_current (the threshold comparator's current, at most 25 uA, which also
makes that bench's nominal run); it is not yet in the table above, and `signoff sim` read 14.97 /
9.62 / 23.33 uA at tt / slow / fast on the schematic; no bench or circuit changed. Each die is trimmed at its corner's process, at 1.2 V and
27 C, and holds that trim at the corner.

**The macro is not complete.** Rows not yet met and parts not yet built stand in `signoff/pending`,
which CI prints, and a verdict line of SIGNOFF PASS does not cover them. They are: VDDA - VCAS at
eight crossings (row vcas_crossing, out of reach with this generator after three recorded attempts,
`doc/runs/vcas_attempt_*.md`); CI's own time, 118 CPU-minutes on two cores against the 100 that
CI allows, most of it the adc bench's 30 whole conversions on transistors (`doc/runs/ci_time.md`);
the longest conversion, 1.89 / 1.90 / 1.89 us in the model against the 1.70 us aimed at, after
three recorded attempts (`doc/runs/fine_phase_attempt_*.md`; row model_t_max, at most 2.0 us, is
met); the supply current at typical, 112.3 uA against the 110 uA aimed at (row iavdd is met); and
the drawn source array's area, 135 x 109 um against the plan's 110 x 90 um.

![One conversion at typical](doc/img/conversion_95_tt.png)

## Release

`signoff run signoff/NAME.toml --release` was last run on each configuration at commit c211c1f,
before the review rounds T1 to T10 (`doc/design_review.rst`), in a clone beside the shared folder
so that the lock check could run (2026-12-24):

| configuration | verdict | note |
|---|---|---|
| srcarray | SIGNOFF PASS | lock, pex, LVS, spec, DRC and faults passed |
| crossings | SIGNOFF OPEN | vcas_crossing is unmet and recorded as out of reach (`doc/runs/vcas_attempt_1.md` to `_3.md`) |
| kiestep | SIGNOFF PASS | lock passed, 22 of 22 rows, 5 of 5 faults |

Those runs were not repeated on the circuit as it now stands, and their verdicts do not make a
release: the project's own open items in `signoff/pending` did not stop them, and the
specification allows no release while one stands. The macro is not complete.

## Two commands on a fresh machine

```
make convert     # the main job: one 95 % conversion at typical on transistors, printing the code
make test        # the tests: unit tests, then the whole sign-off of every configuration in signoff/
```

`make test` installs the Python packages it uses (numpy, pytest, gdstk, matplotlib) with pip and
builds the source array's GDS (`make layout`). CI runs `.ci/run`, which also checks the machine's
tools, regenerates the gm/ID tables, and after the tests runs `make docs` (the results table and the
datasheet's curves from the run's own folders).

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`): it runs the
benches at the typical, slow and fast corners and holds each figure to the specification's locked
rows (`signoff/kiestep.limits.toml`, a byte copy of the locked file). Each run's last line is its
verdict, and only a last line of `SIGNOFF PASS` is signed off; `make signoff` runs the three
configurations in turn. Rows not yet met and parts not yet built
stand in `signoff/pending`, each with its reason, and CI prints that list.

## Layout of the repository

| path | what |
|---|---|
| `spice/` | one leaf block a file (hand-written SPICE, the reason for each size beside the device); `kiestep_core.spice` wires them with the kit cells between logic and analog and estimated wire loads |
| `rtl/` | `kiestep_ctrl.sv` (the conversion control) and its d_cosim wrapper |
| `benches/` | ngspice decks (`stb` with `stb_margin.ctl`, `startup`, `brownout`, `ratio`, `steer`, `leak`, `comp`, `compth`, `vg`, `vth`, `vthstep`, `noise`, `array_ratio`) and command benches (`logic`, `flow`) |
| `benches/model/` | the decks of the model's block simulations |
| `kiestep/` | the `adc` and `model` command benches, the conversion deck, trim arithmetic, the model and its parameter extraction, the hand-over sweep, the crossings run, the main job |
| `tools/` | `results_table.py` (the results table above and in the datasheet), `datasheet_plots.py` (the datasheet's curves), `bench_times.py` (each check's and bench run's time, printed by CI), `fine_phase_study.py` (the model with the preamps and replica cycles changed, `doc/runs/fine_phase_attempt_3.md`) |
| `tools/gmid/` | the gm/ID sweep deck and the script that writes `doc/gmid/` |
| `flow/` | the logic's OpenROAD flow configuration and constraints |
| `layout/` | `srcarray.py` (gdstk) draws the source array; `png.py` pictures it |
| `tests/` | unit tests of our own measurements and arithmetic |
| `tests/cases/` | the tests' inputs (`crossings/`, `plots/`, `vth/` and the stability cases) |
| `tests/faults/` | the planted faults, each a patch that signoff applies to a copy |
| `tests/logic/` | the control logic's self-checking bench |
| `doc/` | datasheet, trim procedure, design review table, design failures |
| `doc/img/` | the datasheet's curves and the layout picture (generated by `make docs`) |
| `doc/runs/` | recorded runs outside CI (hand-over sweeps, crossings, longest conversion, the wait after power-up, CI's time) |
| `doc/gmid/` | gm/ID tables (generated by `make gmid`) |
| `.ci/` | `run`, the CI script |
| `signoff/` | the sign-off configurations (`kiestep`, `srcarray`, `crossings`), the locked limits, the pending list |
