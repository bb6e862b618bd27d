Stability measure test: three unity crossings, the smallest margin at the last
* T = 1e4 / (1 + jf/100) / (1 + jf/(f0 q) - (f/f0)^2), f0 = 5 MHz, q = 10: crossings at 1.045,
* 4.455 and 5.367 MHz with margins 88.75, 66.61 and -54.82 deg
.param twopi=6.283185307179586 a0=2e4 f1=100 rs=1k f0=5meg q=10 cr=100p
e1 s1 0 out 0 {a0}
r1 s1 n1 {rs}
c1 n1 0 {1/(twopi*rs*f1)}
* series resonance: L and R from f0 and q
e2 s2 0 n1 0 1
r2 s2 m2 {1/(twopi*f0*q*cr)}
l2 m2 n2 {1/((twopi*f0)**2*cr)}
c2 n2 0 {cr}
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
set loopname = resonance
let tv = -ac1.v(vo)/ac1.v(out)
let ti = (1 + i(vinj))/(-i(vinj))
.include ../../benches/stb_margin.ctl
echo "pm_deg = $&pm_worst"
echo "fc_hz = $&fc_loop"
echo "crossings = $&nx_loop"
.endc
.end
