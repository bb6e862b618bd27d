Stability measure test: loop gain 10 over the whole sweep, no unity crossing
* T = 10 up to beyond 10 GHz: the measure must fail
.include two_pole_loop.inc
x1 out vo twopole a0=20 f1=1e13 f2=1e13
vinj out vo dc 0 ac 1
iinj 0 vo dc 0 ac 0

.control
set num_threads=1
ac dec 50 1 10g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 50 1 10g
let f = real(frequency)
set loopname = test
let tv = -ac1.v(vo)/ac1.v(out)
let ti = (1 + i(vinj))/(-i(vinj))
.include ../../benches/stb_margin.ctl
echo "pm_deg = $&pm_worst"
.endc
.end
