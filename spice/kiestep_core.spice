* kiestep_core: the analog core, leaf blocks and kit cells wired together
.subckt kiestep_core VDDA VSSA VDD VSS CLK IIN IREF RSTNL WINL CENL FENL TENL TRSTNL CMPENL CTH CZC
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* ---- analog blocks
xbias  VDDA VSSA ibi ibc1 ibc2 vcas vg kiestep_bias
xinteg VDDA VSSA x out vg ibi rst IIN win kiestep_integ
xsrc   VDDA VSSA IREF vcas dc df dr dt0 dt1 dt2 dt3 dt4 dt5 kiestep_srcarray
xsteer VDDA VSSA dc df dr dt0 dt1 dt2 dt3 dt4 dt5 x out vth cen fen ten trst
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 vg kiestep_steer
* threshold and zero-crossing comparators
xcth   VDDA VSSA out vth cclk cth_a ibc1 kiestep_compth
xczc   VDDA VSSA out vg  cclk czc_a ibc2 kiestep_comp

* ---- logic to analog
* The resets are active low at the logic, so a logic output at 0 (power-up) holds them.
xbrst  rst  RSTNL VDD VSS sg13g2_inv_2
xbtrst trst TRSTNL VDD VSS sg13g2_inv_2
xbwin  win  WINL  VDD VSS sg13g2_buf_2
xbcen  cen  CENL  VDD VSS sg13g2_buf_2
xbfen  fen  FENL  VDD VSS sg13g2_buf_2
xbten  ten  TENL  VDD VSS sg13g2_buf_2
* The comparator clock stays high (reset) unless enabled, so a change of CMPEN while CLK is high
* cannot clip a strobe.
xiclk  clkb CLK VDD VSS sg13g2_inv_1
xncl   cclk clkb CMPENL VDD VSS sg13g2_nand2_2

* ---- analog to logic
xbcth  CTH cth_a VDD VSS sg13g2_buf_1
xbczc  CZC czc_a VDD VSS sg13g2_buf_1

* ---- estimated wire loads
cwx    x    VSSA 60f
cwout  out  VSSA 60f
cwvth  vth  VSSA 20f
cwvg   vg   VSSA 80f
cwdc   dc   VSSA 30f
cwdf   df   VSSA 20f
cwcclk cclk VSSA 20f
cwvcas vcas VSSA 60f

.ends kiestep_core
