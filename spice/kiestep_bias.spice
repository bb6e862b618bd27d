* kiestep_bias: constant-gm (beta-multiplier) bias with start-up, cascoded NMOS current outputs,
* the source array's cascode gate voltage VCAS and the virtual ground VG = 0.2 VDDA.
* Core current I0 = 2.5 uA at tt (I0 R = n Vt ln 4 in weak-moderate inversion, so I0 tracks 1/R and T).
* IBN1 sinks 4 I0 = 10 uA, IBN2 and IBN3 sink 2 I0 = 5 uA each, from PMOS diodes at about 0.5..0.75 V.
* Sizes from doc/gmid/lv_nmos.csv and lv_pmos.csv (W = 1 um rows, tt 27 C unless stated).
.subckt kiestep_bias VDDA VSSA IBN1 IBN2 IBN3 VCAS VG

* ---- core ----
* NMOS unit: W 2 um L 2 um, gm/ID 15 at tt (ID/W 0.9 uA/um at 2.5 uA, I0 per 2.8 um); L 2 um for
* matching with the output units
xmn1  N1  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
* K = 4: four units in parallel (repeated instances); I0 R = Vgs1 - Vgs2 about 55 mV
xmn2a P   N1  RS   VSSA sg13_lv_nmos w=2.8u l=2u
xmn2b P   N1  RS   VSSA sg13_lv_nmos w=2.8u l=2u
xmn2c P   N1  RS   VSSA sg13_lv_nmos w=2.8u l=2u
xmn2d P   N1  RS   VSSA sg13_lv_nmos w=2.8u l=2u
* rppd 30 kohm (115 squares): sets I0 = 2.5 uA at tt; rppd for its small TC (+170 ppm/K)
xrs   RS  VSSA VSSA rppd w=0.5u l=57.5u
* PMOS mirror: W 4 um L 4 um, gm/ID 12 at tt (ID/W 0.6 uA/um); long L for gm/gds over 200
xmp1  N1  P   VDDA VDDA sg13_lv_pmos w=4u l=4u
xmp2  P   P   VDDA VDDA sg13_lv_pmos w=4u l=4u

* ---- start-up: injects only while the core is off ----
* detector pull-up: long weak PMOS, gate at VSSA, about 0.1 uA (the only start-up current once started)
xms2a S   VSSA SM  VDDA sg13_lv_pmos w=0.15u l=10u
xms2b SM  VSSA VDDA VDDA sg13_lv_pmos w=0.15u l=10u
* detector pull-down: NMOS unit mirror of the core (gate N1); sinks up to I0 once on, so S falls to VSSA
xms3  S   N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
* injector: while S is high (core off) it pulls P low, so the PMOS mirror drives N1 up; off once S is low
xms1  P   S   VSSA VSSA sg13_lv_nmos w=0.5u l=1u

* ---- cascode gate VCN = Vgs(I0) + I0 Rc, about 0.15 V above the unit's Vgs ----
xmp3  VCN P   VDDA VDDA sg13_lv_pmos w=4u l=4u
* rppd 90 kohm (345 squares): I0 Rc about 0.22 V at tt (PTAT like I0 R: 0.15 slow, 0.30 fast), so the
* output units keep Vds >= 0.1 V under cascodes whose Vgs is highest at slow, -40 C
xrc   VCN C3  VSSA rppd w=0.5u l=172u
xmnc  C3  C3  VSSA VSSA sg13_lv_nmos w=2.8u l=2u

* ---- current outputs: units as the core's, each under an NMOS cascode (gm/gds about 30 at L 2 um
* alone is not enough over 0.5..0.75 V) ----
* IBN1: 4 units (10 uA)
xmo1a O1  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
xmo1b O1  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
xmo1c O1  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
xmo1d O1  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
* cascode: W 8 um L 0.5 um (gm/ID about 18, Vgs below the unit's so the unit keeps Vds >= 0.1 V)
xmc1  IBN1 VCN O1 VSSA sg13_lv_nmos w=8u l=0.5u
* IBN2: 2 units (5 uA)
xmo2a O2  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
xmo2b O2  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
xmc2  IBN2 VCN O2 VSSA sg13_lv_nmos w=4u l=0.5u
* IBN3: 2 units (5 uA)
xmo3a O3  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
xmo3b O3  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
xmc3  IBN3 VCN O3 VSSA sg13_lv_nmos w=4u l=0.5u

* ---- VCAS = VDDA - (Vsg + I0 Rv) ----
* PMOS diode W 4 L 5 um: at I0 it sits near its zero-TC point, Vsg 0.61 V at tt, slow and fast alike
* (ngspice op of the diode at each corner's I0)
xmv   VC1 VC1 VDDA VDDA sg13_lv_pmos w=4u l=5u
* plus I0 Rv, 0.14 V at tt, across rhigh (42 squares, about 57 kohm): I0 spreads 0.68..1.44 x over the corners and rhigh
* (-2300 ppm/K, wcs/bcs) the other way, so I0 Rv holds within about 10 %
xrv   VC1 VCAS VSSA rhigh w=0.5u l=19.2u
* sink: one core unit, cascoded
xmvo  OV  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
xmvc  VCAS VCN OV VSSA sg13_lv_nmos w=4u l=0.5u
* decoupling: cap_cmim 20 x 20 um (about 0.6 pF), holds VCAS against the gate coupling of the array
xcvc  VCAS VDDA cap_cmim w=20u l=20u

* ---- VG = 0.2 VDDA: five equal rhigh units, one below VG, four above ----
* each unit 18.5 kohm (rhigh 1360 ohm/sq, w 1 um, 12.6 squares plus heads): 92 kohm total, 13 uA at
* tt. The ladder's Thevenin resistance (15 kohm) with the decoupling below sets tau = 68 ns, so the
* 9 mV that each reset of the 0.5 pF threshold replica takes from VG has decayed to about 1 mV when
* the window opens, 150 ns later (at 185 kohm units, tau was 0.68 us and VG drifted 6.8 mV through
* the window: about 2.6 LSB through the 1.5 pF at X).
xrg1  VG   VSSA VSSA rhigh w=1u l=12.6u
xrg2  VG   G2   VSSA rhigh w=1u l=12.6u
xrg3  G2   G3   VSSA rhigh w=1u l=12.6u
xrg4  G3   G4   VSSA rhigh w=1u l=12.6u
xrg5  G4   VDDA VSSA rhigh w=1u l=12.6u
xcvg  VG   VSSA cap_cmim w=55u l=55u

.ends kiestep_bias
