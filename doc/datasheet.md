# Kiestep datasheet

Kiestep is a 9-bit Wilkinson charge-to-digital converter hard macro on IHP SG13G2 (low-voltage
devices, MIM capacitors, poly resistors). It digitises a sense current of 0 to 2 uA, sunk from pin
IIN, integrated over a 1 us window, and reports CODE = 32 Nc + Nf from a coarse-fine rundown.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDD, VSS | supply | logic supply, at the same voltage as VDDA |
| IIN | analog | input: the sense mirror sinks 0 to 2 uA out of this pin; it sits at VG = 0.2 VDDA during reset and window, and at VDDA - Vsg (about 0.6 V) during the rundown |
| IREF | analog | reference: the host sinks 3.125 uA (8 units of 0.390625 uA) out of this pin |
| TRIM5..TRIM0 | digital in, static | coarse-current trim: coarse = 31 + TRIM/32 units; TRIM = 32 nominal |
| CLK | digital in | 100 MHz conversion clock |
| RST_N | digital in | asynchronous reset, active low: all logic outputs to their reset values, integrator in reset |
| START | digital in | sampled on CLK's rising edge in idle: starts a conversion |
| CODE[9:0] | digital out | raw count 32 Nc + Nf, unsaturated (at most 671); valid while DONE is high |
| DONE | digital out | rises one cycle after CODE is loaded; held until the next START |
| OVR | digital out | a count reached its cap (Nc 17 or Nf 127) |
| BUSY | digital out | a conversion is under way |

## Operating conditions

Supply 1.08 to 1.32 V, junction temperature -40 to 105 C, clock 100 MHz. Input 0 to 2 uA (full
scale: 2 pC in the 1 us window, 512 LSB; 1 LSB = 3.906 fC).

## Conversion sequence

From START, on CLK's rising edges: reset 13 cycles (the two threshold replica units charge C_r for
10 of them, after C_r has been held at the integrator's output), window 100 cycles, one check
cycle (the replica charges 4 more cycles from here on), Nc coarse cycles (12.5 uA each), Nf fine
cycles (0.39 uA each), a load cycle, then DONE. While the converter is idle, the integrator and
C_r are held in reset. DONE rises 103 + Nc + Nf cycles after the window opens. The host
subtracts its offset word from CODE, rounds, and saturates to nine bits: a corrected count above 511
is over range.

![One conversion at typical](img/conversion_95_tt.png)

The figure is from `python3 -m kiestep.convert --x 0.95 --wave ...` at tt with TRIM = 32
(schematic, transistors, logic under d_cosim), drawn by `tools/plot_conversion.py`.

## Source array layout

The rundown source array is the one drawn block (`layout/srcarray.py`, built into
`build/gds/kiestep_srcarray.gds` by `make layout`, 215 x 90 um). Its 44 units (W 4 um, two gates of
L 10 um in series) fill eleven rows of four in a common-centroid map: the fine unit, the two
replica units, the split and DT5 units at the centre, the eight reference units in point-symmetric
pairs, and the 31 coarse units around them. A ring of dummy units surrounds the core. Each unit row has its own
ntap strip, its Metal1 gate line and the Metal2 drain tracks of the legs it holds; Metal3 buses on
the right join the rows. The cascodes and the 32 splitter fingers of the fractional trim legs are
placed beside the buses, each leg's drain on its own Metal2 track to a labelled pin.

![The drawn source array](img/srcarray_layout.png)

The picture is made by `klayout -zz -rd gds=build/gds/kiestep_srcarray.gds -rd
png=doc/img/srcarray_layout.png -r layout/png.py`. `signoff run signoff/srcarray.toml` checks it:
zero errors in the kit's KLayout DRC deck, an LVS match against `spice/kiestep_srcarray.spice`, and
the untrimmed fine-to-coarse ratio of the extracted array into stand-in steering loads
(`benches/array_ratio.sp`). Every bench of `signoff/kiestep.toml` that holds the array simulates
this extraction (capacitance only).

## Trim

`doc/trim_procedure.md`: four conversions at 10 % and 90 % of full scale (each also 1/2 LSB higher)
at the die's 1.2 V and 27 C give the gain and the trim code; one corrective step at most; the offset
word is the mean error at the kept trim, in quarter LSB. The trim is held at every supply and
temperature.

## Measured figures

The figures, each with the run that made it (CI's `signoff run` on the schematic netlists, at tt,
slow and fast), are in the README's results table. The main ones:

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| error at 5 % / 95 % after trim and offset word (LSB) | 0.4 / 0.6 | 0.9 / 1.1 | -0.6 / 0.6 | schematic |
| conversion time of 95 % of full scale (us) | 1.59 | 1.60 | 1.90 | schematic |
| longest conversion over all codes (us) | 2.01 | 1.96 | 2.06 | model |
| analog supply current over a conversion (uA) | 132.5 | 83.1 | 214.6 | schematic |
| integrator phase margin (deg) | 68.6 | 62.8 | 71.5 | schematic |
| DNL over all codes (LSB) | 0.13 | 0.12 | 0.13 | model |
| input-referred noise (LSB rms), an estimate from .noise | 0.24 | 0.20 | 0.29 | schematic |
