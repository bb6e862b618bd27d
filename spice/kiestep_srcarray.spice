* kiestep_srcarray: cascoded PMOS rundown source array of the Kiestep converter.
*
* Ports: VDDA VSSA IREF VCAS DC DF DR DT0 DT1 DT2 DT3 DT4 DT5
*   IREF  reference input and unit gate line: the bench sinks 3.125 uA (8 units) out of it
*   VCAS  cascode gate, VDDA - 0.75 V (+-0.06 V over corners) from kiestep_bias
*   DC    coarse leg, 31 units (31 x 0.390625 uA = 12.109 uA), cascode drain
*   DF    fine leg, 1 unit (0.390625 uA), cascode drain
*   DR    threshold replica leg, 1 unit, cascode drain
*   DT5   trim leg of 1 unit; DT4..DT0 trim legs of 1/2, 1/4, 1/8, 1/16, 1/32 unit
*         (the steering joins a trim leg to DC or to VSSA; coarse = 31 + TRIM/32 units)
*
* Unit: two sg13_lv_pmos W 4 um, L 10 um in series (L 20 um in all), gate on the one gate line IREF,
*   bulk at VDDA. ID/W 0.195 uA/um at L 10 um equivalent: gm/ID 8.9 at tt (VSG 0.54 V), 10.3 at ss
*   -40 C (VSG 0.60 V), 7.8 at ff 105 C (VSG 0.46 V), doc/gmid/lv_pmos.csv.
*   Matching at ss -40 C, from the kit's mismatch parameters (delvto 2.2 mV um, dw 4 nm a device,
*   factuo 0.33 % um): Vt 2.2 mV/sqrt(80 um2) x gm/ID 10.3 = 0.25 %; width 4 nm/4 um/sqrt(2) = 0.07 %;
*   factuo 0.04 %; sigma(unit) = 0.27 %, and sigma(If/Ic) = 0.27 % x sqrt(1 + 1/32) = 0.27 % (budget
*   0.3 %). With gm/ID 10 rather than 7 the Vt term is 0.25 % where the plan had 0.17 %, so the 1 %
*   limit of the ratio row is 3.7 sigma, not 5.
*
* Cascodes: one PMOS per leg, gate VCAS, bulk VDDA, 2 um of width per unit of leg current at L 1 um
*   (ID/W 0.195 uA/um: weak to moderate inversion, VSG 0.38 V tt, 0.46 V ss -40 C, 0.27 V ff 105 C),
*   so that every unit sees the same VSD (0.75 V - VSG of its cascode: 0.31 V tt, 0.24 V slow,
*   0.40 V fast) whatever its leg. A wider cascode leaves the unit more VSD at slow but puts the
*   reference cascode (drain at the gate line, VDDA - 0.46 V at fast) in triode at fast; a narrower one
*   takes the unit's VSD at slow, +0.06 V VCAS, under 0.2 V.
*
* Fractional trim legs: one unit (us) split by 32 matched splitter fingers (W 0.5 um, L 8 um each),
*   gates at VCAS and sources on the unit's drain, so they are that unit's cascode too. In saturation
*   a group of n fingers takes n/32 of the unit: 16 to DT4, 8 to DT3, 4 to DT2, 2 to DT1, 1 to DT0,
*   and 1 to VSSA, so DT4..DT0 give 1/2..1/32 unit. Finger size: W/L 1/16 at 12.2 nA is the same
*   current per square as the other cascodes (0.39 uA at W/L 2), so the split node sits at the same
*   VSG above VCAS and stays above the DC bus at fast, hot, 1.08 V (fingers of W 2 um L 5 um ran at
*   6 nA/um in deep weak inversion, VSG 0.17 V at ff 105 C: their source fell below the DC bus there
*   and the legs steered to DC lost a third of their current). Matching: sigma(Vt) 2.2 mV/sqrt(4 um2)
*   = 1.1 mV a finger, gm/ID about 24 at ss -40 C: 2.6 % a finger; the worst binary transition (DT4
*   against DT3..DT0, 31 fingers) moves by sqrt(31) x 2.6 % = 0.15 of a trim step at one sigma.
*   A leg made of series units would need 32 units in series for 1/32.
*
* Placement (layout/srcarray.py draws it): 44 core positions in 4 rows of 11, common centroid,
*   fine, replica and the split unit at the centre, the coarse units around them, the 8 reference
*   units and DT5 placed symmetrically, one core position a dummy; a ring of 34 dummy units around
*   the core (6 x 13 positions). Dummies are units like the others with gate, source and drain at
*   VDDA: 35 dummy units.
*
* Netlist form: the units of one leg share their midpoint and their drain in the layout, so each
*   leg's units are written as one device a position in the stack, with the leg's total width in ng
*   fingers of 4 um (the 31 coarse units: w = 124 um, ng = 31; the 8 reference units: w = 32 um,
*   ng = 8); LVS merges the drawn units the same way. The kit's mismatch scales as
*   1/sqrt(w l m), so one such device draws the mismatch of the leg's units averaged, as the drawn
*   units give. The 35 dummy units have every terminal at VDDA: LVS drops such shorted dummies, and
*   they are left out of the netlist (they carry no current and take simulation time).
*
.subckt kiestep_srcarray VDDA VSSA IREF VCAS DC DF DR DT0 DT1 DT2 DT3 DT4 DT5

* ---- reference diode: 8 units into the reference cascode, whose drain is the gate line IREF
* reference units, upper half of each series pair: 8 units of W 4 um (ng 8), L 10 um, IREF = 3.125 uA
xuda udm IREF VDDA VDDA sg13_lv_pmos w=32u l=10u ng=8
* reference units, lower half of each series pair
xudb sd IREF udm VDDA sg13_lv_pmos w=32u l=10u ng=8
* reference cascode: 8 units x 2 um, L 1 um; its drain ties the gates (cascoded diode)
xcd IREF VCAS sd VDDA sg13_lv_pmos w=16u l=1u ng=8

* ---- coarse: 31 units joined at sc, one cascode to DC
* coarse units, upper half of each series pair: 31 units of W 4 um (ng 31), L 10 um, 12.109 uA
xuca ucm IREF VDDA VDDA sg13_lv_pmos w=124u l=10u ng=31
* coarse units, lower half of each series pair
xucb sc IREF ucm VDDA sg13_lv_pmos w=124u l=10u ng=31
* coarse cascode: 31 units x 2 um, L 1 um, ID/W 0.195 uA/um like every cascode
xcc DC VCAS sc VDDA sg13_lv_pmos w=62u l=1u ng=31

* ---- fine: 1 unit, its cascode to DF
* fine unit: If = 1 unit = Ic/32 at TRIM = 32
xufa ufm IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xufb sf IREF ufm VDDA sg13_lv_pmos w=4u l=10u ng=1
* fine cascode: 1 unit x 2 um, L 1 um
xcf DF VCAS sf VDDA sg13_lv_pmos w=2u l=1u ng=1

* ---- threshold replica: 1 unit, its cascode to DR
* replica unit: charges C_r = C/8 in kiestep_steer
xura urm IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xurb sr IREF urm VDDA sg13_lv_pmos w=4u l=10u ng=1
* replica cascode: 1 unit x 2 um, L 1 um
xcr DR VCAS sr VDDA sg13_lv_pmos w=2u l=1u ng=1

* ---- trim leg DT5: 1 unit, its cascode to DT5
* trim unit of DT5 (1 unit, 32 trim steps)
xut5a ut5m IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xut5b st5 IREF ut5m VDDA sg13_lv_pmos w=4u l=10u ng=1
* DT5 cascode: 1 unit x 2 um, L 1 um
xct5 DT5 VCAS st5 VDDA sg13_lv_pmos w=2u l=1u ng=1

* ---- trim legs DT4..DT0: 1 unit split by 32 splitter fingers (W 0.5 um, L 8 um each) at its drain ss
* split unit: feeds the splitter fingers below
xusa usm IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xusb ss IREF usm VDDA sg13_lv_pmos w=4u l=10u ng=1
* DT4 = 1/2 unit: 16 of the 32 fingers, W 0.5 um L 8 um each
xct4 DT4 VCAS ss VDDA sg13_lv_pmos w=8u l=8u ng=16
* DT3 = 1/4 unit: 8 of the 32 fingers, W 0.5 um L 8 um each
xct3 DT3 VCAS ss VDDA sg13_lv_pmos w=4u l=8u ng=8
* DT2 = 1/8 unit: 4 of the 32 fingers, W 0.5 um L 8 um each
xct2 DT2 VCAS ss VDDA sg13_lv_pmos w=2u l=8u ng=4
* DT1 = 1/16 unit: 2 of the 32 fingers, W 0.5 um L 8 um each
xct1 DT1 VCAS ss VDDA sg13_lv_pmos w=1u l=8u ng=2
* DT0 = 1/32 unit: 1 of the 32 fingers, W 0.5 um L 8 um each
xct0 DT0 VCAS ss VDDA sg13_lv_pmos w=0.5u l=8u ng=1
* 32nd finger to VSSA, so that DT0..DT4 sum to 31/32 unit and TRIM = 63 gives 31 + 63/32 units
xctd VSSA VCAS ss VDDA sg13_lv_pmos w=0.5u l=8u ng=1

.ends kiestep_srcarray
