* kiestep_integ: inverting charge integrator, two-stage Miller opamp with reset and input steering
.subckt kiestep_integ VDDA VSSA X OUT VG IB RST IIN WIN

* ---- bias
* PMOS diode in units, L 1 um for matching and rds
xbias_diode_a IB IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
xbias_diode_b IB IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
* tail, three units
xtail_a TAIL IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
xtail_b TAIL IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
xtail_c TAIL IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1

* ---- first stage
* PMOS pair, gm sets GBW with the Miller cap and L 1 um the gain. The bulk is at TAIL to keep Vsg
* low at VG.
xpair_x  T X TAIL TAIL sg13_lv_pmos w=16u l=1u ng=4
xpair_vg O1 VG TAIL TAIL sg13_lv_pmos w=16u l=1u ng=4
* self-biased cascode resistor, short because its drop grows with IB and must leave O1 headroom at fast
xcascode_res T A VSSA rppd w=0.5u l=24u
* cascodes in weak inversion, low Vdsat for headroom at O1
xcascode_diode A T S3 VSSA sg13_lv_nmos w=18u l=1u ng=4
xcascode_out   O1 T S4 VSSA sg13_lv_nmos w=18u l=1u ng=4
* mirror, long for rds and matching, wide for low Vgs
xmirror_diode S3 A VSSA VSSA sg13_lv_nmos w=12u l=2u ng=2
xmirror_out   S4 A VSSA VSSA sg13_lv_nmos w=12u l=2u ng=2

* ---- second stage
* common source, L 1 um raises its Vgs, which is O1, above the cascode load's headroom when fast and hot
xstage2 VO O1 VSSA VSSA sg13_lv_nmos w=10u l=1u ng=2
* load, eight units
xstage2_load_a VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
xstage2_load_b VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
xstage2_load_c VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
xstage2_load_d VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
xstage2_load_e VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
xstage2_load_f VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
xstage2_load_g VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
xstage2_load_h VO IB VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1
* Miller cap, bottom plate on the driven node VO
xmiller CZ VO cap_cmim w=19u l=19u
* nulling resistor, its zero below the output pole
xnulling O1 CZ VSSA rppd w=0.5u l=34u
* output resistor, where the stability testbench breaks the loop
xout_res VO OUT VSSA rppd w=4u l=1u

* ---- integration capacitor and reset
* top plate on OUT, bottom plate on the virtual ground X
xci OUT X cap_cmim w=52u l=52u
* reset switch, sized for R_on at slow
xreset OUT RST X VSSA sg13_lv_nmos w=6u l=0.13u ng=2

* ---- input steering
* SEL = RST or WIN
xsel_or SEL RST WIN VDDA VSSA sg13g2_or2_1
* input switch, minimum size for little channel charge into X
xin_switch IIN SEL X VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
* The dump's gate follows SEL late through three inverters, so the input switch opens before the
* dump turns on when WIN falls.
xsel_delay1 SELB SEL VDDA VSSA sg13g2_inv_1
xsel_delay2 SELD SELB VDDA VSSA sg13g2_inv_1
xsel_delay3 SELDB SELD VDDA VSSA sg13g2_inv_1
* The dump is an NMOS follower from VDDA. In the window its gate sits VG below IIN, which holds its
* leakage into X to a few pA at ff, 105 C, where a PMOS dump at Vsg 0 leaked 0.67 nA.
* long and narrow, IIN at 0.49 V with 2.4 uA at ss, -40 C, 1.08 V
xdump VDDA SELDB IIN VSSA sg13_lv_nmos w=0.5u l=2u ng=1

.ends kiestep_integ
