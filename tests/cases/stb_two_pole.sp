Stability measure test: two-pole loop, one unity crossing
* T = 1e4 / ((1 + jf/1k)(1 + jf/10meg)): crossing at 7.862 MHz, margin 180 - 89.99 - 38.17 = 51.83 deg
.include two_pole_loop.inc
x1 out vo twopole f2=10meg
vinj out vo dc 0 ac 1
iinj 0 vo dc 0 ac 0

.control
set num_threads=1
ac dec 50 1 10g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 50 1 10g
let f = real(frequency)
set loopname = two-pole
let tv = -ac1.v(vo)/ac1.v(out)
let ti = (1 + i(vinj))/(-i(vinj))
.include ../../benches/stb_margin.ctl
echo "pm_deg = $&pm_worst"
echo "fc_hz = $&fc_loop"
echo "crossings = $&nx_loop"
.endc
.end
