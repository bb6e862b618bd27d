* compth bench: kiestep_compth offset, decision time, kickback charge and supply current
* INN is held by 1 pF (C_r) and nothing else, at the threshold's common mode VG + 75 mV.
* INP comes from a bench source through 10 kohm (about the integrator's closed-loop output impedance).
* CLK: bench pulse, 100 MHz, 100 ps edges, through a kit or2 (bench gate holding the comparator in
* reset while the input steps, as CMPEN gating does) and a kit buffer, to the comparator's CLK pin.
* The first run finds the sample's own trip point from two ramps; the second, 140 ns long, steps
* the input 1 mV either side of that trip point for the decision times.
* Schedule (CLK falls at 5 ns + k x 10 ns):
*   0..40 ns      INP = trip - 1 mV, decisions 0
*   40..80 ns     held in reset, INP steps to trip + 1 mV; decision at 85 ns: t_dec for +1 mV
*   90..130 ns    held in reset, INP steps to trip - 1 mV; decision at 135 ns: t_dec for -1 mV
*   140..740 ns   INP ramps INN - 15 mV -> INN + 15 mV (0.5 mV a cycle): upward trip
*   740..1340 ns  INP ramps back to INN - 15 mV: downward trip; vos = mean of the two (lag cancels)
*   1340..1510 ns INP = INN + 16 mV; INN sampled at the end of reset in cycles 140 and 150: q_kick;
*                 supply current averaged over the same 10 cycles: iavg
.param vinn={0.2*vdd + 0.075}
.param vtrip=0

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
vhold HOLD 0 pwl(0 0 40.5n 0 40.6n {vdd} 80.5n {vdd} 80.6n 0 90.5n 0 90.6n {vdd} 130.5n {vdd} 130.6n 0)
xor CLKG CLKS HOLD VDD 0 sg13g2_or2_1
xbuf CLKP CLKG VDD 0 sg13g2_buf_1

* ---- INP: source through 10 kohm ----
vinp INPS 0 pwl(0 {vinn+vtrip-1m} 40.5n {vinn+vtrip-1m} 40.6n {vinn+vtrip+1m} 90.5n {vinn+vtrip+1m}
+ 90.6n {vinn+vtrip-1m} 140n {vinn+vtrip-1m} 140.1n {vinn-15m} 740n {vinn+15m} 1340n {vinn-15m}
+ 1340.5n {vinn-15m} 1340.6n {vinn+16m})
rinp INPS INP 10k

* ---- INN: C_r, 1 pF held by nothing ----
cinn INN 0 1p
.ic v(INN)={vinn}

.save v(CLKP) v(OUT) v(INP) v(INN) v(VDDA) vdda#branch

.control
set num_threads=1

* ---- run 1: the trip point from the two ramps
tran 100p 1510n
meas tran vsup avg v(VDDA) from=1n to=2n
let vhalf = 0.5*vsup
let vhi = 0.9*vsup
let vlo = 0.1*vsup
* input just before the CLK edge of the first decision of each ramp that flips OUT (before that
* decision's kickback), less half a step; the preamp's lag cancels in the mean
* a measure that finds nothing keeps its old value, so each starts out of range
let tup = 1
let tdw = 1
meas tran tup when v(OUT)=$&vhalf rise=1 td=141n
meas tran tdw when v(OUT)=$&vhalf fall=1 td=741n
if tup > 740n
  echo "error: no upward trip within the upward ramp (offset beyond +-15 mV?)"
  quit 1
end
if tdw > 1340n
  echo "error: no downward trip within the downward ramp (offset beyond +-15 mV?)"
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
let dup = dupp - dupn
let ddw = ddwp - ddwn
let vos_mv = 0.5*((dup - 0.25m) + (ddw + 0.25m))*1e3
let lag_mv = 0.5*((dup - 0.25m) - (ddw + 0.25m))*1e3
* kickback: net charge per cycle left on the 1 pF INN, same phase 10 cycles apart
meas tran vk1 find v(INN) at=1404.8n
meas tran vk2 find v(INN) at=1504.8n
* peak kickback on INN in that window, for information (it returns at the next reset edge)
meas tran vkmax max v(INN) from=1400n to=1500n
meas tran vkmin min v(INN) from=1400n to=1500n
let kick_pp_mv = (vkmax - vkmin)*1e3
let q_kick_fc = 1e-12*(vk2 - vk1)/10*1e15
* average supply current over those 10 cycles
meas tran idd avg vdda#branch from=1400n to=1500n
let iavg_ua = -idd*1e6

* ---- run 2: decision times 1 mV either side of the trip point
* each run makes its own plot, so run 1's figures are kept in variables
let trip_v = vos_mv*1e-3
set vos_s = "$&vos_mv"
set lag_s = "$&lag_mv"
set kick_s = "$&q_kick_fc"
set iavg_s = "$&iavg_ua"
set kickpp_s = "$&kick_pp_mv"
alterparam vtrip = $&trip_v
reset
tran 100p 140n
meas tran vsup2 avg v(VDDA) from=1n to=2n
let vhalf = 0.5*vsup2
let vhi = 0.9*vsup2
let vlo = 0.1*vsup2
let tcp2 = 0
let top2 = 1
let tcn2 = 0
let ton2 = 1
meas tran tcp2 when v(CLKP)=$&vhalf fall=1 td=84n
meas tran top2 when v(OUT)=$&vhi rise=1 td=84n
meas tran tcn2 when v(CLKP)=$&vhalf fall=1 td=134n
meas tran ton2 when v(OUT)=$&vlo fall=1 td=134n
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

echo "t_dec_ns = $&t_dec_ns"
echo "t_dec_pos_ns = $&tdp"
echo "t_dec_neg_ns = $&tdn"
echo "vos_mv = $vos_s"
echo "lag_mv = $lag_s"
echo "q_kick_fc = $kick_s"
echo "iavg_ua = $iavg_s"
echo "kick_pp_mv = $kickpp_s"
.endc
.end
