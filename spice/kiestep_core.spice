* kiestep_core: the Kiestep analog core, the leaf blocks wired as in the plan's section 2, with the
* kit cells between the logic and the analog blocks and estimated wire loads. It is not a listed
* cell: decks include it after the leaf cells.
*
* Logic-side ports (0/VDD levels): RSTNL WINL CENL FENL TENL TRSTNL CMPENL come from the control
* logic's registers (RSTNL and TRSTNL, the integrator's and C_r's resets, are active low); CTH CZC go
* back to it. CLK is the 100 MHz clock as it reaches the macro.
* Analog ports: IIN (the sense mirror sinks 0..2 uA out of it), IREF (the reference sinks 3.125 uA
* out of it), TRIM0..5 (static trim pins, 0/VDD).
.subckt kiestep_core VDDA VSSA VDD VSS CLK IIN IREF RSTNL WINL CENL FENL TENL TRSTNL CMPENL CTH CZC
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* --- analog blocks
xbias  VDDA VSSA ibi ibc1 ibc2 vcas vg kiestep_bias
xinteg VDDA VSSA x out vg ibi rst IIN win kiestep_integ
xsrc   VDDA VSSA IREF vcas dc df dr dt0 dt1 dt2 dt3 dt4 dt5 kiestep_srcarray
xsteer VDDA VSSA dc df dr dt0 dt1 dt2 dt3 dt4 dt5 x out vth cen fen ten trst
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 kiestep_steer
* threshold comparator: 1 while OUT > VTH; zero-crossing comparator: 1 while OUT > VG
xcth   VDDA VSSA out vth cclk cth_a ibc1 kiestep_compth
xczc   VDDA VSSA out vg  cclk czc_a ibc2 kiestep_comp

* --- logic to analog: kit buffers drive the switch controls
* the resets are active low at the logic, so that a logic output at 0 (power-up) holds them
xbrst  rst  RSTNL VDD VSS sg13g2_inv_2
xbtrst trst TRSTNL VDD VSS sg13g2_inv_2
xbwin  win  WINL  VDD VSS sg13g2_buf_2
xbcen  cen  CENL  VDD VSS sg13g2_buf_2
xbfen  fen  FENL  VDD VSS sg13g2_buf_2
xbten  ten  TENL  VDD VSS sg13g2_buf_2
* comparator clock: high (reset) unless enabled, so CMPEN changing while CLK is high cannot clip a
* strobe: cclk = NAND(NOT CLK, CMPEN)
xiclk  clkb CLK VDD VSS sg13g2_inv_1
xncl   cclk clkb CMPENL VDD VSS sg13g2_nand2_2

* --- analog to logic: kit buffers take the comparator decisions
xbcth  CTH cth_a VDD VSS sg13g2_buf_1
xbczc  CZC czc_a VDD VSS sg13g2_buf_1

* --- estimated wire loads (routing between blocks, about 0.1 fF/um of Metal2..3)
cwx    x    VSSA 60f
cwout  out  VSSA 60f
cwvth  vth  VSSA 20f
cwvg   vg   VSSA 80f
cwdc   dc   VSSA 30f
cwdf   df   VSSA 20f
cwcclk cclk VSSA 20f
cwvcas vcas VSSA 60f
.ends kiestep_core
