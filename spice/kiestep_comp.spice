* kiestep_comp: zero-crossing comparator, preamp and StrongARM latch with a set-reset output
.subckt kiestep_comp VDDA VSSA INP INN CLK OUT IB

* bias diode and tail
* IB is one bias unit (2.4 uA at tt, 1.3 to 4.0 uA over the corners), gm/ID 16 at L 2 um
xmbias    IB   IB VDDA VDDA sg13_lv_pmos w=11u l=2u
* 4.7 uA tail at tt, two of the diode's fingers
xmtail    TAIL IB VDDA VDDA sg13_lv_pmos w=22u l=2u ng=2

* preamp pair
* INN is VG (0.216 to 0.264 V). gm/ID 24 at 0.09 uA/um, L 1 um, Avt/sqrt(WL) 0.43 mV a device
xminp     PA INP TAIL VDDA sg13_lv_pmos w=26u l=1u ng=4
xminn     PB INN TAIL VDDA sg13_lv_pmos w=26u l=1u ng=4

* preamp loads
* The sinks take half of each side's current, so the rppd (198 kohm, 760 squares) gives twice
* the gain for the same common mode: 0.14 V at slow, 0.22 V at tt and 0.34 V at fast, where the
* pair keeps 167 mV beyond saturation. Gain gm R about 10, which keeps the latch's offset small
* at the input. rppd rather than rhigh for 10 % spread over corners, not 44 %
xrloadp   PA VSSA VSSA rppd w=0.5u l=380u
xrloadn   PB VSSA VSSA rppd w=0.5u l=380u
* half of IB into the sinks' diode, L 8 um for matching
xmsinkref  NS IB VDDA VDDA sg13_lv_pmos w=5.5u l=2u
xmsinkdiode NS NS VSSA VSSA sg13_lv_nmos w=4u l=8u
xmsinkp   PA NS VSSA VSSA sg13_lv_nmos w=4u l=8u
xmsinkn   PB NS VSSA VSSA sg13_lv_nmos w=4u l=8u
* NMOS diodes across the outputs hold PB below the tail while OUT is far above VG (window and
* coarse), so xminn stays saturated and its channel charge does not pull on VG. They carry
* nothing at balance, so they add no offset
xmclampp  PA PA PB VSSA sg13_lv_nmos w=8u l=0.13u
xmclampn  PB PB PA VSSA sg13_lv_nmos w=8u l=0.13u
* No load capacitor: the resistors, the latch gates and the clamps give a 13.5 ns preamp time
* constant at tt, which sets the noise bandwidth

* latch tail switch, on while CLK is low
xmlatchtail LT CLK VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2

* latch inputs
* W 2 L 0.5 um: 2.2 mV a device, 0.2 mV at the input through the preamp gain; wider adds kickback.
* PA low (INP > INN) makes xmlatchp stronger, so QP wins
xmlatchp  DP PA LT VDDA sg13_lv_pmos w=2u l=0.5u ng=2
xmlatchn  DN PB LT VDDA sg13_lv_pmos w=2u l=0.5u ng=2

* kickback neutralisers
* Gate capacitors from PA and PB to CLK take back the charge the latch inputs push into the preamp
* when CLK falls. W 1.5 um, three quarters of the inputs, for a small offset drift over corners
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

.ends kiestep_comp
