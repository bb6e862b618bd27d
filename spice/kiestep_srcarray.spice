* kiestep_srcarray: cascoded PMOS rundown source array, drawn by layout/srcarray.py
.subckt kiestep_srcarray VDDA VSSA IREF VCAS DC DF DR DT0 DT1 DT2 DT3 DT4 DT5

* ---- units
* Each unit is two devices in series with a midpoint of its own, as drawn. The drawn dummy units
* have every terminal at VDDA and are left out, since LVS drops them.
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
* threshold replica, 2 units
xur1a mr1 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xur1b sr IREF mr1 VDDA sg13_lv_pmos w=4u l=10u ng=1
xur2a mr2 IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xur2b sr IREF mr2 VDDA sg13_lv_pmos w=4u l=10u ng=1
* trim leg DT5, 1 unit
xuta mt IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xutb st5 IREF mt VDDA sg13_lv_pmos w=4u l=10u ng=1
* split unit, feeds the splitter fingers
xusa ms IREF VDDA VDDA sg13_lv_pmos w=4u l=10u ng=1
xusb ss IREF ms VDDA sg13_lv_pmos w=4u l=10u ng=1

* ---- cascodes
* Every cascode has 2 um of width a unit, so the same current per square keeps every output unit at
* the same Vsd.
* The reference cascode runs in triode at fast, where its units sit 18 mV below the output units in
* Vsd. That moves only the gain, by 0.03 %.
xcd IREF VCAS sd VDDA sg13_lv_pmos w=16u l=1u ng=8
xcc DC VCAS sc VDDA sg13_lv_pmos w=62u l=1u ng=31
xcf DF VCAS sf VDDA sg13_lv_pmos w=2u l=1u ng=1
xcr DR VCAS sr VDDA sg13_lv_pmos w=4u l=1u ng=2
xct5 DT5 VCAS st5 VDDA sg13_lv_pmos w=2u l=1u ng=1

* ---- splitter
* 32 fingers at the other cascodes' current per square, so the split node stays above the DC bus
xct4 DT4 VCAS ss VDDA sg13_lv_pmos w=8u l=8u ng=16
xct3 DT3 VCAS ss VDDA sg13_lv_pmos w=4u l=8u ng=8
xct2 DT2 VCAS ss VDDA sg13_lv_pmos w=2u l=8u ng=4
xct1 DT1 VCAS ss VDDA sg13_lv_pmos w=1u l=8u ng=2
xct0 DT0 VCAS ss VDDA sg13_lv_pmos w=0.5u l=8u ng=1
* 32nd finger to VSSA, so TRIM = 63 gives 31 + 63/32 units
xctd VSSA VCAS ss VDDA sg13_lv_pmos w=0.5u l=8u ng=1

.ends kiestep_srcarray
