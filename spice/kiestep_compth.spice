* kiestep_compth: threshold comparator, a small input pair that loads C_r lightly
.subckt kiestep_compth VDDA VSSA INP INN CLK OUT IB

* ---- bias
* L 2 um for mirror accuracy
xbias_diode IB   IB VDDA VDDA sg13_lv_pmos w=22u l=2u ng=2
* tail, twice the diode
xtail_a     TAIL IB VDDA VDDA sg13_lv_pmos w=22u l=2u ng=2
xtail_b     TAIL IB VDDA VDDA sg13_lv_pmos w=22u l=2u ng=2

* ---- preamp
* The pair is small so that its gate charge barely moves the held VTH. Its larger offset only
* shifts the coarse threshold, which the residue window absorbs.
xpair_inp PA INP TAIL VDDA sg13_lv_pmos w=4u l=0.5u ng=1
xpair_inn PB INN TAIL VDDA sg13_lv_pmos w=4u l=0.5u ng=1
* rppd loads, low common mode for the latch's PMOS inputs
xload_a   PA VSSA VSSA rppd w=0.5u l=115u
xload_b   PB VSSA VSSA rppd w=0.5u l=115u
* preamp pole, bounds the noise bandwidth
xcpole_a  PA VSSA cap_cmim w=7u l=7u
xcpole_b  PB VSSA cap_cmim w=7u l=7u

* ---- latch, on while CLK is low
xlatch_tail  LT  CLK VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2
* inputs, small for little kickback
xlatch_inp   DP  PA  LT  VDDA sg13_lv_pmos w=1u l=0.5u
xlatch_inn   DN  PB  LT  VDDA sg13_lv_pmos w=1u l=0.5u
* kickback neutralisers, gate capacitors to CLK
xneutral_a   CLK PA  CLK VDDA sg13_lv_pmos w=0.5u l=0.5u
xneutral_b   CLK PB  CLK VDDA sg13_lv_pmos w=0.5u l=0.5u
* cross-coupled PMOS
xcross_pa    QP  QN  DP  VDDA sg13_lv_pmos w=1u l=0.2u
xcross_pb    QN  QP  DN  VDDA sg13_lv_pmos w=1u l=0.2u
* cross-coupled NMOS, L above minimum for offset
xcross_na    QP  QN  VSSA VSSA sg13_lv_nmos w=1u l=0.3u
xcross_nb    QN  QP  VSSA VSSA sg13_lv_nmos w=1u l=0.3u
* reset switches
xreset_qp    QP  CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
xreset_qn    QN  CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
xreset_dp    DP  CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
xreset_dn    DN  CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u

* ---- set and reset inverters
* weak NMOS for a high trip point, so the common-mode rise of QP and QN sets nothing
xinv_set_n   SB  QP  VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u
xinv_set_p   SB  QP  VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xinv_reset_n RB  QN  VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u
xinv_reset_p RB  QN  VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* ---- NAND set-reset latch
* Q = NAND(SB, QB)
xnandq_pa   Q   SB  VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u
xnandq_pb   Q   QB  VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u
xnandq_na   Q   SB  NQ1  VSSA sg13_lv_nmos w=0.74u l=0.13u
xnandq_nb   NQ1 QB  VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
* QB = NAND(RB, Q)
xnandqb_pa  QB  RB  VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u
xnandqb_pb  QB  Q   VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u
xnandqb_na  QB  RB  NQ2  VSSA sg13_lv_nmos w=0.74u l=0.13u
xnandqb_nb  NQ2 Q   VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
* dummy load on Q, matches the output inverter on QB
xdummy_n    VSSA Q  VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
xdummy_p    VDDA Q  VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u

* ---- output inverter
xout_n      OUT QB  VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
xout_p      OUT QB  VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u

.ends kiestep_compth
