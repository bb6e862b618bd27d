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

* ---- units: two PMOS of W 4 um, L 10 um in series, each pair with its own midpoint as drawn
* reference diode, 8 units
xud01a md01 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xud01b sd IREF md01 VDDA sg13_lv_pmos w=4u l=10u ng=1
xud02a md02 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xud02b sd IREF md02 VDDA sg13_lv_pmos w=4u l=10u ng=1
xud03a md03 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xud03b sd IREF md03 VDDA sg13_lv_pmos w=4u l=10u ng=1
xud04a md04 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xud04b sd IREF md04 VDDA sg13_lv_pmos w=4u l=10u ng=1
xud05a md05 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xud05b sd IREF md05 VDDA sg13_lv_pmos w=4u l=10u ng=1
xud06a md06 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xud06b sd IREF md06 VDDA sg13_lv_pmos w=4u l=10u ng=1
xud07a md07 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xud07b sd IREF md07 VDDA sg13_lv_pmos w=4u l=10u ng=1
xud08a md08 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xud08b sd IREF md08 VDDA sg13_lv_pmos w=4u l=10u ng=1
* coarse, 31 units
xuc01a mc01 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc01b sc IREF mc01 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc02a mc02 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc02b sc IREF mc02 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc03a mc03 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc03b sc IREF mc03 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc04a mc04 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc04b sc IREF mc04 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc05a mc05 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc05b sc IREF mc05 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc06a mc06 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc06b sc IREF mc06 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc07a mc07 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc07b sc IREF mc07 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc08a mc08 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc08b sc IREF mc08 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc09a mc09 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc09b sc IREF mc09 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc10a mc10 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc10b sc IREF mc10 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc11a mc11 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc11b sc IREF mc11 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc12a mc12 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc12b sc IREF mc12 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc13a mc13 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc13b sc IREF mc13 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc14a mc14 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc14b sc IREF mc14 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc15a mc15 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc15b sc IREF mc15 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc16a mc16 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc16b sc IREF mc16 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc17a mc17 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc17b sc IREF mc17 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc18a mc18 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc18b sc IREF mc18 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc19a mc19 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc19b sc IREF mc19 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc20a mc20 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc20b sc IREF mc20 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc21a mc21 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc21b sc IREF mc21 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc22a mc22 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc22b sc IREF mc22 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc23a mc23 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc23b sc IREF mc23 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc24a mc24 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc24b sc IREF mc24 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc25a mc25 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc25b sc IREF mc25 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc26a mc26 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc26b sc IREF mc26 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc27a mc27 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc27b sc IREF mc27 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc28a mc28 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc28b sc IREF mc28 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc29a mc29 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc29b sc IREF mc29 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc30a mc30 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc30b sc IREF mc30 VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc31a mc31 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xuc31b sc IREF mc31 VDDA sg13_lv_pmos w=4u l=10u ng=1
* fine, 1 unit
xufa mf IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xufb sf IREF mf VDDA sg13_lv_pmos w=4u l=10u ng=1
* threshold replica, 1 unit
xura mr IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xurb sr IREF mr VDDA sg13_lv_pmos w=4u l=10u ng=1
* trim leg DT5, 1 unit
xuta mt IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xutb st5 IREF mt VDDA sg13_lv_pmos w=4u l=10u ng=1
* split unit, feeds the splitter fingers
xusa ms IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xusb ss IREF ms VDDA sg13_lv_pmos w=4u l=10u ng=1

* ---- cascodes: 2 um of width a unit, L 1 um
* reference cascode: its drain ties the gate line (cascoded diode)
xcd IREF VCAS sd VDDA sg13_lv_pmos w=16u l=1u ng=8
xcc DC VCAS sc VDDA sg13_lv_pmos w=62u l=1u ng=31
xcf DF VCAS sf VDDA sg13_lv_pmos w=2u l=1u ng=1
xcr DR VCAS sr VDDA sg13_lv_pmos w=2u l=1u ng=1
xct5 DT5 VCAS st5 VDDA sg13_lv_pmos w=2u l=1u ng=1

* ---- splitter: 32 fingers of W 0.5 um, L 8 um on the split unit's drain
xct4 DT4 VCAS ss VDDA sg13_lv_pmos w=8u l=8u ng=16
xct3 DT3 VCAS ss VDDA sg13_lv_pmos w=4u l=8u ng=8
xct2 DT2 VCAS ss VDDA sg13_lv_pmos w=2u l=8u ng=4
xct1 DT1 VCAS ss VDDA sg13_lv_pmos w=1u l=8u ng=2
xct0 DT0 VCAS ss VDDA sg13_lv_pmos w=0.5u l=8u ng=1
* 32nd finger to VSSA, so that TRIM = 63 gives 31 + 63/32 units
xctd VSSA VCAS ss VDDA sg13_lv_pmos w=0.5u l=8u ng=1

.ends kiestep_srcarray
