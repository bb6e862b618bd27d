* compth bench: kiestep_compth offset, decision time, kickback charge and supply current
* INN is held by 1 pF (C_r) and nothing else, at the threshold's common mode VG + 75 mV.
* INP comes from a bench source through 10 kohm (about the integrator's closed-loop output impedance).
* CLK: bench pulse, 100 MHz, 100 ps edges, through a kit or2 (bench gate holding the comparator in
* reset while the input steps, as CMPEN gating does) and a kit buffer, to the comparator's CLK pin.
* Runs 1 to 9 find the sample's trip point by bisection: in each, INP stands still at INN plus an
* offset (vofs), the comparator is in reset from the operating point to 5 ns, decides on the CLK
* edge at 5 ns, and OUT is read at 7.5 ns; the next offset halves the interval that holds the
* trip, from +-16 mV to 1/16 mV. Run 10 steps the input 1 mV either side of that trip point for
* the decision times, then holds it 16 mV above for the kickback and the supply current.
* Run 10's schedule (T0 = 20 ns, T1 = T0 + 2 tr = 40 ns, CLK falls at 5 ns + k x 10 ns):
*   0..T1          INP = INN + vc - 1 mV, so OUT starts low as the +1 mV decision needs
*   T1..T1+40      held in reset, INP steps to INN + vc + 1 mV; decision at T1 + 45 ns: t_dec for +1 mV
*   T1+50..T1+90   held in reset, INP steps to INN + vc - 1 mV; decision at T1 + 95 ns: t_dec for -1 mV
*   T1+100..T1+220 INP = INN + vc + 16 mV; INN sampled at the end of reset 10 cycles apart: q_kick;
*                  supply current averaged over the same 10 cycles: iavg
* with vc the trip point from the bisection.
.param vinn={0.2*vdd + 0.075}
.param vc=0 vs=0 ku=1 tr=10n t0=20n
.param t1={t0 + 2*tr}
* decide = 1: runs 1 to 10; decide = 0: the bisection alone (runs 1 to 9), for the rows
* over mismatch samples, which read only the offset (signoff/kiestep.toml sets it there)
.param decide=1
.csparam decide={decide}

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
* HOLD also holds the reset at the operating point, where a deciding latch could settle balanced
* or decided and read the trip differently; it falls at 1 ns, inside the pulse's reset half.
vhold HOLD 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 {t1+0.5n} 0 {t1+0.6n} {vdd} {t1+40.5n} {vdd}
+ {t1+40.6n} 0 {t1+50.5n} 0 {t1+50.6n} {vdd} {t1+90.5n} {vdd} {t1+90.6n} 0)
xor CLKG CLKS HOLD VDD 0 sg13g2_or2_1
xbuf CLKP CLKG VDD 0 sg13g2_buf_1

* ---- INP: source through 10 kohm ----
vofs INPO 0 dc 0
vinp INPS INPO pwl(0 {vinn+vc-vs} {t0} {vinn+vc-vs} {t0+tr} {vinn+vc+ku*vs} {t1} {vinn+vc-vs}
+ {t1+0.5n} {vinn+vc-vs} {t1+0.6n} {vinn+vc+1m} {t1+50.5n} {vinn+vc+1m} {t1+50.6n} {vinn+vc-1m}
+ {t1+100.5n} {vinn+vc-1m} {t1+100.6n} {vinn+vc+16m})
rinp INPS INP 10k

* ---- INN: C_r, 1 pF held by nothing ----
cinn INN 0 1p
.ic v(INN)={vinn}

.save v(CLKP) v(OUT) v(INP) v(INN) v(VDDA) vdda#branch

.control
set num_threads=1

* ---- runs 1 to 9, the trip point by bisection
* Each run starts from its own operating point with INP still (INN held at its level by .ic), so
* the preamp has settled and no lag enters the reading. The trip is the mean of INP - INN (read
* just before the deciding CLK edge) over the two runs that bracket it, the last that read high
* and the last that read low; 9 runs leave them 1/16 mV apart. If every run reads the same way,
* the trip lies beyond +-16 mV and the bench fails. Values are kept as strings, since each run
* makes its own plot and a vector made in one is not seen from the next.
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
  meas tran vsup avg v(VDDA) from=1n to=2n
  meas tran vo find v(OUT) at=7.5n
  meas tran dp find v(INP) at=4.8n
  meas tran dn find v(INN) at=4.8n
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
end
if $nh = 0
  echo "error: OUT read low at every offset up to +16 mV (offset beyond +-16 mV?)"
  quit 1
end
if $nl = 0
  echo "error: OUT read high at every offset down to -16 mV (offset beyond +-16 mV?)"
  quit 1
end
let trip = 0.5*($dhs + $dls)
let vos_mv = trip*1e3

set vos_s = "$&vos_mv"
echo "vos_mv = $vos_s"

* Run 10 serves the rows judged on the nominal run; the mismatch rows of the offset
* (decide = 0) end here.
if decide > 0.5

* ---- run 10: decision times 1 mV either side of the trip point, then kickback and current
alterparam vc = $&trip
alterparam vs = 1m
alterparam ku = -1
reset
alter vofs dc = 0
tran 100p 260n
let t1s = 40n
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
echo "q_kick_fc = $&q_kick_fc"
echo "iavg_ua = $&iavg_ua"
echo "kick_pp_mv = $&kick_pp_mv"
end
.endc
.end
