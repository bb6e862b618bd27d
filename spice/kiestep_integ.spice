* kiestep_integ: inverting charge integrator of the Kiestep converter.
* Two-stage Miller opamp (PMOS pair at VG, self-biased low-voltage cascode NMOS load, NMOS
* common-source second stage with PMOS current-source load, Miller cap with rppd nulling resistor),
* integration capacitor C = 4 pF from OUT to X, reset switch across C, and the input steering of IIN.
* X is the inverting input (virtual ground at VG); OUT rises while current is sunk out of X.
* Sizes from doc/gmid/lv_pmos.csv and lv_nmos.csv (tt, 27 C, W = 1 um, |VDS| = 0.3 V).
.subckt kiestep_integ VDDA VSSA X OUT VG IB RST IIN WIN

* ---- bias: PMOS diode at IB (the bias block sinks 10 uA), mirrored in units of 5 uA ----
* unit: gm/ID 9 at tt (ID/W 1.9 uA/um, L 1 um): 5 uA at W 2.5 um; L 1 um for matching and rds
XMB1 IB IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
XMB2 IB IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
* tail: 3 units = 15 uA (7.5 uA a side)
XMT1 TAIL IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
XMT2 TAIL IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
XMT3 TAIL IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1

* ---- first stage ----
* pair: gm/ID 16 at tt (ID/W 0.46 uA/um, L 1 um): gm 115 uS at 7.5 uA sets GBW with Cc;
* gm/gds 100 at L 1 um sets the first stage's gain (L 2 um lost 18 deg of margin for 3 dB);
* bulk at TAIL keeps Vsg low for VG = 0.216 V
XM1 T X TAIL TAIL sg13_lv_pmos w=16u l=1u ng=4
XM2 O1 VG TAIL TAIL sg13_lv_pmos w=16u l=1u ng=4
* self-biased low-voltage cascode load: Rcas drops 7.5 uA x 20 kohm = 0.15 V, which sets Vds of
* M3/M4 near 0.16 V and keeps the pair's drains below VG + |Vthp|
XRCAS T A VSSA rppd w=0.5u l=38u
* cascodes: gm/ID 20 at tt (ID/W 0.43 uA/um, L 1 um): weak inversion, low Vdsat for headroom at O1
XM5 A T S3 VSSA sg13_lv_nmos w=18u l=1u ng=4
XM6 O1 T S4 VSSA sg13_lv_nmos w=18u l=1u ng=4
* mirror: gm/ID 17 at tt (ID/W 0.63 uA/um, L 2 um): long for rds and matching, wide for low Vgs
XM3 S3 A VSSA VSSA sg13_lv_nmos w=12u l=2u ng=2
XM4 S4 A VSSA VSSA sg13_lv_nmos w=12u l=2u ng=2

* ---- second stage ----
* NMOS common source: 40 uA at gm/ID 14 (ID/W 4 uA/um, L 0.5 um): gm 0.57 mS sets the output pole;
* small W keeps Vgs (= O1) high enough for the cascode load at ff, 105 C
XM7 VO O1 VSSA VSSA sg13_lv_nmos w=10u l=0.5u ng=2
* load: 8 units = 40 uA
XML1 VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
XML2 VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
XML3 VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
XML4 VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
XML5 VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
XML6 VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
XML7 VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
XML8 VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
* Miller compensation: Cc 0.54 pF (19 x 19 um): gm1 / (2 pi Cc) is 34 MHz at tt
* (bottom plate MINUS on the driven node VO)
XCC CZ VO cap_cmim w=19u l=19u
* nulling resistor, about 18 kohm: its left-half-plane zero, 1/(2 pi Cc (Rz - 1/gm7)), sits near
* 15 MHz, below the output pole, and lifts the crossover to 43 MHz at tt (59 MHz at slow). 22 kohm
* put the zero lower: more crossover, but 53.9 deg at ff, wcs, -40 C, 1.32 V and a slower doublet
* tail after each hand-over. Chosen over the 16 crossings (ss/ff x wcs/bcs x -40/105 C x 1.08/1.32 V):
* 66.6 deg at the worst, ff, wcs, -40 C, 1.32 V
XRZ O1 CZ VSSA rppd w=0.5u l=34u
* output resistor, about 80 ohm: the stability bench breaks the loop across it (VO to OUT);
* its pole with the load is above 1 GHz
XRB VO OUT VSSA rppd w=4u l=1u

* ---- integration capacitor and reset ----
* C = 4 pF (52 x 52 um cap_cmim); top plate PLUS on OUT, bottom plate on the virtual ground X
XCI OUT X cap_cmim w=52u l=52u
* reset switch: NMOS with its gate at RST; W/L 6 / 0.13: R_on 270 ohm at 1.08 V, slow, -40 C (<= 300)
XMR OUT RST X VSSA sg13_lv_nmos w=6u l=0.13u ng=2

* ---- input steering ----
* SEL = RST or WIN (kit cell, supplied from VDDA)
XOR SEL RST WIN VDDA VSSA sg13g2_or2_1
* IIN to X while SEL: NMOS at minimum size, little channel charge into X when it opens
XMIX IIN SEL X VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
* Dump while not SEL: XMD is a PMOS from VDDA whose drain is IIN itself; its gate G is joined to
* IIN (a diode, 0..2 uA) by XMG, or held at VDDA (off) by XMP. No switch is in series with the
* dump current, so the dump works at 1.08 V, -40 C (a series PMOS switch below a separate diode
* had only VDDA - 2 Vsg of drive there and could not pass 2 uA).
* XMG and XMP are driven by SEL delayed through three kit inverters (SELDB = not SEL, late):
* when WIN falls the X-side NMOS opens before the dump diode forms (break-before-make), so the
* dump's gate charge and current never reach X; in the gap of three gate delays the sense
* mirror's 2 uA moves IIN (0.3 pF) by about 1 mV. When RST rises the order is make-before-break,
* which the closing reset switch absorbs.
XIS1 SELB SEL VDDA VSSA sg13g2_inv_1
XIS2 SELD SELB VDDA VSSA sg13g2_inv_1
XIS3 SELDB SELD VDDA VSSA sg13g2_inv_1
* dump diode: gm/ID 9 at 2 uA (ID/W 1 uA/um, L 1 um); off (Vsg = 0, L 1 um) during the window,
* when its drain sits on X
XMD IIN G VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1
* gate-to-drain switch: carries only the gate charge of XMD
XMG G SELDB IIN VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
* gate pull-up: holds XMD off while SEL
XMP G SELDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends kiestep_integ
