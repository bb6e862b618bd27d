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
let f = real(frequency)

* reset loop
set loopname = reset
let tv = -ac1.v(xr.vo)/ac1.v(outr)
let ti = (1 + i(vinjr))/(-i(vinjr))
.include $ROOT/benches/stb_margin.ctl
let pm_reset_deg = pm_loop
let gbw_mhz = fc_loop/1e6
let a0_db = a0_loop_db

* integrate loop
set loopname = integrate
let tv = -ac1.v(xi.vo)/ac1.v(outi)
let ti = (1 + i(vinji))/(-i(vinji))
.include $ROOT/benches/stb_margin.ctl
let pm_integ_deg = pm_loop
let fc_integ_mhz = fc_loop/1e6

let pm_deg = pm_worst
echo "pm_reset_deg = $&pm_reset_deg"
echo "gbw_mhz = $&gbw_mhz"
echo "a0_db = $&a0_db"
echo "pm_integ_deg = $&pm_integ_deg"
echo "fc_integ_mhz = $&fc_integ_mhz"
echo "pm_deg = $&pm_deg"
echo "idd_ua = $idd_ua"
.endc
.end
