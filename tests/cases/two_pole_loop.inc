* two-pole loop for the stability measure tests: the break lies between vo (driven) and out
* T = a0 rl/(rl + ro) / ((1 + jf/f1)(1 + jf/f2))
.param twopi=6.283185307179586
.subckt twopole out vo a0=2e4 f1=1k f2=10meg rs=1k ro=1k rl=1k polarity=-1
e1 s1 0 out 0 {a0}
r1 s1 n1 {rs}
c1 n1 0 {1/(twopi*rs*f1)}
e2 s2 0 n1 0 1
r2 s2 n2 {rs}
c2 n2 0 {1/(twopi*rs*f2)}
e3 voi 0 n2 0 {polarity}
ro voi vo {ro}
rl out 0 {rl}
.ends twopole
