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

* ---- schedule
* Runs 1 to 9 find the sample's trip point by bisection: in each, INP stands still at VG plus an
* offset (vofs), the comparator is in reset from the operating point to 5 ns, decides on the CLK
* edge at 5 ns, and OUT is read at 7.5 ns; the next offset halves the interval that holds the
* trip, from +-16 mV to 1/16 mV. Run 10 (T0 = 20 ns, T1 = T0 + 2 tr, CLK falls at 5 + 10k ns):
*   0..T1          INP = vc - 1 mV, so OUT starts low as the +1 mV decision needs
*   T1..T1+40      held in reset, INP steps to vc + 1 mV; decision at T1 + 45 ns: t_dec for +1 mV
*   T1+50..T1+90   held in reset, INP steps to vc - 1 mV; decision at T1 + 95 ns: t_dec for -1 mV
*   T1+100..T1+210 INP = vc + 16 mV: supply current and kickback over 10 decisions
* with vc the trip point from the bisection.
.param vc=0 vs=0 ku=1 tr=10n t0=20n
.param t1={t0 + 2*tr}
* decide = 1: runs 1 to 10; decide = 0: the bisection alone (runs 1 to 9), for the rows
* over mismatch samples, which read only the offset (signoff/kiestep.toml sets it there)
.param decide=1
.csparam decide={decide}

* ---- clock and its gating, as in the core
* CMPEN holds the comparator in reset while the input steps.
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk_r 50
xclkbuf CLK clk_r VDD 0 sg13g2_buf_4
* CMPEN also holds the reset at the operating point: with the latch deciding there, the operating
* point could be a balanced latch or a decided one, and each read the trip differently (by up to
* 0.25 mV at fast, doc/runs/ci_time.md). It rises at 1 ns, inside CLK's reset half.
vcmpen CMPEN 0 pwl(0 0 1n 0 1.05n {vdd} {t1+0.1n} {vdd} {t1+0.15n} 0 {t1+40.1n} 0 {t1+40.15n} {vdd}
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
vofs INPO 0 dc 0
vinp INPS INPO pwl(0 {vgn+vc-vs} {t0} {vgn+vc-vs} {t0+tr} {vgn+vc+ku*vs} {t1} {vgn+vc-vs}
+ {t1+0.5n} {vgn+vc-vs} {t1+0.6n} {vgn+vc+1m} {t1+50.5n} {vgn+vc+1m} {t1+50.6n} {vgn+vc-1m}
+ {t1+100.5n} {vgn+vc-1m} {t1+100.6n} {vgn+vc+16m})
rinp INPS INP 10k

.save v(cclk) v(OUT) v(INP) v(INN) v(VDDC) vddc#branch v(xdut.tail) v(xdut.pa) v(xdut.pb)
+ @n.xdut.xminp.nsg13_lv_pmos[vdss] @n.xdut.xminn.nsg13_lv_pmos[vdss]

.control
set num_threads=1

* ---- runs 1 to 9, the trip point by bisection
* Each run starts from its own operating point with INP still, so the preamp has settled and no
* lag enters the reading. The trip is the mean of INP - INN (read just before the deciding CLK
* edge) over the two runs that bracket it, the last that read high and the last that read low;
* 9 runs leave them 1/16 mV apart. If every run reads the same way, the trip lies beyond
* +-16 mV and the bench fails. Values are kept as strings, since each run makes its own plot and
* a vector made in one is not seen from the next.
set los = -16m
set his = 16m
set dhs = 0
set dls = 0
set nh = 0
set nl = 0
repeat 9
  let mid = 0.5*($los + $his)
  alter vofs dc = $&mid
  tran 100p 8n
  meas tran vsup avg v(VDDC) from=1n to=2n
  meas tran vo find v(OUT) at=7.5n
  meas tran dp find v(INP) at=4.8n
  meas tran dn find v(INN) at=4.8n
  let vsdp = v(xdut.tail) - v(xdut.pa) - @n.xdut.xminp.nsg13_lv_pmos[vdss]
  let vsdn = v(xdut.tail) - v(xdut.pb) - @n.xdut.xminn.nsg13_lv_pmos[vdss]
  meas tran marp find vsdp at=4.8n
  meas tran marn find vsdn at=4.8n
  meas tran vcm_p find v(xdut.pa) at=4.8n
  meas tran vcm_n find v(xdut.pb) at=4.8n
  let d = dp - dn
  if vo > 0.5*vsup
    set his = "$&mid"
    set dhs = "$&d"
    let nh = $nh + 1
    set nh = "$&nh"
  else
    set los = "$&mid"
    set dls = "$&d"
    let nl = $nl + 1
    set nl = "$&nl"
  end
  * input pair margin at the trip (kept from the last run): Vsd less the model's vdss, the
  * smaller device
  let pair_margin_mv = marp*1e3
  if marn < marp
    let pair_margin_mv = marn*1e3
  end
  let preamp_cm_mv = 0.5*(vcm_p + vcm_n)*1e3
  set margin_s = "$&pair_margin_mv"
  set cm_s = "$&preamp_cm_mv"
end
if $nh = 0
  echo "comp: OUT read low at every offset up to +16 mV, the offset may be beyond 16 mV"
  quit 1
end
if $nl = 0
  echo "comp: OUT read high at every offset down to -16 mV, the offset may be beyond 16 mV"
  quit 1
end
let trip = 0.5*($dhs + $dls)
let vos_mv = trip*1e3

set vos_s = "$&vos_mv"
echo "vos_mv = $vos_s"
echo "pair_margin_mv = $margin_s"
echo "preamp_cm_mv = $cm_s"

* Run 10 serves the rows judged on the nominal run; the mismatch rows of the offset
* (decide = 0) end here.
if decide > 0.5

* ---- run 10, decision times 1 mV either side of the trip point, then current and kickback
alterparam vc = $&trip
alterparam vs = 1m
alterparam ku = -1
reset
alter vofs dc = 0
tran 100p 250n
let t1s = 40n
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
echo "iavg_ua = $&iavg_ua"
echo "kick_pp_mv = $&kick_pp_mv"
end
.endc
.end
