* vthstep: the threshold VTH's step above OUT at the window's start, from the replica's 10 cycles
* The first 135 ns of benches/vth.sp, the same circuit and controls: C_r reset to OUT, then 10 cycles
* of the two replica units onto C_r, read at 129 ns just before the window would start. The long
* bench judges VTH's movement and its second reset; this one judges the step alone, at a tenth of
* its time, so the faults that move the step are caught cheaply.

* OUT is a bench source, so VTH moves only through the replica, its reset switch and the threshold
* comparator.
.param vgn={0.2*vdd}
.param vfs=0.49

* ---- devices under test
xsteer VDDA 0 DC DF DR DT0 DT1 DT2 DT3 DT4 DT5 X OUT VTH CEN FEN TEN TRST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VGB kiestep_steer
xcth VDDA 0 OUT VTH cclk CTH IB kiestep_compth
xbcth CTHB CTH VDD 0 sg13g2_buf_1

* ---- wire loads as in the core
cwout OUT 0 60f
cwvth VTH 0 20f
cwdc DC 0 30f
cwdf DF 0 20f
cwvcas VCAS 0 60f

* ---- supplies
vdda VDDA 0 {vdd}
vddl VDD 0 {vdd}

* ---- source array, reference as in the conversion deck
xarray VDDA 0 IREF VCAS DC DF DR DT0 DT1 DT2 DT3 DT4 DT5 kiestep_srcarray
iref IREF 0 dc 3.125u
rref IREF 0 1G
cref IREF 0 0.3p

* ---- virtual ground, trim 32, rundown off
vx X 0 {vgn}
vtr5 TRIM5 0 {vdd}
vtr4 TRIM4 0 0
vtr3 TRIM3 0 0
vtr2 TRIM2 0 0
vtr1 TRIM1 0 0
vtr0 TRIM0 0 0
vcen CEN 0 0
vfen FEN 0 0

* ---- comparator bias and cascode gate, the other outputs sink from VDDA
xbias VDDA 0 VDDA IB VDDA VCAS VGB kiestep_bias

* ---- clock and its gating, as in the core
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk_r 50
xclkbuf CLK clk_r VDD 0 sg13g2_buf_4
xiclk clkb CLK VDD 0 sg13g2_inv_1
xncl cclk clkb CMPEN VDD 0 sg13g2_nand2_2

* ---- controls, 0.1 ns after a clock edge at 10 k ns
* C_r reset, 10 cycles of TEN, window, check and 4 more cycles of TEN, coarse, then the next
* conversion's reset and TEN
vtrst TRST 0 pwl(0 {vdd} 20.1n {vdd} 20.15n 0 1320.1n 0 1320.15n {vdd} 1360.1n {vdd} 1360.15n 0)
vten TEN 0 pwl(0 0 20.1n 0 20.15n {vdd} 120.1n {vdd} 120.15n 0 1130.1n 0 1130.15n {vdd}
+ 1170.1n {vdd} 1170.15n 0 1360.1n 0 1360.15n {vdd} 1460.1n {vdd} 1460.15n 0)
vcmpen CMPEN 0 pwl(0 0 1130.1n 0 1130.15n {vdd} 1310.1n {vdd} 1310.15n 0)

* ---- OUT, ramps up over the window and down through VTH in coarse
vout nout 0 pwl(0 {vgn} 130.1n {vgn} 1130.1n {vgn+vfs} 1140.1n {vgn+vfs} 1300.1n {vgn+vfs-0.496}
+ 1310.1n {vgn+vfs-0.496} 1315.1n {vgn})
xrout OUT nout 0 rppd w=1u l=1u

.save v(VTH) v(OUT) v(CTH) v(cclk) v(VDDA)

.control
set num_threads=1
tran 20p 135n 0 0.2n

* A measure that finds nothing keeps its old value, so each starts out of range.
let v0 = -1
let vo0 = -1
meas tran v0 find v(VTH) at=129n
meas tran vo0 find v(OUT) at=129n
if v0 < 0 or vo0 < 0
  echo "vthstep: a VTH measure found nothing"
  quit 1
end
let vth_step_mv = (v0 - vo0)*1e3
echo "vth_step_mv = $&vth_step_mv"
.endc
.end
