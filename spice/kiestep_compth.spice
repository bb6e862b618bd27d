* kiestep_compth: threshold comparator, a low-charge input pair ahead of a StrongARM latch
.subckt kiestep_compth VDDA VSSA INP INN CLK OUT IB

* bias diode and tail
* IB is one bias unit (2.4 uA at tt), gm/ID 16 (0.21 uA/um, L 2 um) so the mirror holds to
* gm/gds 160
xmbias    IB   IB VDDA VDDA sg13_lv_pmos w=11u l=2u
* 7.1 uA tail at tt, three of the diode's 11 um fingers, for the preamp's bandwidth without a
* larger R
xmtail    TAIL IB VDDA VDDA sg13_lv_pmos w=33u l=2u ng=3

* preamp pair
* INN is VTH held on 1 pF. The channel charge the pair moves onto it as OUT steers the tail grows
* as L squared, so the matching area is taken in width at L 0.25 um: gm/ID 24 at 0.23 uA/um
* (19 at ff, 105 C), Avt/sqrt(WL) 1.1 mV a device
xminp     PA INP TAIL VDDA sg13_lv_pmos w=16u l=0.25u ng=4
xminn     PB INN TAIL VDDA sg13_lv_pmos w=16u l=0.25u ng=4
* Gate overlaps of half the pair's width with both ends on PA. PA swings against PB, so they
* return the charge that xminn's Cgd takes from INN as the pair steers
xmoverlapn PA INN PA VDDA sg13_lv_pmos w=8u l=0.25u ng=2
* the same overlaps on PB for a balanced load, gated from VDDA so that OUT carries only the pair
xmoverlapp PB VDDA PB VDDA sg13_lv_pmos w=8u l=0.25u ng=2
* rppd 80 kohm (306 squares): 3.5 uA x 80 kohm = 0.28 V common mode at tt, gain gm R about 6.5;
* rppd rather than rhigh for 10 % spread over corners, not 44 %
xrloadp   PA VSSA VSSA rppd w=0.5u l=153u
xrloadn   PB VSSA VSSA rppd w=0.5u l=153u
* NMOS diodes across the outputs. At ff, 105 C the tail carries 1.7 times its typical current
* (12.2 against 7.1 uA from the core's bias), and without a limit PB would reach the tail and put
* xminn in triode, where its channel charge follows OUT. They carry nothing at balance, so they
* add no offset
xmclampp  PA PA PB VSSA sg13_lv_nmos w=2u l=0.13u
xmclampn  PB PB PA VSSA sg13_lv_nmos w=2u l=0.13u
* No load capacitor: the latch gates and the overlaps set the preamp pole, and a longer time
* constant would lower the coarse threshold through the preamp's lag on OUT's ramp

* latch tail switch, on while CLK is low
xmlatchtail LT CLK VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2

* latch inputs
* W 2 L 0.5 um: 2.2 mV a device, about 0.35 mV at the input through the preamp gain.
* PA low (INP > INN) makes xmlatchp stronger, so QP wins
xmlatchp  DP PA LT VDDA sg13_lv_pmos w=2u l=0.5u ng=2
xmlatchn  DN PB LT VDDA sg13_lv_pmos w=2u l=0.5u ng=2

* kickback neutralisers
* Gate capacitors from PA and PB to CLK take back the charge the latch inputs push into the preamp
* when CLK falls. W 1.5 um, three quarters of the inputs
xmneutp   CLK PA CLK VDDA sg13_lv_pmos w=1.5u l=0.5u
xmneutn   CLK PB CLK VDDA sg13_lv_pmos w=1.5u l=0.5u

* cross-coupled pairs
* PMOS W 2 L 0.25 um, 3.1 mV a device, about half of it at the latch inputs
xmcrosspp QP QN DP VDDA sg13_lv_pmos w=2u l=0.25u
xmcrosspn QN QP DN VDDA sg13_lv_pmos w=2u l=0.25u
* NMOS W 2 L 0.5 um, 3.9 mV a device, about half of it at the latch inputs
xmcrossnp QP QN VSSA VSSA sg13_lv_nmos w=2u l=0.5u
xmcrossnn QN QP VSSA VSSA sg13_lv_nmos w=2u l=0.5u

* latch reset, CLK high
xmresetqp QP CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
xmresetqn QN CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
xmresetdp DP CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
xmresetdn DN CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u

* set and reset inverters
* Trip point about 0.7 VDDA (NMOS W 0.15 L 0.5 um against PMOS W 0.5 um), so the common-mode rise
* of QP and QN before regeneration does not set the output latch. Both conduct through that rise,
* so they are kept narrow to cut that current and the load on QP and QN
xmsetn    SB QP VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u
xmsetp    SB QP VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xmresetn  RB QN VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u
xmresetp  RB QN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* NAND set-reset latch, holds while SB = RB = 1
* minimum logic devices at the standard-cell ratio (PMOS 1.12 um, NMOS 0.74 um)
xmnandqp1  Q   SB  VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u
xmnandqp2  Q   QB  VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u
xmnandqn1  Q   SB  NQ1  VSSA sg13_lv_nmos w=0.74u l=0.13u
xmnandqn2  NQ1 QB  VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
xmnandqbp1 QB  RB  VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u
xmnandqbp2 QB  Q   VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u
xmnandqbn1 QB  RB  NQ2  VSSA sg13_lv_nmos w=0.74u l=0.13u
xmnandqbn2 NQ2 Q   VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
* dummy inverter gates on Q match the output inverter on QB
xmdummyn  VSSA Q VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
xmdummyp  VDDA Q VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u

* output inverter, OUT = Q
xmoutn    OUT QB VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u
xmoutp    OUT QB VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u

.ends kiestep_compth
