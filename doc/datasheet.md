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
| IIN | analog | input: the sense mirror sinks 0 to 2 uA out of this pin. It sits at VG = 0.2 VDDA during reset and window, and at 0.5 to 0.8 V, set by the dump follower, during the rundown |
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

After power-up, and after the supply returns from a dip, a conversion is valid only once VDDA,
VDD and IREF have been present for at least 15 us (runs at tt, slow and fast on transistors with
the extracted source array, doc/runs/powerup_wait.md), because IREF's 3.125 uA alone charges the
source array's gate line. Earlier conversions read wrong, as far as over range.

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

The rundown source array is the one drawn block (`layout/srcarray.py`, built by `make layout`, 135 x
109 um). Its 44 units (W 4 um, two gates of L 10 um in series) fill nine rows of five in a
common-centroid map, point-symmetric about the fine unit, which sits at the centre of the array.
The two replica units sit either side of it, the split and DT5 units at the ends of its row, the
eight reference units in point-symmetric pairs, and the 31 coarse units around them. The 31st
coarse unit pairs with a dummy next to the fine unit, which moves the coarse centroid by 0.2 um.
A dummy row lies above and below the core, and a short dummy (one gate of L 2 um) closes each
unit row at both ends. Each unit row has its own ntap strip, a Metal1 gate line and the Metal2
drain tracks of the legs it holds, and Metal3 buses on the right join the rows.

The cascodes are placed below the array, side by side in one row, and the 32 splitter fingers of
the fractional trim legs in four strips of eight above them. DT4 takes the two outer strips, and
DT3, DT2 and DT1 are point-symmetric on the two inner ones, so the four legs share one centroid.
DT0 and the VSSA finger take mirrored ends of the inner strips. Every strip ends in a dummy
finger at VDDA on each side. A substrate tie ring on VSSA surrounds the NWell.

![The drawn source array](img/srcarray_layout.png)

`signoff run signoff/srcarray.toml` checks the array with the kit's KLayout DRC deck, LVS against
`spice/kiestep_srcarray.spice`, and the untrimmed ratio of its extraction. Every bench of
`signoff/kiestep.toml` that holds the array simulates this extraction (capacitance only).

## Design notes

The figures below back the short sizing reasons in the netlists. They are from the gm/ID tables
in doc/gmid/ and from the block testbenches on the schematic (`signoff sim signoff/kiestep.toml
BENCH`), at tt and 27 C unless stated.

### Bias

The constant-gm core runs at I0 = 2.36 uA at tt, set by a 30 kohm rppd under four repeated NMOS
units (I0 R = n Vt ln 4), so I0 tracks 1/R and temperature. We chose rppd for its small
temperature coefficient (+170 ppm/K). IBN1 sinks 4 I0 (9.45 uA at tt) and IBN2 and IBN3 sink I0
each, into PMOS diodes at about 0.5 to 0.75 V. Every output unit sits under an NMOS cascode,
because a unit of L 2 um alone gives a gm/gds of only about 30 over that range. The cascode gate
is I0 Rc (about 0.22 V at tt, 0.15 V at slow and 0.30 V at fast) above a unit's Vgs, which keeps
the units at 0.1 V of Vds or more. Once the core is on, the start-up detector draws about 0.1 uA.

VCAS is a PMOS diode (W 4 um, L 5 um, Vsg 0.61 V at tt, slow and fast alike) plus I0 Rv across
rhigh, 0.14 V at tt. I0 spreads 0.56 to 1.71 times its typical value over the corners (IBN1 of
5.25, 9.45 and 16.15 uA at slow, tt and fast in the start-up bench, schematic), and rhigh
(-2300 ppm/K) moves the other way, which narrows the spread of I0 Rv. A 0.6 pF MIM capacitor holds VCAS against the gate
coupling of the array.

VG comes from five equal rhigh units of 160 kohm, which draw 1.5 uA at 1.2 V, with 4.5 pF of MIM
decoupling. Only gates hang on VG (the integrator's and the zero-crossing comparator's inputs), so
the ladder's value sets just its recovery time constant of about 0.6 us, and nothing may pull
charge from VG during a conversion.

### Integrator

The integrator is biased from IBN1 (4 I0, which is 5.2 / 9.4 / 16.1 uA at slow / tt / fast), and
the tail carries 1.5 times that. The pair runs in weak inversion at slow (gm/ID 22) and near moderate
inversion at fast (gm/ID 11), so its gm and the gain-bandwidth follow the bias current. With the
Miller capacitor of 0.54 pF and the nulling resistor (about 18 kohm, its left-half-plane zero below
the output pole), the opamp's unity-gain frequency with the integrate loads (loop gain over the C to
Cx divider, beta 0.91) is 43 / 63 / 75 MHz at slow / tt / fast. In reset, where C_r and the array
hang on OUT, the loop crosses at 23 / 33 / 40 MHz with 92 / 83 / 75 degrees of margin. These are
from the stb testbench in the whole core (`signoff sim signoff/kiestep.toml stb`, schematic).

The open-loop gain with OUT at VG is 63 / 61 / 55 dB at slow / tt / fast. The rundown ends where
OUT returns to the level it started from, so a finite gain scales OUT at the thresholds but not the
charge that the fine count measures. The model carries the gain as OUT = (Q/C) / (1 + 1/(beta A0))
and prints the converter's gain change against an infinite A0 as gain_a0_pct, which is 0.0001 /
0.0001 / 0.0000 % at slow / tt / fast (model bench, schematic), well inside the 0.03 % allowed for
the opamp's gain drift.

After the coarse phase the residue that the fine count runs down lies in 27 .. 59 / 35 .. 67 /
41 .. 73 LSB at slow / tt / fast for Nc of 8 or more (model bench over all codes, TRIM 32, in CI on
f07a369: schematic blocks, extracted source array; tools/fine_phase_study.py on that run's block
runs). The window moves up at fast because every part of the lag (the comparators' preamp, the
coarse current's on-time, the integrator's slow share) is shorter there. Inputs below the check
threshold run down with fine cycles alone, up to 87 / 86 / 86 at slow / tt / fast, and these are
the longest conversions (1.90 / 1.89 / 1.89 us; 1.70 us is aimed at, doc/runs/fine_phase_attempt_1.md
to _3.md). The second stage has L 1 um, which raises its Vgs (the first stage's output O1) enough to
keep the output cascode saturated at fast, and the self-biased cascode resistor is 24 um long
because its drop grows with IB.

The pair has L 1 um because L 2 um gained 3 dB but lost 18 degrees of margin. The output resistor
(about 80 ohm) is where the stability testbench breaks the loop, and its pole with the load lies
above 1 GHz. C is 4 pF (52 x 52 um), and the reset switch stays below 300 ohm of R_on at
1.08 V, slow, -40 C.

Outside the window the input current goes to the dump, an NMOS follower from VDDA (W 0.5 um,
L 2 um) whose gate is switched to VDDA. It holds IIN at 0.49 V with 2.4 uA at slow and 0.81 V at
fast (the `leak` testbench, schematic). In the window its gate is at VSSA, VG below its source,
and it leaks a few pA into X at fast. The PMOS dump that it replaces sat at Vsg 0 in the window
and leaked 0.67 nA into X there, in an operating point of the whole core.

When WIN falls, the input switch opens three gate delays before the dump turns on. In that gap
the sense mirror's 2 uA moves IIN (0.3 pF) by about 1 mV. When RST rises the order is
make-before-break, and the closing reset switch absorbs it.

### Zero-crossing comparator

kiestep_comp compares OUT with VG, so its INN device sits on the VG ladder's decoupling and must
not pull charge from it. Its IB is one bias unit (2.4 uA at tt) and its tail twice that. NMOS sinks
take half of each side's current, so the 198 kohm rppd loads give a preamp gain of about 10 at a
common mode of only 0.14 V at slow, 0.22 V at tt and 0.34 V at fast. The pair then keeps 165 mV
of Vsd beyond saturation at the zero crossing at fast (344 mV at tt). NMOS diodes across the
outputs hold PB below the tail while OUT is far above VG, which keeps VG within 0.9 mV over the
window and a 95 % coarse rundown at every corner (vg bench). The comparator's offset sigma is
0.61 / 0.75 / 0.66 mV and its current 13.9 / 9.0 / 21.6 uA at tt / slow / fast (CI on 1a6f89c,
schematic blocks, 20 mismatch samples; the comp bench finds each sample's trip point by bisection
from a settled input, with the latch held in reset from the operating point). The preamp's time constant is
13.5 ns at tt, which the model reads as tau_p.

### Threshold comparator

kiestep_compth compares OUT with VTH, which is held on C_r with nothing else driving it, so its
input pair must move as little charge onto C_r as it can. The channel charge that the pair moves
as OUT steers the tail grows as L squared, so the pair takes its matching area in width (W 16 um,
L 0.25 um). NMOS diodes across the preamp outputs stop the INN device from entering triode at ff,
105 C, where the tail carries 1.7 times its typical current (12.2 against 7.1 uA from the core's
bias), and gate overlaps from INN to PA return the charge that its Cgd takes. The 7.1 uA tail and
80 kohm rppd loads give a preamp gain of about 6.5 (7.9 at slow), and the latch is the
zero-crossing comparator's.

### Source array and steering

A unit is two PMOS of W 4 um, L 10 um in series (gm/ID 10 at ss, -40 C), which gives a sigma of
0.27 % on If/Ic. Every cascode has 2 um of width a unit, so the output units sit at the same Vsd.
The reference cascode, whose drain is the gate line, is saturated at tt and slow but runs in
triode at fast (Vsd 60 mV against a Vdsat of 156 mV, an operating point of the schematic array on
kiestep_bias). Its units then sit 18 mV below the output units in Vsd, which moves the gain by
0.03 % and leaves If/Ic unchanged. Wider cascodes make this worse, and narrower ones leave the
unit below 0.2 V of Vsd at slow.

Every steering switch is a PMOS with its bulk at VDDA and its on-gate at VSSA. The body effect
(source at the bus, 0.47 to 0.59 V) raises its |Vt| above VG at tt, slow and fast, so the switch
stays saturated and the bus sits at its Vsg whether it drains to X or to VSSA. Only DIBL moves the
bus, by 3.9 to 6.4 mV. The coarse pair is W 12 L 0.25 um, wide enough at 12.5 uA that the DC bus
stays low and the coarse cascode keeps 29 mV of Vsd above its Vdsat at ss, 105 C, 1.08 V with VCAS
0.82 V below VDDA. A 2.7 fF MIM capacitor on X, switched against the coarse gate, takes back part
of that gate's kick, which keeps CLK-to-current under 0.9 ns. The C_r reset switch is about 5 kohm
at slow (tau 5 ns), and a to-DC trim switch drops a few mV at 0.39 uA.

The wide coarse switch leaks about 0.4 nA from its drain junction and gate overlap at ff, 105 C,
which over a conversion is about three times the leakage allowance. Its drain (XC) reaches X
through a series NMOS (W 0.5 um, L 0.13 um) and is parked at VG by a second NMOS while the coarse
current is off, so the leakage goes to VG. The park opens on the rising edge of CEN, and the series
switch stays closed for a delay gate after the PMOS turns off, so that the charge held on XC reaches
X before the park closes. The steer testbench (schematic, extracted array) gives these figures
with the isolation in place:

| corner | charge per pair | on-time error | CLK to current | bus movement |
|---|---|---|---|---|
| tt | -0.06 fC | -0.3 ps | 0.71 ns | 5.6 mV |
| slow | -0.28 fC | -14 ps | 0.84 ns | 5.6 mV |
| fast | -0.22 fC | -17 ps | 0.70 ns | 7.5 mV |

The leak testbench holds X at VG on the whole core and reads the current into X with the input in
the window and in the rundown. At fast it finds 0.118 nA and 0.086 nA, of which about 54 pA is
the gate current of the integrator's input pair. Over a 95 % conversion (1 us of window and
0.6 us of rundown) that is 0.043 LSB, against 0.05 LSB allowed.

### Testbenches

The stability testbench uses Tian's two injections at the break between VO and OUT. With the
voltage injection Tv = -v(VO) / v(OUT), with the current injection Ti = i(VO side) / i(OUT side),
and the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2). Two copies of the whole analog core are
measured, one idling in reset with C_r on OUT and one integrating, so the integrator takes its bias
from kiestep_bias and its loads from the array, the steering and both comparators. The opamp's own
gain is T divided by beta = v(X) / v(OUT) under the voltage injection.

The noise testbench adds four terms in power. These are the zero-crossing comparator's preamp
noise referred to its input, the noise across C that the opening reset freezes, and the coarse and
fine sources' white current noise at 10 MHz over their on-time at 95 % of full scale (q^2 =
S_I t_on / 2). One LSB is If T / C = 0.977 mV at OUT. The model bench runs the same deck at its
corner and scales the source terms with each code's own coarse and fine counts, which gives the
row model_noise. Both are estimates, because ngspice has no periodic noise analysis and its devices
are silent in transient.
