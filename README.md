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
   | kiestep_ctrl (SystemVerilog)                |--------------+  RST WIN CEN FEN TEN TRST
   | reset, window 100 cycles, check, coarse,    |     (kit buffer cells)
   | fine, load, done; CODE[9:0] DONE OVR BUSY   |
   +---------------------------------------------+
        ^ CLK 100 MHz, RST_N, START
```

## Results

RESULTS_TABLE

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
