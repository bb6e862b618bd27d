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
Figures of CI on c211c1f (`signoff run` of each configuration).

| configuration | row | limit | tt | slow | fast | other | netlist |
|---|---|---|---|---|---|---|---|
| kiestep | conv5_tt | -2 .. 2 LSB | -0.35 |  |  |  | schematic |
| kiestep | conv95_tt | -2 .. 2 LSB | -0.15 |  |  |  | schematic |
| kiestep | conv5 | -3 .. 3 LSB | -0.35 | 0.4 | -0.1 |  | schematic |
| kiestep | conv95 | -3 .. 3 LSB | -0.15 | 0.6 | 0.1 |  | schematic |
| kiestep | t95 | <= 2 us | 1.59 | 1.6 | 1.59 |  | schematic |
| kiestep | iavdd | <= 240 uA | 129.6 |  |  |  | schematic |
| kiestep | agree5 | <= 1 LSB | 0 | 0 | 0 |  | schematic |
| kiestep | agree95 | <= 1 LSB | 0 | 0 | 0 |  | schematic |
| kiestep | pm | >= 55 deg | 76.17 | 74.26 | 72.45 |  | schematic |
| kiestep | bias_start | >= 1 uA | 9.448 | 5.253 | 16.15 |  | schematic |
| kiestep | ratio_mc | >= 0.95  |  |  |  | slow, mean of 100 samples: 1 | schematic |
| kiestep | logic_bench | <= 0  | 0 |  |  |  | configured |
| kiestep | logic_reset | <= 0  | 0 |  |  |  | configured |
| kiestep | flow_drc | <= 0  | 0 |  |  |  | configured |
| kiestep | flow_slack | >= 0 ns | 0.092 |  |  |  | configured |
| kiestep | model_dnl | <= 0.5 (stretch) LSB | 0.2522 | 0.3739 | 0.1295 |  | schematic |
| kiestep | noise | <= 0.3 (stretch) LSB | 0.2253 | 0.1941 | 0.2705 |  | schematic |
| kiestep | comp_offset | <= 1.5 mV |  |  |  | tt, sigma of 20 samples: 1.052 | schematic |
| kiestep | threshold_offset | <= 2.67 mV |  |  |  | tt, sigma of 20 samples: 2.374 | schematic |
| kiestep | vth_hold | <= 6.25 mV | 2.289 | 1.806 | 2.897 |  | schematic |
| kiestep | vth_reset | <= 1 mV | 0.0026 | 0.0777 | 0.0032 |  | schematic |
| kiestep | brownout | >= 1 uA | 9.448 | 5.253 | 16.15 |  | schematic |
| kiestep | model_t_max | <= 2 us | 1.88 | 1.9 | 1.86 |  | schematic |
| kiestep | model_missing | <= 0  | 0 | 0 | 0 |  | schematic |
| kiestep | model_inl | <= 1 (stretch) LSB | 0.2666 | 0.4084 | 0.3088 |  | schematic |
| kiestep | model_noise | <= 0.3 (stretch) LSB | 0.2263 | 0.2028 | 0.2577 |  | schematic |
| srcarray | array_ratio | <= 1 % | 0.002057 | 0.006514 | 0.007044 |  | extracted |
| crossings | pm_crossing | >= 55 deg |  |  |  | ss_wcs_cold_1v32: 68.77; ff_wcs_cold_1v32: 66.6 | schematic |
| crossings | vcas_crossing | 0.69 .. 0.81 V |  |  |  | ss_wcs_hot_1v08: 0.818; ss_wcs_hot_1v32: 0.863; ss_bcs_hot_1v08: 0.8228; ss_bcs_hot_1v32: 0.8678; ff_wcs_cold_1v08: 0.6481; ff_wcs_cold_1v32: 0.6752; ff_bcs_cold_1v08: 0.6426; ff_bcs_cold_1v32: 0.6679 | schematic |
| crossings | comp_crossing | <= 25 uA |  |  |  | ff_wcs_hot_1v32: 21.38; ff_bcs_hot_1v32: 21.77 | schematic |
<!-- results table: end -->

The table and the datasheet's curves are from `.ci/run` on a fresh clone of commit c211c1f with an
empty HOME (2026-12-24): 2448 s of wall time and 203 CPU-minutes on 8 cores, 139 unit tests passed,
`make convert` read code 491, srcarray and kiestep ended SIGNOFF PASS (kiestep with 22 of 22 rows
and 5 of 5 faults), and crossings ended SIGNOFF OPEN, its one failing row being vcas_crossing,
which is listed. Each die is trimmed at its corner's process, at 1.2 V and 27 C, and holds that
trim at the corner.

**The macro is not complete.** Rows not yet met and parts not yet built stand in `signoff/pending`,
which CI prints, and a verdict line of SIGNOFF PASS does not cover them. They are: VDDA - VCAS at
eight crossings (row vcas_crossing, out of reach with this generator after three recorded attempts,
`doc/runs/vcas_attempt_*.md`), the zero-crossing comparator's offset spread at fast (1.56 mV
sigma, where its row judges tt), the threshold comparator's offset spread at fast (3.33 mV sigma,
where its row judges tt), and CI's own time, which is too long for a 2-core machine. The release
runs are recorded below.

![One conversion at typical](doc/img/conversion_95_tt.png)

## Release

`signoff run signoff/NAME.toml --release` was run on each configuration at commit c211c1f, in a
clone beside the shared folder so that the lock check could run (2026-12-24):

| configuration | verdict | note |
|---|---|---|
| srcarray | SIGNOFF PASS | lock, pex, LVS, spec, DRC and faults passed |
| crossings | SIGNOFF OPEN | vcas_crossing is unmet and recorded as out of reach (`doc/runs/vcas_attempt_1.md` to `_3.md`) |
| kiestep | SIGNOFF PASS | lock passed, 22 of 22 rows, 5 of 5 faults |

These verdicts do not make a release. The project's own open items in `signoff/pending` (the two
offset spreads at fast and CI's time) did not stop these runs, and the specification allows no
release while one stands. The macro is not complete.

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
| `benches/` | ngspice decks (`stb` with `stb_margin.ctl`, `startup`, `brownout`, `ratio`, `steer`, `comp`, `vth`, `noise`, `array_ratio`) and command benches (`logic`, `flow`) |
| `benches/model/` | the decks of the model's block simulations |
| `kiestep/` | the `adc` and `model` command benches, the conversion deck, trim arithmetic, the model and its parameter extraction, the hand-over sweep, the crossings run, the main job |
| `tools/` | `results_table.py` (the results table above and in the datasheet), `datasheet_plots.py` (the datasheet's curves), `bench_times.py` (each check's and bench run's time, printed by CI) |
| `tools/gmid/` | the gm/ID sweep deck and the script that writes `doc/gmid/` |
| `flow/` | the logic's OpenROAD flow configuration and constraints |
| `layout/` | `srcarray.py` (gdstk) draws the source array; `png.py` pictures it |
| `tests/` | unit tests of our own measurements and arithmetic |
| `tests/cases/` | the tests' inputs (`crossings/`, `plots/`, `vth/` and the stability cases) |
| `tests/faults/` | the planted faults, each a patch that signoff applies to a copy |
| `tests/logic/` | the control logic's self-checking bench |
| `doc/` | datasheet, trim procedure, design review table, design failures |
| `doc/img/` | the datasheet's curves and the layout picture (generated by `make docs`) |
| `doc/runs/` | recorded runs outside CI (hand-over sweeps, crossings, longest conversion) |
| `doc/gmid/` | gm/ID tables (generated by `make gmid`) |
| `.ci/` | `run`, the CI script |
| `signoff/` | the sign-off configurations (`kiestep`, `srcarray`, `crossings`), the locked limits, the pending list |
