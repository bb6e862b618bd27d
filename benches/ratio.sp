* ratio: untrimmed fine-to-coarse current ratio of kiestep_srcarray through kiestep_steer

* Every node gets 1 Tohm to ground, because the operating point at reltol 1e-4 does not converge
* without it (1 pA at 1 V, a few ppm of the fine current).
.option rshunt=1e12

* ---- supplies
vdda VDDA 0 {vdd}

* ---- reference, 8 units sunk through a kit resistor
xrref IREF niref 0 rppd w=0.5u l=4u
iref niref 0 3.125u

* ---- cascode gate
* A source stands in for kiestep_bias, so VCAS does not depend on this testbench's bias current.
vcas nvcas 0 {vdd-0.75}
xrcas VCAS nvcas 0 rppd w=0.5u l=4u

* ---- virtual ground, vx measures I(X)
vx nx 0 {0.2*vdd}
xrx X nx 0 rppd w=1u l=1u
vvg nvg 0 {0.2*vdd}
xrvg VG nvg 0 rppd w=0.5u l=4u

* ---- logic inputs, TRIM = 32
vcen ncen 0 {vdd}
xrcen CEN ncen 0 rppd w=0.5u l=4u
vfen nfen 0 {vdd}
xrfen FEN nfen 0 rppd w=0.5u l=4u
vten nten 0 0
xrten TEN nten 0 rppd w=0.5u l=4u
vtrst ntrst 0 0
xrtrst TRST ntrst 0 rppd w=0.5u l=4u
vtr0 TRIM0 0 0
vtr1 TRIM1 0 0
vtr2 TRIM2 0 0
vtr3 TRIM3 0 0
vtr4 TRIM4 0 0
vtr5 ntr5 0 {vdd}
xrtr5 TRIM5 ntr5 0 rppd w=0.5u l=4u

* ---- devices under test
xarray VDDA 0 IREF VCAS DC DF DR DT0 DT1 DT2 DT3 DT4 DT5 kiestep_srcarray
xsteer VDDA 0 DC DF DR DT0 DT1 DT2 DT3 DT4 DT5 X VG VTH CEN FEN TEN TRST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VG kiestep_steer

.control
set num_threads=1
save i(vx) v(VDDA) v(DC) v(DF)

* ---- both buses, coarse alone, fine alone
op
set s_both = "$&i(vx)"
set s_vhi = "$&v(VDDA)"
alter vfen dc = 0
op
set s_ic = "$&i(vx)"
set s_vdc = "$&v(DC)"
alter vcen dc = 0
alter vfen dc = $s_vhi
op

* ---- figures
let i_f = i(vx)
let i_c = $s_ic
let i_both = $s_both
let ratio_err = (32*i_f/i_c - 1)*100
let ratio_ok = abs(ratio_err) <= 1
let ic_ua = i_c*1e6
let if_ua = i_f*1e6
let sum_err_na = (i_both - i_c - i_f)*1e9
let vdc_v = $s_vdc
let vdf_v = v(DF)
echo "ratio_err_pct = $&ratio_err"
echo "ratio_ok = $&ratio_ok"
echo "ic_ua = $&ic_ua"
echo "if_ua = $&if_ua"
echo "sum_err_na = $&sum_err_na"
echo "vdc_v = $&vdc_v"
echo "vdf_v = $&vdf_v"
.endc
.end
