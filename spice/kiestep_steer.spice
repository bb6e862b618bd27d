* kiestep_steer: trim switches, make-before-break rundown steering and the threshold replica.
*
* Ports: VDDA VSSA DC DF DR DT0 DT1 DT2 DT3 DT4 DT5 X OUT VTH CEN FEN TEN TRST TRIM0 .. TRIM5
*   DC DF DR DT0..DT5  cascode drains of kiestep_srcarray
*   X     integrator virtual ground (VG = 0.2 VDDA)
*   OUT   integrator output; VTH is reset to it
*   VTH   coarse threshold, on C_r (cap_cmim 1 pF to VSSA)
*   CEN FEN TEN TRST  0/VDDA logic inputs from kit buffers; TRIM0..5 static 0/VDDA pins
*
* Steering (R2): every switch is a sg13_lv_pmos with bulk at VDDA, on-gate at VSSA, off-gate at VDDA.
*   With the gate at 0 V the switch stays in saturation while its drain is below its |Vt|, which the
*   body effect (source at the bus, 0.47 to 0.68 V, bulk at VDDA) raises above VG at the tt, slow and
*   fast corners, so the bus sits at the switch's VSG whether it drains to X (VG <= 0.264 V) or to
*   VSSA: only DIBL moves it (benches/steer.sp: 2.7 to 4.7 mV). No bus needs parking at VG.
* Make-before-break: G1 (to X) and G0 (to VSSA) come from a cross-coupled NOR pair, G1 = NOR(EN, G0),
*   G0 = NOR(ENB, G1): a gate only rises after the other has fallen, so both switches never are off
*   together and the cascode never leaves saturation.
*
.subckt kiestep_steer VDDA VSSA DC DF DR DT0 DT1 DT2 DT3 DT4 DT5 X OUT VTH CEN FEN TEN TRST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* ---- coarse steering, 12.5 uA (32 units at TRIM = 32)
* W 4 um L 0.5 um: ID/W 3.1 uA/um, gm/ID 9.5 tt / 11 ss -40 C (VSG 0.55 / 0.62 V alone, with the body
* effect of bulk VDDA 0.64 / 0.68 V): the DC bus stays 0.15 V below the coarse cascode's source at
* slow (cascode in saturation), and DIBL moves the bus 2.7 to 4.7 mV between drain at VSSA and drain
* at VG. W 8 um put 30 fF of gate on the bus: the on-gate's fall pulled the bus down 70 mV, which took
* 0.5 ns to recover (CLK-to-current 0.96 ns at slow, charge per pair 0.17 fC at slow against
* -0.13 fC at fast); W 4 um halves that
xsc1 X GC1 DC VDDA sg13_lv_pmos w=4u l=0.5u ng=1
* the twin of xsc1 to VSSA (same size, so both hold the bus at the same VSG)
xsc0 VSSA GC0 DC VDDA sg13_lv_pmos w=4u l=0.5u ng=1
* drivers: kit cells on VDDA; nor2_1 drives the 16 fF gate in about 50 ps
xcinv CENB CEN VDDA VSSA sg13g2_inv_1
xcn1 GC1 CEN GC0 VDDA VSSA sg13g2_nor2_1
xcn0 GC0 CENB GC1 VDDA VSSA sg13g2_nor2_1

* ---- fine steering, 0.39 uA
* W 0.5 um L 0.5 um: ID/W 0.78 uA/um, gm/ID 16 tt / 19 ss -40 C (VSG 0.43 / 0.51 V), near the coarse
* switch's density so DF sits near DC; minimum practical gate (2 fF) for the least charge at X
xsf1 X GF1 DF VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
* twin of xsf1 to VSSA
xsf0 VSSA GF0 DF VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xfinv FENB FEN VDDA VSSA sg13g2_inv_1
xfn1 GF1 FEN GF0 VDDA VSSA sg13g2_nor2_1
xfn0 GF0 FENB GF1 VDDA VSSA sg13g2_nor2_1

* ---- threshold replica: DR (two units) charges C_r while TEN, else goes to VSSA
* same size and reason as the fine switch; VTH stays below its |Vt| at every corner
xsr1 VTH GR1 DR VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
* twin of xsr1 to VSSA
xsr0 VSSA GR0 DR VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xrinv TENB TEN VDDA VSSA sg13g2_inv_1
xrn1 GR1 TEN GR0 VDDA VSSA sg13g2_nor2_1
xrn0 GR0 TENB GR1 VDDA VSSA sg13g2_nor2_1
* C_r = C/4 = 1 pF: cap_cmim 25.8 um x 25.8 um, tracks C over corners; with two replica units it
* rises 0.25 Qc/C a cycle, as one unit on C/8 would, but the comparator's gate moves it half as far
xcr VTH VSSA cap_cmim w=25.8u l=25.8u
* reset of C_r to OUT while TRST: OUT is driven by the integrator in reset, so the reset takes no
* charge from VG and starts VTH from the integrator's own reset level. W 0.5 um L 0.13 um: about
* 5 kohm at slow (tau 5 ns), the least channel charge on C_r when it opens
xrst VTH TRST OUT VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- trim switches: DTk to DC when TRIMk = 1, else to VSSA (static)
* to DC: W 1 um L 0.13 um with the gate at VSSA, in triode at VSG = V(DC) (0.5..0.68 V): a few mV drop
* at 0.39 uA; to VSSA: W 0.5 um L 0.5 um with the gate at VSSA, saturated, so an unused leg parks at
* that switch's VSG at the leg's small current, below the DC bus. The inverter makes the
* to-DC gate; TRIMk itself is the to-VSSA gate
xti0 TB0 TRIM0 VDDA VSSA sg13g2_inv_1
xtc0 DC TB0 DT0 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xts0 VSSA TRIM0 DT0 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xti1 TB1 TRIM1 VDDA VSSA sg13g2_inv_1
xtc1 DC TB1 DT1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xts1 VSSA TRIM1 DT1 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xti2 TB2 TRIM2 VDDA VSSA sg13g2_inv_1
xtc2 DC TB2 DT2 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xts2 VSSA TRIM2 DT2 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xti3 TB3 TRIM3 VDDA VSSA sg13g2_inv_1
xtc3 DC TB3 DT3 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xts3 VSSA TRIM3 DT3 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xti4 TB4 TRIM4 VDDA VSSA sg13g2_inv_1
xtc4 DC TB4 DT4 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xts4 VSSA TRIM4 DT4 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xti5 TB5 TRIM5 VDDA VSSA sg13g2_inv_1
xtc5 DC TB5 DT5 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xts5 VSSA TRIM5 DT5 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
.ends kiestep_steer
