# Kiestep datasheet

Kiestep is a 9-bit Wilkinson charge-to-digital converter hard macro on IHP SG13G2 (low-voltage
devices, MIM capacitors, poly resistors). It integrates a sense current of 0 to 2 uA, sunk from pin
IIN, on a 4 pF capacitor over a 1 us window, then runs the charge down with a 12.5 uA coarse current
and a fine current of 1/32 of it. CODE = 32 Nc + Nf counts the coarse and fine cycles. A full-scale
conversion ends within 2 us of the window's start on a 100 MHz clock, and production trim sets the
coarse-to-fine ratio and an offset word for each die.

The macro is not complete: the items of `signoff/pending` are still open (see the README).

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply |
| VDD, VSS | supply | logic supply, at the same voltage as VDDA |
| IIN | analog | input: the sense mirror sinks 0 to 2 uA out of this pin. It sits at VG = 0.2 VDDA during reset and window, and at VDDA - Vsg (about 0.6 V) during the rundown |
| IREF | analog | reference: the host sinks 3.125 uA (8 units of 0.390625 uA) out of this pin |
| TRIM5..TRIM0 | digital in, static | coarse-current trim: coarse = 31 + TRIM/32 units, TRIM = 32 nominal |
| CLK | digital in | 100 MHz conversion clock |
| RST_N | digital in | asynchronous reset, active low: every logic output to its reset value, integrator in reset |
| START | digital in | sampled on CLK's rising edge while idle: starts a conversion |
| CODE[9:0] | digital out | raw count 32 Nc + Nf, unsaturated (at most 671) |
| DONE | digital out | CODE is valid. Cleared by the next START |
| OVR | digital out | a count reached its cap (Nc 17 or Nf 127) |
| BUSY | digital out | a conversion is under way |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply VDDA = VDD | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -40 | 27 | 105 | C |
| clock | | 100 | | MHz |
| input current (full scale 2 pC in the window, 512 LSB) | 0 | | 2 | uA |
| reference current sunk from IREF | | 3.125 | | uA |

## Conversion

From START, on CLK's rising edges, the integrator stays in reset for 13 cycles while the two replica
units charge the threshold capacitor C_r for 10 of them. Then the window opens for 100 cycles, one
check cycle follows, and Nc coarse and Nf fine cycles run the charge down. A load cycle registers
CODE, and DONE rises one cycle later, 103 + Nc + Nf cycles after the window opened. While the
converter is idle, the integrator and C_r are held in reset.

![One conversion at typical](img/conversion_95_tt.png)

The host subtracts its offset word from CODE, rounds, and then saturates to nine bits. A corrected
count above 511 is over range.

## Digital port timing

The logic is timed through the kit's OpenROAD flow at its slow and fast corners (`benches/flow.sh`,
constraints in `flow/constraint.sdc`) and closes with the slack of row flow_slack below.

| parameter | value | note |
|---|---|---|
| START and RST_N setup to CLK's rising edge | 8.0 ns | inputs may arrive up to 2.0 ns after the host's launching edge |
| START and RST_N hold after CLK's rising edge | 0.2 ns | |
| START pulse | one CLK cycle or longer | a START while BUSY is ignored |
| CODE and OVR valid before DONE rises | 1 CLK cycle (10 ns) | both are registered in the load cycle |
| CODE, OVR hold after DONE rises | until the next conversion's load cycle | DONE clears on the next START |
| outputs settle after CLK's rising edge | within 8.0 ns | output constraint of 2.0 ns before the next edge |

## Trim

Each die is trimmed at its own 1.2 V and 27 C (`doc/trim_procedure.md`, arithmetic in
`kiestep/trim.py`). Four conversions at TRIM = 32, at 10 % and 90 % of full scale and each 1/1024
higher, give the gain, and the trim code follows from it. The four conversions are repeated at that
code, with at most one corrective step. The offset word is the mean error at the kept trim in quarter
LSB. The trim bits and the offset word are then held at every supply and temperature.

## Results

The table below is written by `tools/results_table.py` from the sign-off runs' `values.csv` files;
the last column says whether a row's bench holds only the drawn array's extraction ("extracted") or
schematic blocks as well ("schematic"). Rows whose name starts with model_, and agree5 and agree95,
come from the behavioural model, whose parameters are simulated at each corner with the extracted
source array.

<!-- results table: begin -->
<!-- results table: end -->

## Curves

Each curve is drawn by `tools/datasheet_plots.py` (`make docs`) from the run named in its title.

The model's transfer curve, DNL and INL over all codes at tt, slow and fast (INL after offset and
gain, through the end points):

![Transfer curve, DNL and INL](img/linearity.png)

Conversion time against input from the model, with the conversions of the adc bench on transistors
(the trim procedure's and the 5 % and 95 % points):

![Conversion time](img/conversion_time.png)

The untrimmed fine-to-coarse ratio over the mismatch samples of row ratio_mc, on the extracted
array:

![Ratio Monte Carlo](img/ratio_mc.png)

The integrator's phase margin at the three corners and at the crossings that came closest to the
row:

![Phase margin](img/phase_margin.png)

## Source array layout

The rundown source array is the one drawn block (`layout/srcarray.py`, built by `make layout`, 215 x
90 um). Its 44 units (W 4 um, two gates of L 10 um in series) fill eleven rows of four in a
common-centroid map. The fine unit, the two replica units, the split and DT5 units sit at the
centre, the eight reference units in point-symmetric pairs, and the 31 coarse units around them.
A ring of dummy units surrounds the core. Each unit row has its own ntap strip, a Metal1 gate line
and the Metal2 drain tracks of the legs it holds, and Metal3 buses on the right join the rows. The
cascodes and the 32 splitter fingers of the fractional trim legs are placed beside the buses.

![The drawn source array](img/srcarray_layout.png)

`signoff run signoff/srcarray.toml` checks the array with the kit's KLayout DRC deck, LVS against
`spice/kiestep_srcarray.spice`, and the untrimmed ratio of its extraction. Every bench of
`signoff/kiestep.toml` that holds the array simulates this extraction (capacitance only).
