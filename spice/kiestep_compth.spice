* kiestep_compth: the threshold comparator, kiestep_comp with a small input pair that loads C_r lightly.
* Resets while CLK is high, decides on CLK's falling edge, OUT = 1 when INP > INN.
* OUT holds each decision through the next reset phase (NAND set-reset latch), so it changes only
* at a decision. IB: the bias block sinks 5 uA out of IB (PMOS diode here, mirrored 1:2 to the tail).
* Sizes from doc/gmid/lv_pmos.csv and lv_nmos.csv (W = 1 um rows, tt 27 C unless stated).
* Kit mismatch (sg13g2 lv): Avt 2.2 mV um (pmos), 3.9 mV um (nmos).
.subckt kiestep_compth VDDA VSSA INP INN CLK OUT IB

* ---- bias: 5 uA in, 10 uA tail ----
* gm/ID 16 at tt (ID/W 0.22 uA/um, L 2 um): 5 uA diode; L 2 um for mirror accuracy (gm/gds 160)
xmb   IB   IB VDDA VDDA sg13_lv_pmos w=22u l=2u ng=2
* tail = 2 x diode (repeated instance, 10 uA); Vsd_sat about 0.12 V, fits the 0.3 V left at slow, INN 0.31 V
xmt1  TAIL IB VDDA VDDA sg13_lv_pmos w=22u l=2u ng=2
xmt2  TAIL IB VDDA VDDA sg13_lv_pmos w=22u l=2u ng=2

* ---- preamp: PMOS pair into rppd loads ----
* W 4 um L 0.5 um: about 20 fF of gate on the held VTH, against 0.27 pF for the zero-crossing
* comparator's pair, which dragged VTH with the tail as OUT swung; gm/ID 14 at 1.25 uA/um (gain 4).
* The offset (about 2 mV sigma) moves only the coarse threshold, inside the residue window
xm1   PA INP TAIL VDDA sg13_lv_pmos w=4u l=0.5u ng=1
xm2   PB INN TAIL VDDA sg13_lv_pmos w=4u l=0.5u ng=1
* rppd 60 kohm (230 squares): output common mode 5 uA x 60 k = 0.3 V (low, so the
* latch's PMOS inputs get |Vgs| 0.8 V); rppd rather than rhigh: 10 % over corners, not 44 %
xrla  PA VSSA VSSA rppd w=0.5u l=115u
xrlb  PB VSSA VSSA rppd w=0.5u l=115u
* cap_cmim 7 x 7 um (about 80 fF): sets the preamp pole (tau about 6 ns) that bounds the noise
* bandwidth for 0.15 mV rms input noise
xcla  PA VSSA cap_cmim w=7u l=7u
xclb  PB VSSA cap_cmim w=7u l=7u

* ---- latch: PMOS StrongARM, on while CLK is low ----
* tail switch: W 4 um L 0.13 um, strong enough that the latch decides in well under 1 ns
xml0  LT  CLK VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2
* inputs: W 1 L 0.5 um, small so that little kickback reaches the held VTH
* PA low (INP > INN) makes xml1 stronger, so QP wins
xml1  DP  PA  LT  VDDA sg13_lv_pmos w=1u l=0.5u
xml2  DN  PB  LT  VDDA sg13_lv_pmos w=1u l=0.5u
* kickback neutralisers: PMOS gate capacitors from PA, PB to CLK; CLK falls as LT rises, so their
* charge cancels most of what the latch inputs' Cgs push into the preamp outputs at the decision
xmk1  CLK PA  CLK VDDA sg13_lv_pmos w=0.5u l=0.5u
xmk2  CLK PB  CLK VDDA sg13_lv_pmos w=0.5u l=0.5u
* cross-coupled PMOS: W 1 L 0.2 um
xml3  QP  QN  DP  VDDA sg13_lv_pmos w=1u l=0.2u
xml4  QN  QP  DN  VDDA sg13_lv_pmos w=1u l=0.2u
* cross-coupled NMOS: W 1 L 0.3 um (L above minimum for offset: 7 mV a device at the latch)
xml5  QP  QN  VSSA VSSA sg13_lv_nmos w=1u l=0.3u
xml6  QN  QP  VSSA VSSA sg13_lv_nmos w=1u l=0.3u
* reset switches: minimum devices, clear all four latch nodes to VSSA while CLK is high
xmr1  QP  CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
xmr2  QN  CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
xmr3  DP  CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
xmr4  DN  CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u

* ---- latch outputs to active-low set/reset: inverters with a high trip point ----
* weak NMOS (W 0.3 L 0.5 um) against PMOS W 1 um: trip about 0.7 VDDA, so the common-mode rise of
* QP and QN before regeneration does not reach the set-reset latch
xmi1n SB  QP  VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u
xmi1p SB  QP  VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xmi2n RB  QN  VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u
xmi2p RB  QN  VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* ---- NAND set-reset latch: Q = nand(SB, QB), QB = nand(RB, Q); holds while SB = RB = 1 ----
* minimum logic devices, standard-cell ratio (PMOS 1.12 um, NMOS 0.74 um)
xmn1p Q   SB  VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u
xmn2p Q   QB  VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u
xmn1a Q   SB  NQ1  VSSA sg13_lv_nmos w=0.74u l=0.13u
xmn1b NQ1 QB  VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
xmn3p QB  RB  VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u
xmn4p QB  Q   VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u
xmn2a QB  RB  NQ2  VSSA sg13_lv_nmos w=0.74u l=0.13u
xmn2b NQ2 Q   VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
* dummy load on Q matching the output inverter on QB, so the latch is symmetric
xmdq  VSSA Q  VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
xmdqp VDDA Q  VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u

* ---- output: OUT = not QB = Q; drives one kit buffer input ----
xmon  OUT QB  VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
xmop  OUT QB  VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u

.ends kiestep_compth
