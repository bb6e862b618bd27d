Stability measure test: three unity crossings, the smallest margin at the first
* T = 3e4 / (1 + jf/100) x N, N = (1 + j 0.3 x/qn - x^2) / (1 + j 1.3 x/qn - x^2), x = f/fn, fn = 1 MHz,
* qn = 1: crossings at 0.883, 1.298 and 2.616 MHz with margins 61.17, 128.29 and 112.55 deg
.param twopi=6.283185307179586 a0=6e4 f1=100 rs=1k fn=1meg qn=1 rdamp=0.3 cn=100p
e1 s1 0 out 0 {a0}
r1 s1 n1 {rs}
c1 n1 0 {1/(twopi*rs*f1)}
* notch: R in series, then r, L and C in series to ground
e2 s2 0 n1 0 1
r2 s2 n2 {1/(twopi*fn*qn*cn)}
r3 n2 m3 {rdamp/(twopi*fn*qn*cn)}
l3 m3 m4 {1/((twopi*fn)**2*cn)}
c3 m4 0 {cn}
e3 voi 0 n2 0 -1
ro voi vo 1k
rl out 0 1k
vinj out vo dc 0 ac 1
iinj 0 vo dc 0 ac 0

.control
set num_threads=1
ac dec 200 1 10g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 200 1 10g
let f = real(frequency)
set loopname = notch
let tv = -ac1.v(vo)/ac1.v(out)
let ti = (1 + i(vinj))/(-i(vinj))
.include ../../benches/stb_margin.ctl
echo "pm_deg = $&pm_worst"
echo "fc_hz = $&fc_loop"
echo "crossings = $&nx_loop"
.endc
.end
