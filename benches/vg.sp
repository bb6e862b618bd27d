* vg: movement of VG under the zero-crossing comparator over the window and the coarse rundown

* OUT is a bench source shaped like a 95 % conversion. VG is the bias block's own ladder and
* decoupling, loaded as in the core, so it moves only through the comparator on it.
.param vgn={0.2*vdd}
.param vfs=0.47

* ---- devices under test
xbias VDDA 0 VDDA VDDA IB VCAS VG kiestep_bias
xczc VDDA 0 OUT VG cclk CZC IB kiestep_comp
xbczc CZCB CZC VDD 0 sg13g2_buf_1

* ---- wire loads as in the core
cwout OUT 0 60f
cwvg VG 0 80f
cwcclk cclk 0 20f

* ---- supplies
vdda VDDA 0 {vdd}
vddl VDD 0 {vdd}

* ---- clock and its gating, as in the core
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk_r 50
xclkbuf CLK clk_r VDD 0 sg13g2_buf_4
xiclk clkb CLK VDD 0 sg13g2_inv_1
xncl cclk clkb CMPEN VDD 0 sg13g2_nand2_2

* ---- CMPEN over the check, coarse and fine
vcmpen CMPEN 0 pwl(0 0 1100.1n 0 1100.15n {vdd} 1320.1n {vdd} 1320.15n 0)

* ---- OUT
* window from 100 ns, 14 coarse steps of 31 mV from 1110 ns, then 1 mV a cycle in fine
vout nout 0 pwl(0 {vgn} 100n {vgn} 1100n {vgn+vfs} 1110n {vgn+vfs} 1250n {vgn+vfs-0.434}
+ 1320n {vgn+vfs-0.441})
xrout OUT nout 0 rppd w=1u l=1u

.save v(VG) v(OUT) v(CZC) v(VDDA)

.control
set num_threads=1
tran 100p 1330n

* ---- VG before the window and its furthest excursion to the end of coarse
* A measure that finds nothing keeps its old value, so each starts out of range.
let vg0 = -1
let vghi = -1
let vglo = -1
let vgend = -1
meas tran vg0 find v(VG) at=99n
meas tran vghi max v(VG) from=99n to=1250n
meas tran vglo min v(VG) from=99n to=1250n
meas tran vgend find v(VG) at=1250n
if vg0 < 0 or vghi < 0 or vglo < 0 or vgend < 0
  echo "vg: a VG measure found nothing"
  quit 1
end

* ---- the comparator must read OUT above VG in coarse, or it did not run
meas tran vsup avg v(VDDA) from=1n to=2n
let vh = 0.5*vsup
let czc_low = 1
meas tran czc_low min v(CZC) from=1116n to=1250n
if czc_low < vh
  echo "vg: the comparator read OUT below VG during coarse"
  quit 1
end

* ---- figures
let vg_move_mv = (vghi - vg0)*1e3
if (vg0 - vglo)*1e3 > vg_move_mv
  let vg_move_mv = (vg0 - vglo)*1e3
end
let vg_coarse_end_mv = (vgend - vg0)*1e3
echo "vg_move_mv = $&vg_move_mv"
echo "vg_coarse_end_mv = $&vg_coarse_end_mv"
.endc
.end
