Kiestep integrator loop gain by Tian's method, reset and integrate, in the analog core
* Tian's two injections break the loop at VO -> OUT, across the output resistor. A resistor across
* an ideal voltage source changes no node voltage and carries no current in the current run, so
* the break is exact. Each configuration is a whole core, so the integrator is biased by
* kiestep_bias and loaded by the array, the steering, the replica and both comparators.
.include $ROOT/spice/kiestep_core.spice
* the whole core's operating point at the slow process needs more than the default 100 Newton
* iterations (doc/failures.md)
.option itl1=300

* ---- logic levels
* TRIM = 32 in both cores, comparator clocks held
vlogic HI 0 {vdd}
rtrim5 HI TRIM5 1k
rtrim4 0 TRIM4 1k
rtrim3 0 TRIM3 1k
rtrim2 0 TRIM2 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k
rlow 0 LO 1k

* ---- reset configuration
* The converter idles with the integrator and C_r in reset, so C_r hangs on OUT.
vddr VDDR 0 {vdd}
vddlr VDDLR 0 {vdd}
irefr IREFR 0 3.125u
rrefr IREFR 0 1G
crefr IREFR 0 0.3p
* sense mirror at mid-scale
iinr IINR 0 1u
rinr IINR 0 20meg
cinr IINR 0 0.3p
xcore_reset VDDR 0 VDDLR 0 LO IINR IREFR LO LO LO LO LO LO LO CTHR CZCR
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 kiestep_core
vinjr xcore_reset.out xcore_reset.xinteg.vo dc 0 ac 1
iinjr 0 xcore_reset.xinteg.vo dc 0 ac 0

* ---- integrate configuration
vddi VDDI 0 {vdd}
vddli VDDLI 0 {vdd}
irefi IREFI 0 3.125u
rrefi IREFI 0 1G
crefi IREFI 0 0.3p
* The open integrator gets its DC level from 10 Mohm across C. The small input current then puts
* OUT at the top of its swing, and the resistor's pole lies decades below the crossover.
iini IINI 0 55n
cini IINI 0 0.3p
xcore_window VDDI 0 VDDLI 0 LO IINI IREFI HI HI LO LO LO HI LO CTHI CZCI
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 kiestep_core
rdci xcore_window.out xcore_window.x 10meg
vinji xcore_window.out xcore_window.xinteg.vo dc 0 ac 1
iinji 0 xcore_window.xinteg.vo dc 0 ac 0

.save v(xcore_reset.out) v(xcore_reset.xinteg.vo) i(vinjr) v(xcore_reset.vg)
+ v(xcore_window.out) v(xcore_window.xinteg.vo) i(vinji) v(xcore_window.x)
+ v(xcore_reset.xinteg.o1) v(xcore_reset.xinteg.s4)
+ v(xcore_window.xinteg.o1) v(xcore_window.xinteg.s4)
+ @n.xcore_reset.xinteg.xcascode_out.nsg13_lv_nmos[vdss]
+ @n.xcore_window.xinteg.xcascode_out.nsg13_lv_nmos[vdss]

.control
set num_threads=1
op
let vout_r = v(xcore_reset.out)
let vg_r = v(xcore_reset.vg)
let vout_i = v(xcore_window.out)
let vx_i = v(xcore_window.x)
echo "info: reset OUT = $&vout_r V, VG = $&vg_r V; integrate OUT = $&vout_i V, X = $&vx_i V"

* ---- integrator current and bias, in reset
let integ_a = 0
foreach dev xbias_diode_a xbias_diode_b xtail_a xtail_b xtail_c xstage2_load_a xstage2_load_b xstage2_load_c xstage2_load_d xstage2_load_e xstage2_load_f xstage2_load_g xstage2_load_h
  let integ_a = integ_a + @n.xcore_reset.xinteg.{$dev}.nsg13_lv_pmos[ids]
end
let integ = integ_a*1e6
let ib = (@n.xcore_reset.xinteg.xbias_diode_a.nsg13_lv_pmos[ids]
+ + @n.xcore_reset.xinteg.xbias_diode_b.nsg13_lv_pmos[ids])*1e6
set integ_ua = "$&integ"
set ib_ua = "$&ib"

* ---- first-stage output cascode
* Its drain O1 is the second stage's gate, lowest when fast and hot. The smaller margin of the
* two configurations is kept.
let cas_r = v(xcore_reset.xinteg.o1) - v(xcore_reset.xinteg.s4)
+ - @n.xcore_reset.xinteg.xcascode_out.nsg13_lv_nmos[vdss]
let cas_i = v(xcore_window.xinteg.o1) - v(xcore_window.xinteg.s4)
+ - @n.xcore_window.xinteg.xcascode_out.nsg13_lv_nmos[vdss]
let cas = 1000*cas_r
if cas_i lt cas_r
  let cas = 1000*cas_i
end
set cascode_margin_mv = "$&cas"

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
let tv = -ac1.v(xcore_reset.xinteg.vo)/ac1.v(xcore_reset.out)
let ti = (1 + i(vinjr))/(-i(vinjr))
.include $ROOT/benches/stb_margin.ctl
let pm_reset_deg = pm_loop
let fc_reset_mhz = fc_loop/1e6
let a0_db = a0_loop_db

* ---- integrate loop
set loopname = integrate
let tv = -ac1.v(xcore_window.xinteg.vo)/ac1.v(xcore_window.out)
let ti = (1 + i(vinji))/(-i(vinji))
.include $ROOT/benches/stb_margin.ctl
let pm_integ_deg = pm_loop
let fc_integ_mhz = fc_loop/1e6

* ---- opamp gain-bandwidth with the integrate loads
* The loop gain is A beta, and beta = v(X)/v(OUT) under the voltage injection is the C to Cx
* divider alone, so A = T/beta. Its unity crossing is the GBW that sets the coarse lag.
let aol = mag(tloop*ac1.v(xcore_window.out)/ac1.v(xcore_window.x))
let beta = mag(ac1.v(xcore_window.x)/ac1.v(xcore_window.out))
meas ac gbw_hz when aol=1
meas ac beta_gbw find beta when aol=1
let gbw_mhz = gbw_hz/1e6
let beta_integ = beta_gbw

* ---- figures
let pm_deg = pm_worst
echo "pm_reset_deg = $&pm_reset_deg"
echo "fc_reset_mhz = $&fc_reset_mhz"
echo "gbw_mhz = $&gbw_mhz"
echo "beta_integ = $&beta_integ"
echo "a0_db = $&a0_db"
echo "pm_integ_deg = $&pm_integ_deg"
echo "fc_integ_mhz = $&fc_integ_mhz"
echo "pm_deg = $&pm_deg"
echo "cascode_margin_mv = $cascode_margin_mv"
echo "ib_ua = $ib_ua"
echo "integ_ua = $integ_ua"
.endc
.end
