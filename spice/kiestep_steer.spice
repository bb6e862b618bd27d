* kiestep_steer: rundown steering, threshold replica and trim switches
.subckt kiestep_steer VDDA VSSA DC DF DR DT0 DT1 DT2 DT3 DT4 DT5 X OUT VTH CEN FEN TEN TRST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VG

* Every switch is a PMOS with its gate at VSSA when on. The body effect keeps it saturated, so a bus
* sits at the switch's Vsg whether it drains to X or to VSSA. Each pair is driven by cross-coupled
* NOR gates that make before they break, so the cascode above never leaves saturation.

* ---- coarse steering
* W 12 L 0.25 um runs at gm/ID 15 to 20, so its Vsg and the DC bus sit 90 to 130 mV lower than
* with W 4 L 0.5 um and the coarse cascode stays saturated at ss, 105 C, 1.08 V. At L 0.25 um
* gm/gds is still about 40, so the bus moves under 10 mV between X and VSSA.
xcoarse_to_x    XC GC1 DC VDDA sg13_lv_pmos w=12u l=0.25u ng=3
* twin to VSSA, the same Vsg
xcoarse_to_vssa VSSA GC0 DC VDDA sg13_lv_pmos w=12u l=0.25u ng=3
* The wide gate's kick into X at each edge put CLK-to-current at 1.03 ns at slow. This capacitor
* (2.7 fF) swings against GC1 and takes back about 3 fC of it, which gives 0.78 ns. It is a MIM
* because a PMOS capacitor there added 0.17 nA of leakage into X at fast.
xcoarse_cancel     X GC1B cap_cmim w=1.3u l=1.3u
xcoarse_cancel_inv GC1B GC1 VDDA VSSA sg13g2_inv_1
xcoarse_inv      CENB CEN VDDA VSSA sg13g2_inv_1
xcoarse_nor_x    GC1 CEN GC0 VDDA VSSA sg13g2_nor2_1
xcoarse_nor_vssa GC0 CENB GC1 VDDA VSSA sg13g2_nor2_1

* ---- coarse isolation
* The wide switch's drain junction and gate overlap leak 0.4 nA at ff, 105 C, so its drain XC
* reaches X through a small NMOS and is parked at VG while the coarse current is off.
* The series switch opens a delay gate after GC1 rises, so that the charge held on XC (about 1 fC
* at fast) reaches X before the park closes. The park opens on the rising edge of CEN, while the
* PMOS conducts only near the end of the fall of GC1.
xcoarse_series XC CS X VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
* park, minimum size
xcoarse_park   XC CP VG VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
xcoarse_late   GC1D GC1 VDDA VSSA sg13g2_dlygate4sd3_1
xcoarse_nand_series CS CENB GC1D VDDA VSSA sg13g2_nand2_1
xcoarse_nor_park    CP CEN CS VDDA VSSA sg13g2_nor2_1

* ---- fine steering
* near the coarse switch's current density so DF sits near DC, small gate for little charge at X
xfine_to_x    X GF1 DF VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xfine_to_vssa VSSA GF0 DF VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xfine_inv      FENB FEN VDDA VSSA sg13g2_inv_1
xfine_nor_x    GF1 FEN GF0 VDDA VSSA sg13g2_nor2_1
xfine_nor_vssa GF0 FENB GF1 VDDA VSSA sg13g2_nor2_1

* ---- threshold replica
* as the fine switch, VTH stays below its |Vt|
xreplica_to_vth  VTH GR1 DR VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xreplica_to_vssa VSSA GR0 DR VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xreplica_inv      TENB TEN VDDA VSSA sg13g2_inv_1
xreplica_nor_vth  GR1 TEN GR0 VDDA VSSA sg13g2_nor2_1
xreplica_nor_vssa GR0 TENB GR1 VDDA VSSA sg13g2_nor2_1
* C_r = C/4, tracks C over corners
xcr VTH VSSA cap_cmim w=25.8u l=25.8u
* C_r resets to OUT, not VG, so the reset takes no charge from VG. The switch is small for the
* least channel charge on C_r.
xcr_reset VTH TRST OUT VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- trim switches
* The to-DC switch works in triode. The to-VSSA switch is saturated, so an unused leg parks below
* the DC bus.
xtrim0_inv     TB0 TRIM0 VDDA VSSA sg13g2_inv_1
xtrim0_to_dc   DC TB0 DT0 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xtrim0_to_vssa VSSA TRIM0 DT0 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xtrim1_inv     TB1 TRIM1 VDDA VSSA sg13g2_inv_1
xtrim1_to_dc   DC TB1 DT1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xtrim1_to_vssa VSSA TRIM1 DT1 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xtrim2_inv     TB2 TRIM2 VDDA VSSA sg13g2_inv_1
xtrim2_to_dc   DC TB2 DT2 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xtrim2_to_vssa VSSA TRIM2 DT2 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xtrim3_inv     TB3 TRIM3 VDDA VSSA sg13g2_inv_1
xtrim3_to_dc   DC TB3 DT3 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xtrim3_to_vssa VSSA TRIM3 DT3 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xtrim4_inv     TB4 TRIM4 VDDA VSSA sg13g2_inv_1
xtrim4_to_dc   DC TB4 DT4 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xtrim4_to_vssa VSSA TRIM4 DT4 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xtrim5_inv     TB5 TRIM5 VDDA VSSA sg13g2_inv_1
xtrim5_to_dc   DC TB5 DT5 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xtrim5_to_vssa VSSA TRIM5 DT5 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1

.ends kiestep_steer
