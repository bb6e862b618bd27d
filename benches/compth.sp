* compth bench: kiestep_compth offset, decision time, kickback charge and supply current
* INN is held by 1 pF (C_r) and nothing else, at the threshold's common mode VG + 75 mV.
* INP comes from a bench source through 10 kohm (about the integrator's closed-loop output impedance).
* CLK: bench pulse, 100 MHz, 100 ps edges, through a kit or2 (bench gate holding the comparator in
* reset while the input steps, as CMPEN gating does) and a kit buffer, to the comparator's CLK pin.
* Three runs of the same deck. Run 1 finds the sample's trip point from two coarse ramps (3 mV a
* cycle), run 2 from two fine ramps about it (0.5 mV a cycle); run 3 steps the input 1 mV either
* side of that trip point for the decision times, then holds it 16 mV above for the kickback and
* the supply current.
* Schedule (T0 = 20 ns, T1 = T0 + 2 tr, CLK falls at 5 ns + k x 10 ns):
*   0..T0          INP = INN + vc - vs, decisions 0
*   T0..T0+tr      INP ramps to INN + vc + vs: upward trip
*   T0+tr..T1      INP ramps back to INN + vc - vs: downward trip; vos = mean of the two (lag cancels)
*   T1..T1+40      held in reset, INP steps to INN + vc + 1 mV; decision at T1 + 45 ns: t_dec for +1 mV
*   T1+50..T1+90   held in reset, INP steps to INN + vc - 1 mV; decision at T1 + 95 ns: t_dec for -1 mV
*   T1+100..T1+220 INP = INN + vc + 16 mV; INN sampled at the end of reset 10 cycles apart: q_kick;
*                  supply current averaged over the same 10 cycles: iavg
* run 1: vc 0, vs 18 mV, tr 120 ns, to T1; run 2: vc the coarse trip, vs 3.5 mV, tr 140 ns, to T1;
* run 3: vc the fine trip, INP held at vc - 1 mV to T1 (ku -1, tr 10 ns), to T1 + 220 ns.
.param vinn={0.2*vdd + 0.075}
.param vc=0 vs=18m ku=1 tr=120n t0=20n
.param t1={t0 + 2*tr}

* ---- device under test ----
xdut VDDA 0 INP INN CLKP OUT IB kiestep_compth
* OUT drives one kit buffer input, as in the macro
xload OUTB OUT VDD 0 sg13g2_buf_1

* supplies: VDDA feeds the comparator alone, so its current is the comparator's
vdda VDDA 0 {vdd}
vddl VDD  0 {vdd}

* ---- IB from the bias block's IBN2, as in the core; the other outputs sink from VDDB ----
vddb VDDB 0 {vdd}
xbias VDDB 0 VDDB IB VDDB VCAS VGB kiestep_bias

* ---- clock: pulse -> or2 (reset hold) -> buf_1 -> CLKP ----
vclk CLKS 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
vhold HOLD 0 pwl(0 0 {t1+0.5n} 0 {t1+0.6n} {vdd} {t1+40.5n} {vdd} {t1+40.6n} 0 {t1+50.5n} 0
+ {t1+50.6n} {vdd} {t1+90.5n} {vdd} {t1+90.6n} 0)
xor CLKG CLKS HOLD VDD 0 sg13g2_or2_1
xbuf CLKP CLKG VDD 0 sg13g2_buf_1

* ---- INP: source through 10 kohm ----
vinp INPS 0 pwl(0 {vinn+vc-vs} {t0} {vinn+vc-vs} {t0+tr} {vinn+vc+ku*vs} {t1} {vinn+vc-vs}
+ {t1+0.5n} {vinn+vc-vs} {t1+0.6n} {vinn+vc+1m} {t1+50.5n} {vinn+vc+1m} {t1+50.6n} {vinn+vc-1m}
+ {t1+100.5n} {vinn+vc-1m} {t1+100.6n} {vinn+vc+16m})
rinp INPS INP 10k

* ---- INN: C_r, 1 pF held by nothing ----
cinn INN 0 1p
.ic v(INN)={vinn}

.save v(CLKP) v(OUT) v(INP) v(INN) v(VDDA) vdda#branch

.control
set num_threads=1

* ---- runs 1 and 2, the trip point from two ramps, coarse then fine
* input just before the CLK edge of the first decision of each ramp that flips OUT (before that
* decision's kickback), less half a step; the preamp's lag cancels in the mean. A measure that
* finds nothing keeps its old value, so each starts out of range; a trip at the ramp's first
* decision may lie before the ramp, so it fails too.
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
  meas tran vsup avg v(VDDA) from=1n to=2n
  let vhalf = 0.5*vsup
  let tup = 1
  let tdw = 1
  let tdu = $t0s + 10n
  let tdd = $t0s + $trs + 10n
  meas tran tup when v(OUT)=$&vhalf rise=1 td=$&tdu
  meas tran tdw when v(OUT)=$&vhalf fall=1 td=$&tdd
  if tup > $t0s + $trs
    echo "error: no upward trip within the upward ramp (offset beyond +-14 mV?)"
    quit 1
  end
  if tdw > tend
    echo "error: no downward trip within the downward ramp (offset beyond +-14 mV?)"
    quit 1
  end
  let tupw = tup - 10n
  let tdww = tdw - 10n
  meas tran tcu when v(CLKP)=$&vhalf fall=1 td=$&tupw
  meas tran tcd when v(CLKP)=$&vhalf fall=1 td=$&tdww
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

* ---- run 3: decision times 1 mV either side of the trip point, then kickback and current
* each run makes its own plot, so the figures so far are kept in variables
set vos_s = "$&vos_mv"
set lag_s = "$&lag_mv"
alterparam vc = $&trip
alterparam vs = 1m
alterparam ku = -1
alterparam tr = 10n
reset
let tstop = $t0s + 240n
tran 100p $&tstop
let t1s = $t0s + 20n
meas tran vsup2 avg v(VDDA) from=1n to=2n
let vhalf = 0.5*vsup2
let vhi = 0.9*vsup2
let vlo = 0.1*vsup2
let tcp2 = 0
let top2 = 1
let tcn2 = 0
let ton2 = 1
let tdp0 = t1s + 44n
let tdn0 = t1s + 94n
meas tran tcp2 when v(CLKP)=$&vhalf fall=1 td=$&tdp0
meas tran top2 when v(OUT)=$&vhi rise=1 td=$&tdp0
meas tran tcn2 when v(CLKP)=$&vhalf fall=1 td=$&tdn0
meas tran ton2 when v(OUT)=$&vlo fall=1 td=$&tdn0
let tdp = (top2 - tcp2)*1e9
let tdn = (ton2 - tcn2)*1e9
* a decision later than the next CLK rising edge is a failure, not a figure
if tdp > 4.9
  echo "error: +1 mV decision not settled before the next reset"
  quit 1
end
if tdn > 4.9
  echo "error: -1 mV decision not settled before the next reset"
  quit 1
end
let t_dec_ns = tdp
if tdn > tdp
  let t_dec_ns = tdn
end

* kickback: net charge per cycle left on the 1 pF INN, same phase 10 cycles apart
let tk1 = t1s + 114.8n
let tk2 = t1s + 214.8n
meas tran vk1 find v(INN) at=$&tk1
meas tran vk2 find v(INN) at=$&tk2
* peak kickback on INN in that window, for information (it returns at the next reset edge)
let tw0 = t1s + 110n
let tw1 = t1s + 210n
meas tran vkmax max v(INN) from=$&tw0 to=$&tw1
meas tran vkmin min v(INN) from=$&tw0 to=$&tw1
let kick_pp_mv = (vkmax - vkmin)*1e3
let q_kick_fc = 1e-12*(vk2 - vk1)/10*1e15
* average supply current over those 10 cycles
meas tran idd avg vdda#branch from=$&tw0 to=$&tw1
let iavg_ua = -idd*1e6

echo "t_dec_ns = $&t_dec_ns"
echo "t_dec_pos_ns = $&tdp"
echo "t_dec_neg_ns = $&tdn"
echo "vos_mv = $vos_s"
echo "lag_mv = $lag_s"
echo "q_kick_fc = $&q_kick_fc"
echo "iavg_ua = $&iavg_ua"
echo "kick_pp_mv = $&kick_pp_mv"
.endc
.end
