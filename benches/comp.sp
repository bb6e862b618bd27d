* comp: kiestep_comp offset, decision time, input pair margin and supply current

.param vgn={0.2*vdd}
.param vtrip=0

* ---- device under test
xdut VDDC 0 INP INN cclk OUT IB kiestep_comp
xload OUTB OUT VDD 0 sg13g2_buf_1

* ---- supplies, VDDC for the comparator alone
vdda VDDA 0 {vdd}
vddc VDDC 0 {vdd}
vddl VDD  0 {vdd}

* ---- bias, as in the core
* IB is IBN3, the other outputs sink from VDDA
xbias VDDA 0 VDDA VDDA IB VCAS VGB kiestep_bias

* ---- clock and its gating, as in the core
* CMPEN holds the comparator in reset while the input steps.
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk_r 50
xclkbuf CLK clk_r VDD 0 sg13g2_buf_4
vcmpen CMPEN 0 pwl(0 {vdd} 40.1n {vdd} 40.15n 0 80.1n 0 80.15n {vdd} 90.1n {vdd} 90.15n 0
+ 130.1n 0 130.15n {vdd})
xiclk clkb CLK VDD 0 sg13g2_inv_1
xncl cclk clkb CMPEN VDD 0 sg13g2_nand2_2
cwcclk cclk 0 20f

* ---- INN, VG from a bench source on the decoupling
vinn ninn 0 {vgn}
xrinn INN ninn 0 rppd w=0.5u l=4u
xcinn INN 0 cap_cmim w=55u l=55u
cwvg INN 0 80f

* ---- INP, through about the integrator's closed-loop output impedance
* below, at, and above the trip point, then ramps up and down across INN
vinp INPS 0 pwl(0 {vgn+vtrip-1m} 40.5n {vgn+vtrip-1m} 40.6n {vgn+vtrip+1m} 90.5n {vgn+vtrip+1m}
+ 90.6n {vgn+vtrip-1m} 140n {vgn+vtrip-1m} 140.1n {vgn-15m} 740n {vgn+15m} 1340n {vgn-15m}
+ 1340.5n {vgn-15m} 1340.6n {vgn+16m})
rinp INPS INP 10k

.save v(cclk) v(OUT) v(INP) v(INN) v(VDDC) vddc#branch v(xdut.tail) v(xdut.pa) v(xdut.pb)
+ @n.xdut.xminp.nsg13_lv_pmos[vdss] @n.xdut.xminn.nsg13_lv_pmos[vdss]

.control
set num_threads=1

* ---- run 1, the trip point from the two ramps
tran 100p 1510n
meas tran vsup avg v(VDDC) from=1n to=2n
let vhalf = 0.5*vsup
let vhi = 0.9*vsup
let vlo = 0.1*vsup
* The input is read just before the CLK edge of the first decision that flips OUT, ahead of that
* decision's kickback. The preamp's lag cancels in the mean of the two ramps. A measure that finds
* nothing keeps its old value, so each starts out of range.
let tup = 1
let tdw = 1
meas tran tup when v(OUT)=$&vhalf rise=1 td=141n
meas tran tdw when v(OUT)=$&vhalf fall=1 td=741n
if tup > 740n
  echo "comp: no upward trip within the upward ramp, the offset may be beyond 15 mV"
  quit 1
end
if tdw > 1340n
  echo "comp: no downward trip within the downward ramp, the offset may be beyond 15 mV"
  quit 1
end
let tupw = tup - 10n
let tdww = tdw - 10n
meas tran tcu when v(cclk)=$&vhalf fall=1 td=$&tupw
meas tran tcd when v(cclk)=$&vhalf fall=1 td=$&tdww
let tsu = tcu - 0.2n
let tsd = tcd - 0.2n
meas tran dupp find v(INP) at=$&tsu
meas tran dupn find v(INN) at=$&tsu
meas tran ddwp find v(INP) at=$&tsd
meas tran ddwn find v(INN) at=$&tsd
let dup = dupp - dupn
let ddw = ddwp - ddwn
let vos_mv = 0.5*((dup - 0.25m) + (ddw + 0.25m))*1e3
let lag_mv = 0.5*((dup - 0.25m) - (ddw + 0.25m))*1e3

* input pair margin at the upward trip
* Vsd less the model's vdss, the smaller of the two devices
let vsdp = v(xdut.tail) - v(xdut.pa) - @n.xdut.xminp.nsg13_lv_pmos[vdss]
let vsdn = v(xdut.tail) - v(xdut.pb) - @n.xdut.xminn.nsg13_lv_pmos[vdss]
meas tran marp find vsdp at=$&tsu
meas tran marn find vsdn at=$&tsu
meas tran vcm_p find v(xdut.pa) at=$&tsu
meas tran vcm_n find v(xdut.pb) at=$&tsu
let pair_margin_mv = marp*1e3
if marn < marp
  let pair_margin_mv = marn*1e3
end
let preamp_cm_mv = 0.5*(vcm_p + vcm_n)*1e3

* peak kickback on INN, for information
meas tran vkmax max v(INN) from=1400n to=1500n
meas tran vkmin min v(INN) from=1400n to=1500n
let kick_pp_mv = (vkmax - vkmin)*1e3
* supply current over 10 decisions
meas tran idd avg vddc#branch from=1400n to=1500n
let iavg_ua = -idd*1e6

* ---- run 2, decision times 1 mV either side of the trip point
* each run makes its own plot, so run 1's figures are kept in variables
let trip_v = vos_mv*1e-3
set vos_s = "$&vos_mv"
set lag_s = "$&lag_mv"
set iavg_s = "$&iavg_ua"
set kickpp_s = "$&kick_pp_mv"
set margin_s = "$&pair_margin_mv"
set cm_s = "$&preamp_cm_mv"
alterparam vtrip = $&trip_v
reset
tran 100p 140n
meas tran vsup2 avg v(VDDC) from=1n to=2n
let vhalf = 0.5*vsup2
let vhi = 0.9*vsup2
let vlo = 0.1*vsup2
let tcp2 = 0
let top2 = 1
let tcn2 = 0
let ton2 = 1
meas tran tcp2 when v(cclk)=$&vhalf fall=1 td=84n
meas tran top2 when v(OUT)=$&vhi rise=1 td=84n
meas tran tcn2 when v(cclk)=$&vhalf fall=1 td=134n
meas tran ton2 when v(OUT)=$&vlo fall=1 td=134n
let tdp = (top2 - tcp2)*1e9
let tdn = (ton2 - tcn2)*1e9

* a decision later than the next CLK rising edge is a failure, not a figure
if tdp > 4.9
  echo "comp: the +1 mV decision did not settle before the next reset"
  quit 1
end
if tdn > 4.9
  echo "comp: the -1 mV decision did not settle before the next reset"
  quit 1
end
let t_dec_ns = tdp
if tdn > tdp
  let t_dec_ns = tdn
end

* ---- figures
echo "t_dec_ns = $&t_dec_ns"
echo "t_dec_pos_ns = $&tdp"
echo "t_dec_neg_ns = $&tdn"
echo "vos_mv = $vos_s"
echo "lag_mv = $lag_s"
echo "iavg_ua = $iavg_s"
echo "kick_pp_mv = $kickpp_s"
echo "pair_margin_mv = $margin_s"
echo "preamp_cm_mv = $cm_s"
.endc
.end
