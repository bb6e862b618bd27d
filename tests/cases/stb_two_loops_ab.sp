Stability measure test: two loops, the worse measured second
* loop a: f2 = 10 MHz, margin 51.83 deg; loop b: f2 = 3 MHz, crossing at 5.083 MHz, margin 30.56 deg
.include two_pole_loop.inc
xa outa voa twopole f2=10meg
vinja outa voa dc 0 ac 1
iinja 0 voa dc 0 ac 0
xb outb vob twopole f2=3meg
vinjb outb vob dc 0 ac 1
iinjb 0 vob dc 0 ac 0

.control
set num_threads=1
ac dec 50 1 10g
alter @vinja[acmag]=0
alter @vinjb[acmag]=0
alter @iinja[acmag]=1
alter @iinjb[acmag]=1
ac dec 50 1 10g
let f = real(frequency)

set loopname = a
let tv = -ac1.v(voa)/ac1.v(outa)
let ti = (1 + i(vinja))/(-i(vinja))
.include ../../benches/stb_margin.ctl
let pm_first = pm_loop

set loopname = b
let tv = -ac1.v(vob)/ac1.v(outb)
let ti = (1 + i(vinjb))/(-i(vinjb))
.include ../../benches/stb_margin.ctl
let pm_second = pm_loop

echo "pm_a_deg = $&pm_first"
echo "pm_b_deg = $&pm_second"
echo "pm_deg = $&pm_worst"
.endc
.end
