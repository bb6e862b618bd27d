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
  (constant gm,     |                                      31 coarse + 1 fine + replica units,
   start-up)        |                                      trim legs 1 .. 1/32 unit, cascodes
                    v                                           | DC  DF  DR  DT0..5
          +--------------------+                                v
  IIN ----| kiestep_integ      |<--- X ---------------- kiestep_steer ---- TRIM0..5
 (0-2 uA) | Miller opamp, C,   |                         saturated PMOS steering,
          | reset, input steer |                         C_r threshold replica -> VTH
          +---------+----------+                                |
                    | OUT                                       |
        +-----------+------------+                              |
        v                        v                              |
   kiestep_comp xcth        kiestep_comp xczc                   |
   OUT vs VTH               OUT vs VG                           |
        | CTH                    | CZC                          |
        v                        v                              |
   +---------------------------------------------+              |
   | kiestep_ctrl (SystemVerilog)                |--------------+  RSTN WIN CEN FEN TEN TRST
   | reset, window 100 cycles, check, coarse,    |     (kit buffer cells)
   | fine, load, done; CODE[9:0] DONE OVR BUSY   |
   +---------------------------------------------+
        ^ CLK 100 MHz, RST_N, START
```

## Results

Every figure below comes from the schematic netlists: transistors for every analog block, the
kit's standard cells between logic and analog, and the control logic as d_cosim. None comes from an
extracted layout, and none from the model unless it says so. The run is `.ci/run` on a fresh clone with an
empty HOME (`signoff run signoff/kiestep.toml`, whole) on 2026-12-23, at commit ab20787, in a folder
with capitals. It ended SIGNOFF PASS in 16 minutes on 8 cores; the runs at 83c3cd5 and 348b6a1 gave
the same figures.
build/signoff/kiestep/ holds each run's report.json and spec/values.csv.

| row (locked) | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| conv5_tt, conv5 | err5_lsb, after trim and offset word | +-2 (tt), +-3 | 0.4 | 0.9 | -0.6 |
| conv95_tt, conv95 | err95_lsb | +-2 (tt), +-3 | 0.6 | 1.1 | 0.6 |
| t95 | t95_us, window start to DONE | <= 2.0 | 1.59 | 1.60 | 1.90 |
| iavdd | iavdd_ua, average VDDA current over the 95 % conversion | <= 240 at tt | 132.5 | (83.1) | (214.6) |
| agree5 | \|model - transistor\| raw code at 5 % | <= 1 | 0 | 0 | 1 |
| agree95 | \|model - transistor\| raw code at 95 % | <= 1 | 1 | 0 | 1 |
| pm | pm_deg, integrator, smaller of reset and integrate | >= 55 | 68.6 | 62.8 | 71.5 |
| bias_start | ib_ua, 5 us after a 10 us ramp from 0 V | >= 1 | 9.45 | 5.25 | 16.15 |
| ratio_mc | share of 100 samples within 1 % of 1/32 | >= 0.95 at slow | | 1.00 | |
| logic_bench, logic_reset | failures, unknown outputs (Icarus) | 0, 0 | 0, 0 | | |
| flow_drc, flow_slack | violations; worst slack over slow and fast, 5 % derate | 0; >= 0 ns | 0; +0.088 ns | | |
| model_dnl (stretch) | model DNL over all codes (model) | <= 0.5 | 0.13 | 0.12 | 0.13 |
| noise (stretch) | input-referred noise, an estimate from .noise | <= 0.3 | 0.24 | 0.20 | 0.29 |

Each die is trimmed at its corner's process, at 1.2 V and 27 C. The trim chose TRIM 34 (tt), 33
(slow) and 36 (fast), leaving a gain within 0.03 %, with offset words of +3, +3.5 and +3 LSB. Over
all codes the model reads no missing code. Its longest conversion is 2.01 us (tt), 1.96 us (slow)
and 2.06 us (fast), with at most 103 fine counts of the cap's 127. The 95 % row and a full-scale
conversion finish within 2 us; the few fine-only inputs near 19 % of full scale that do not are
listed in `signoff/pending`. The ratio Monte Carlo's spread (sigma 0.265 %, worst -0.77 %) comes
from `signoff sim signoff/kiestep.toml ratio --corner slow --samples 100`.

`signoff run` ends with SIGNOFF PASS on the rows that this configuration holds. Parts of the
specification not yet built stand in `signoff/pending`, which CI prints: the drawn source array
and its extracted conversions, the layout fault, the hand-over sweep, one crossing and the
conversion-time margin. Until they are built the macro is not complete, whatever the verdict line.

![One conversion at typical](doc/img/conversion_95_tt.png)

## Two commands on a fresh machine

```
make convert     # the main job: one 95 % conversion at typical on transistors, printing the code
make test        # the tests: unit tests, then the whole sign-off (signoff run signoff/kiestep.toml)
```

`make test` installs the Python packages it uses (numpy, pytest) with pip. CI runs `.ci/run`, which
also checks the machine's tools and regenerates the gm/ID tables.

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`): it runs the
benches at the typical, slow and fast corners and holds each figure to the specification's locked
rows (`signoff/kiestep.limits.toml`, a byte copy of the locked file). Its last line is the verdict,
and only a last line of `SIGNOFF PASS` is signed off. Rows not yet met and parts not yet built
stand in `signoff/pending`, each with its reason, and CI prints that list.

## Layout of the repository

| path | what |
|---|---|
| `spice/` | one leaf block a file (hand-written SPICE, the reason for each size beside the device); `kiestep_core.spice` wires them with the kit cells between logic and analog and estimated wire loads |
| `rtl/` | `kiestep_ctrl.sv` (the conversion control) and its d_cosim wrapper |
| `benches/` | ngspice decks (`stb`, `startup`, `ratio`, `steer`, `comp`) and command benches (`logic`, `flow`) |
| `kiestep/` | the `adc` command bench (trim procedure and conversions), the conversion deck, trim arithmetic, the main job |
| `tools/gmid/` | the gm/ID sweep deck and script; the tables it generates are in `doc/gmid/` |
| `flow/` | the logic's OpenROAD flow configuration and constraints |
| `tests/` | unit tests of our own measurements; `tests/logic/` the logic's self-checking bench |
| `doc/` | trim procedure, design review table, design failures, recorded runs |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
