* comp: kiestep_comp offset, decision time, input pair margin and supply current

.param vgn={0.2*vdd}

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

* ---- schedule, three runs of the same deck (T0 = 20 ns, T1 = T0 + 2 tr, CLK falls at 5 + 10k ns)
*   0..T0          INP = vc - vs, decisions low
*   T0..T0+tr      INP ramps vc - vs -> vc + vs: upward trip
*   T0+tr..T1      INP ramps back to vc - vs: downward trip; the trip = mean of the two (lag cancels)
*   T1..T1+40      held in reset, INP steps to vc + 1 mV; decision at T1 + 45 ns: t_dec for +1 mV
*   T1+50..T1+90   held in reset, INP steps to vc - 1 mV; decision at T1 + 95 ns: t_dec for -1 mV
*   T1+100..T1+210 INP = vc + 16 mV: supply current and kickback over 10 decisions
* run 1, coarse: vc 0, vs 18 mV, 3 mV a cycle; run 2, fine: vc the coarse trip, vs 3.5 mV,
* 0.5 mV a cycle, to T1; run 3: vc the fine trip, INP held at vc - 1 mV to T1 (ku -1, so OUT
* starts low as the +1 mV decision needs), then the steps.
.param vc=0 vs=18m ku=1 tr=120n t0=20n
.param t1={t0 + 2*tr}

* ---- clock and its gating, as in the core
* CMPEN holds the comparator in reset while the input steps.
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk_r 50
xclkbuf CLK clk_r VDD 0 sg13g2_buf_4
vcmpen CMPEN 0 pwl(0 {vdd} {t1+0.1n} {vdd} {t1+0.15n} 0 {t1+40.1n} 0 {t1+40.15n} {vdd}
+ {t1+50.1n} {vdd} {t1+50.15n} 0 {t1+90.1n} 0 {t1+90.15n} {vdd})
xiclk clkb CLK VDD 0 sg13g2_inv_1
xncl cclk clkb CMPEN VDD 0 sg13g2_nand2_2
cwcclk cclk 0 20f

* ---- INN, VG from a bench source on the decoupling
vinn ninn 0 {vgn}
xrinn INN ninn 0 rppd w=0.5u l=4u
xcinn INN 0 cap_cmim w=55u l=55u
cwvg INN 0 80f

* ---- INP, through about the integrator's closed-loop output impedance
vinp INPS 0 pwl(0 {vgn+vc-vs} {t0} {vgn+vc-vs} {t0+tr} {vgn+vc+ku*vs} {t1} {vgn+vc-vs}
+ {t1+0.5n} {vgn+vc-vs} {t1+0.6n} {vgn+vc+1m} {t1+50.5n} {vgn+vc+1m} {t1+50.6n} {vgn+vc-1m}
+ {t1+100.5n} {vgn+vc-1m} {t1+100.6n} {vgn+vc+16m})
rinp INPS INP 10k

.save v(cclk) v(OUT) v(INP) v(INN) v(VDDC) vddc#branch v(xdut.tail) v(xdut.pa) v(xdut.pb)
+ @n.xdut.xminp.nsg13_lv_pmos[vdss] @n.xdut.xminn.nsg13_lv_pmos[vdss]

.control
set num_threads=1

* ---- runs 1 and 2, the trip point from two ramps, coarse then fine
* The input is read just before the CLK edge of the first decision that flips OUT, ahead of that
* decision's kickback, less half a step. The preamp's lag cancels in the mean of the two ramps. A
* measure that finds nothing keeps its old value, so each starts out of range; a trip at the
* ramp's first decision may lie before the ramp, so it fails too.
* run 1's vc, vs, tr and t0, as the .param line gives them; kept as strings, since each run makes
* its own plot and a vector made in one is not seen from the next
set vcs = 0
set vss = 18m
set trs = 120n
set t0s = 20n
set pass = 1
repeat 2
  let tend = $t0s + 2*$trs
  tran 100p $&tend
  meas tran vsup avg v(VDDC) from=1n to=2n
  let vhalf = 0.5*vsup
  let tup = 1
  let tdw = 1
  let tdu = $t0s + 10n
  let tdd = $t0s + $trs + 10n
  meas tran tup when v(OUT)=$&vhalf rise=1 td=$&tdu
  meas tran tdw when v(OUT)=$&vhalf fall=1 td=$&tdd
  if tup > $t0s + $trs
    echo "comp: no upward trip within the upward ramp, the offset may be beyond 14 mV"
    quit 1
  end
  if tdw > tend
    echo "comp: no downward trip within the downward ramp, the offset may be beyond 14 mV"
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
  let half = $vss*10n/$trs
  let dup = dupp - dupn
  let ddw = ddwp - ddwn
  let trip = 0.5*((dup - half) + (ddw + half))
  let lag = 0.5*((dup - half) - (ddw + half))
  if $pass eq 1
    * the fine ramp, 0.5 mV a cycle about the coarse trip
    set vcs = "$&trip"
    set vss = 3.5m
    set trs = 140n
    alterparam vc = $vcs
    alterparam vs = $vss
    alterparam tr = $trs
    reset
  end
  set pass = 2
end
let vos_mv = trip*1e3
let lag_mv = lag*1e3

* input pair margin at the fine upward trip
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

* ---- run 3, decision times 1 mV either side of the trip point, then current and kickback
* each run makes its own plot, so the figures so far are kept in variables
set vos_s = "$&vos_mv"
set lag_s = "$&lag_mv"
set margin_s = "$&pair_margin_mv"
set cm_s = "$&preamp_cm_mv"
alterparam vc = $&trip
alterparam vs = 1m
alterparam ku = -1
alterparam tr = 10n
reset
let tstop = $t0s + 230n
tran 100p $&tstop
let t1s = $t0s + 20n
meas tran vsup2 avg v(VDDC) from=1n to=2n
let vhalf = 0.5*vsup2
let vhi = 0.9*vsup2
let vlo = 0.1*vsup2
let tcp2 = 0
let top2 = 1
let tcn2 = 0
let ton2 = 1
let tdp0 = t1s + 44n
let tdn0 = t1s + 94n
meas tran tcp2 when v(cclk)=$&vhalf fall=1 td=$&tdp0
meas tran top2 when v(OUT)=$&vhi rise=1 td=$&tdp0
meas tran tcn2 when v(cclk)=$&vhalf fall=1 td=$&tdn0
meas tran ton2 when v(OUT)=$&vlo fall=1 td=$&tdn0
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

* peak kickback on INN over the last 10 decisions, for information
let tk0 = t1s + 110n
let tk1 = t1s + 210n
meas tran vkmax max v(INN) from=$&tk0 to=$&tk1
meas tran vkmin min v(INN) from=$&tk0 to=$&tk1
let kick_pp_mv = (vkmax - vkmin)*1e3
* supply current over those 10 decisions
meas tran idd avg vddc#branch from=$&tk0 to=$&tk1
let iavg_ua = -idd*1e6

* ---- figures
echo "t_dec_ns = $&t_dec_ns"
echo "t_dec_pos_ns = $&tdp"
echo "t_dec_neg_ns = $&tdn"
echo "vos_mv = $vos_s"
echo "lag_mv = $lag_s"
echo "iavg_ua = $&iavg_ua"
echo "kick_pp_mv = $&kick_pp_mv"
echo "pair_margin_mv = $margin_s"
echo "preamp_cm_mv = $cm_s"
.endc
.end
