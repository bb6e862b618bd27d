Kiestep integrator loop gain by Tian's method, reset and integrate
* Tian's two injections break the loop at VO -> OUT, across the output resistor. A resistor across
* an ideal voltage source changes no node voltage and carries no current in the current run, so
* the break is exact.

* ---- reset configuration
vddr VDDR 0 {vdd}
* VG ladder estimate with its decoupling
vvgr VGSR 0 {0.2*vdd}
rvgr VGSR VGR 100k
cvgr VGR 0 2p
* bias sink and its output resistance
ibr IBR 0 10u
ribr IBR 0 2meg
* RST and WIN from kit buffers
vrstr RSTSR 0 {vdd}
rrstr RSTSR RSTR 2k
vwinr WINSR 0 0
rwinr WINSR WINR 2k
* sense mirror at mid-scale
iinr IINR 0 1u
rinr IINR 0 20meg
cinr IINR 0 0.3p
* array drains on X, comparator inputs on OUT
cxr XR 0 1.2p
coutr OUTR 0 100f
xinteg_reset VDDR 0 XR OUTR VGR IBR RSTR IINR WINR kiestep_integ
vinjr OUTR xinteg_reset.vo dc 0 ac 1
iinjr 0 xinteg_reset.vo dc 0 ac 0

* ---- integrate configuration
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
* The open integrator gets its DC level from 10 Mohm across C. The small input current then puts
* OUT at the top of its swing, and the resistor's pole lies decades below the crossover.
rdci OUTI XI 10meg
iini IINI 0 55n
cini IINI 0 0.3p
cxi XI 0 1.2p
couti OUTI 0 100f
xinteg_window VDDI 0 XI OUTI VGI IBI RSTI IINI WINI kiestep_integ
vinji OUTI xinteg_window.vo dc 0 ac 1
iinji 0 xinteg_window.vo dc 0 ac 0

.save i(vddr) v(outr) v(xinteg_reset.vo) i(vinjr) v(outi) v(xinteg_window.vo) i(vinji) v(xr) v(xi) v(vgr)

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

* ---- voltage injection, then current injection
ac dec 20 1 10g
alter @vinjr[acmag]=0
alter @vinji[acmag]=0
alter @iinjr[acmag]=1
alter @iinji[acmag]=1
ac dec 20 1 10g
let f = real(frequency)

* ---- reset loop
set loopname = reset
let tv = -ac1.v(xinteg_reset.vo)/ac1.v(outr)
let ti = (1 + i(vinjr))/(-i(vinjr))
.include $ROOT/benches/stb_margin.ctl
let pm_reset_deg = pm_loop
let gbw_mhz = fc_loop/1e6
let a0_db = a0_loop_db

* ---- integrate loop
set loopname = integrate
let tv = -ac1.v(xinteg_window.vo)/ac1.v(outi)
let ti = (1 + i(vinji))/(-i(vinji))
.include $ROOT/benches/stb_margin.ctl
let pm_integ_deg = pm_loop
let fc_integ_mhz = fc_loop/1e6

* ---- figures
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
