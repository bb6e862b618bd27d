Kiestep integrator loop gain by Tian's method, reset and integrate
* Tian's two-injection form: a series 0 V AC voltage injection (vinj*) and a shunt 1 A AC current
* injection (iinj*) at one break point, the integrator's output VO -> OUT (the cell's output
* resistor XRB lies across the break; a resistor across an ideal voltage source changes no node
* voltage, and carries no current in the current run, so the break is exact).
*   run 1 (vinj = 1): Tv = -v(VO) / v(OUT)
*   run 2 (iinj = 1 into VO): Ti = i(into VO side) / i(into OUT side)
*   T = (Tv Ti - 1) / (Tv + Ti + 2)
* Two instances: xr in reset (RST = 1, beta = 1 through the reset switch), xi integrating
* (RST = 0, WIN = 1, C the feedback). Loads are estimates standing in for the neighbours.

* ---------------- reset configuration ----------------
vddr VDDR 0 {vdd}
* VG: the bias block's rhigh ladder, Thevenin estimate 100 kohm, with its 2 pF MIM decoupling
vvgr VGSR 0 {0.2*vdd}
rvgr VGSR VGR 100k
cvgr VGR 0 2p
* IB: the bias block's 10 uA NMOS sink; 2 Mohm stands in for its output resistance
ibr IBR 0 10u
ribr IBR 0 2meg
* RST and WIN from kit buffer cells: about 2 kohm drive
vrstr RSTSR 0 {vdd}
rrstr RSTSR RSTR 2k
vwinr WINSR 0 0
rwinr WINSR WINR 2k
* IIN: the sense mirror sinks 1 uA (mid-scale); 20 Mohm its output resistance; 0.3 pF pin and drain
iinr IINR 0 1u
rinr IINR 0 20meg
cinr IINR 0 0.3p
* X: source-array and steering drains, estimate 1.2 pF; OUT: two comparator inputs, 50 fF each
cxr XR 0 1.2p
coutr OUTR 0 100f
xr VDDR 0 XR OUTR VGR IBR RSTR IINR WINR kiestep_integ
vinjr OUTR xr.vo dc 0 ac 1
iinjr 0 xr.vo dc 0 ac 0

* ---------------- integrate configuration ----------------
vddi VDDI 0 {vdd}
vvgi VGSI 0 {0.2*vdd}
rvgi VGSI VGI 100k
cvgi VGI 0 2p
ibi IBI 0 10u
ribi IBI 0 2meg
vrsti RSTSI 0 0
rrsti RSTSI RSTI 2k
vwini WINSI 0 {vdd}
rwini WINSI WINI 2k
* operating point only: 10 Mohm from OUT to X gives the open integrator a DC level; 55 nA sunk
* at IIN then puts OUT at VG + 0.55 V, the top of the swing (55 nA outweighs the X leakage at
* 105 C). Its pole with C (4 kHz) lies four decades below the crossover.
rdci OUTI XI 10meg
iini IINI 0 55n
cini IINI 0 0.3p
cxi XI 0 1.2p
couti OUTI 0 100f
xi VDDI 0 XI OUTI VGI IBI RSTI IINI WINI kiestep_integ
vinji OUTI xi.vo dc 0 ac 1
iinji 0 xi.vo dc 0 ac 0

.save i(vddr) v(outr) v(xr.vo) i(vinjr) v(outi) v(xi.vo) i(vinji) v(xr) v(xi) v(vgr)

.control
set num_threads=1
op
let idd = -i(vddr)*1e6
set idd_ua = "$&idd"
let vout_r = v(outr)
let vout_i = v(outi)
let vx_i = v(xi)
let vg_r = v(vgr)
echo "info: reset OUT = $&vout_r V, VG = $&vg_r V; integrate OUT = $&vout_i V, X = $&vx_i V"
ac dec 20 1 10g
alter @vinjr[acmag]=0
alter @vinji[acmag]=0
alter @iinjr[acmag]=1
alter @iinji[acmag]=1
ac dec 20 1 10g
let tvr = -ac1.v(xr.vo)/ac1.v(outr)
let tvi = -ac1.v(xi.vo)/ac1.v(outi)
let tir = (1 + i(vinjr))/(-i(vinjr))
let tii = (1 + i(vinji))/(-i(vinji))
let tr = (tvr*tir - 1)/(tvr + tir + 2)
let ti = (tvi*tii - 1)/(tvi + tii + 2)
let f = real(frequency)
let n = length(f)

* phase margin at every unity crossing of |T| (log-frequency interpolation); the smallest counts
let magr = mag(tr)
let phr = cph(tr)*180/pi
let magi = mag(ti)
let phi = cph(ti)*180/pi
let res = vector(6)
* res: [0] pm reset, [1] crossings reset, [2] f reset, [3] pm integ, [4] crossings integ, [5] f integ
let res[0] = 1e9
let res[3] = 1e9
let cfg = 0
while cfg lt 2
  if cfg = 0
    let m = magr
    let p = phr
  else
    let m = magi
    let p = phi
  end
  let k = 1
  let fc1 = 0
  while k lt n
    let a = m[k-1]
    let b = m[k]
    if (a - 1)*(b - 1) le 0
      if a ne b
        let fr = ln(a)/(ln(a) - ln(b))
        let fc = f[k-1]*exp(fr*ln(f[k]/f[k-1]))
        let pc = p[k-1] + fr*(p[k] - p[k-1])
        let pmk = 180 + pc
        if pmk lt res[3*cfg]
          let res[3*cfg] = pmk
        end
        if fc1 = 0
          let fc1 = fc
        end
        let res[3*cfg+1] = res[3*cfg+1] + 1
      end
    end
    let k = k + 1
  end
  let res[3*cfg+2] = fc1
  let cfg = cfg + 1
end

let pm_reset_deg = res[0]
let pm_integ_deg = res[3]
let gbw_mhz = res[2]/1e6
let fc_integ_mhz = res[5]/1e6
let a0_db = db(magr[0])
let ph0r = phr[0]
let ph0i = phi[0]
let nxr = res[1]
let nxi = res[4]
echo "info: crossings reset $&nxr, integrate $&nxi; phase at 1 Hz reset $&ph0r deg, integrate $&ph0i deg"
* a figure is printed only when its measurement holds: unity crossing found, loop gain above 1 and
* in phase (negative feedback) at 1 Hz; otherwise the bench says what failed and prints no figure
let okr = (nxr ge 1) and (magr[0] gt 1) and (abs(ph0r) lt 30)
let oki = (nxi ge 1) and (magi[0] gt 1) and (abs(ph0i) lt 30)
if okr
  echo "pm_reset_deg = $&pm_reset_deg"
  echo "gbw_mhz = $&gbw_mhz"
  echo "a0_db = $&a0_db"
else
  echo "FAIL: reset loop gain not measured (no unity crossing, or not negative feedback at 1 Hz)"
end
if oki
  echo "pm_integ_deg = $&pm_integ_deg"
  echo "fc_integ_mhz = $&fc_integ_mhz"
else
  echo "FAIL: integrate loop gain not measured (no unity crossing, or not negative feedback at 1 Hz)"
end
if okr and oki
  let pm_deg = pm_reset_deg
  if pm_integ_deg lt pm_reset_deg
    let pm_deg = pm_integ_deg
  end
  echo "pm_deg = $&pm_deg"
end
echo "idd_ua = $idd_ua"
.endc
.end
