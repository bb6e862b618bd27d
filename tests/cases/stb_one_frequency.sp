Stability measure test: a sweep of one frequency
* one point can't hold a crossing: the measure must fail
.include two_pole_loop.inc
x1 out vo twopole 
vinj out vo dc 0 ac 1
iinj 0 vo dc 0 ac 0

.control
set num_threads=1
ac lin 1 1meg 1meg
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac lin 1 1meg 1meg
let f = real(frequency)
set loopname = test
let tv = -ac1.v(vo)/ac1.v(out)
let ti = (1 + i(vinj))/(-i(vinj))
.include ../../benches/stb_margin.ctl
echo "pm_deg = $&pm_worst"
.endc
.end
