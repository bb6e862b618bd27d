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

## Design notes

The figures below back the short sizing reasons in the netlists. They are from the gm/ID tables
in doc/gmid/ and from the block testbenches, at tt and 27 C unless stated.

### Bias

The constant-gm core runs at I0 = 2.5 uA at tt, set by a 30 kohm rppd under four repeated NMOS
units (I0 R = n Vt ln 4), so I0 tracks 1/R and temperature. We chose rppd for its small
temperature coefficient (+170 ppm/K). IBN1 sinks 4 I0 (10 uA) and IBN2 and IBN3 sink 2 I0 (5 uA)
each, into PMOS diodes at about 0.5 to 0.75 V. Every output unit sits under an NMOS cascode,
because a unit of L 2 um alone gives a gm/gds of only about 30 over that range. The cascode gate
is I0 Rc (about 0.22 V at tt, 0.15 V at slow and 0.30 V at fast) above a unit's Vgs, which keeps
the units at 0.1 V of Vds or more. Once the core is on, the start-up detector draws about 0.1 uA.

VCAS is a PMOS diode (W 4 um, L 5 um, Vsg 0.61 V at tt, slow and fast alike) plus I0 Rv across
rhigh, 0.14 V at tt. I0 spreads 0.68 to 1.44 times over the corners and rhigh (-2300 ppm/K) the
other way, so I0 Rv holds within about 10 %. A 0.6 pF MIM capacitor holds VCAS against the gate
coupling of the array.

### Integrator

The input pair runs at gm/ID 16 (7.5 uA a side, gm 115 uS), and the Miller capacitor of 0.54 pF
puts gm1 / (2 pi Cc) at 34 MHz at tt. The nulling resistor (about 18 kohm) puts its left-half-plane
zero near 15 MHz, below the output pole, and lifts the crossover to 43 MHz at tt (59 MHz at slow).
The pair has L 1 um because L 2 um gained 3 dB but lost 18 degrees of margin. The output resistor
(about 80 ohm) is where the stability testbench breaks the loop, and its pole with the load lies
above 1 GHz. C is 4 pF (52 x 52 um), and the reset switch stays below 300 ohm of R_on at
1.08 V, slow, -40 C.

When WIN falls, the input switch opens three gate delays before the dump diode forms. In that gap
the sense mirror's 2 uA moves IIN (0.3 pF) by about 1 mV. When RST rises the order is
make-before-break, and the closing reset switch absorbs it.

### Threshold comparator

The input pair of kiestep_compth (W 4 um, L 0.5 um) puts about 20 fF of gate on the held VTH,
against 0.27 pF for the zero-crossing comparator's pair. Its offset, about 2 mV sigma, moves only
the coarse threshold. The 60 kohm rppd loads set the preamp's output common mode at 0.3 V, so the
latch's PMOS inputs get about 0.8 V of |Vgs|, and rppd spreads 10 % over corners where rhigh would
spread 44 %. The 80 fF load capacitors give the preamp a pole of about 6 ns, which bounds the
noise at 0.15 mV rms. The inverters after the latch trip at about 0.7 VDDA.

### Source array and steering

A unit is two PMOS of W 4 um, L 10 um in series (gm/ID 10 at ss, -40 C), which gives a sigma of
0.27 % on If/Ic. Every cascode has 2 um of width a unit. Wider cascodes put the reference cascode
in triode at fast, and narrower ones leave the unit below 0.2 V of Vsd at slow.

Every steering switch is a PMOS with its bulk at VDDA and its on-gate at VSSA. The body effect
(source at the bus, 0.47 to 0.68 V) raises its |Vt| above VG at tt, slow and fast, so the switch
stays saturated and the bus sits at its Vsg whether it drains to X or to VSSA. Only DIBL moves the
bus, by 2.7 to 4.7 mV. The C_r reset switch is about 5 kohm at slow (tau 5 ns), and a to-DC trim
switch drops a few mV at 0.39 uA.

### Testbenches

The stability testbench uses Tian's two injections at the break between VO and OUT. With the
voltage injection Tv = -v(VO) / v(OUT), with the current injection Ti = i(VO side) / i(OUT side),
and the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2). Two copies of the integrator are measured,
one in reset and one integrating.

The noise testbench adds four terms in power. These are the zero-crossing comparator's preamp
noise referred to its input, the noise across C that the opening reset freezes, and the coarse and
fine sources' white current noise at 10 MHz over their on-time at 95 % of full scale (q^2 =
S_I t_on / 2). One LSB is If T / C = 0.977 mV at OUT.
