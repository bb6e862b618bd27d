* ratio: untrimmed fine-to-coarse current ratio of kiestep_srcarray through kiestep_steer

* Every node gets 1 Tohm to ground, because the operating point at reltol 1e-4 does not converge
* without it (1 pA at 1 V, a few ppm of the fine current).
.option rshunt=1e12

* ---- supplies
vdda VDDA 0 {vdd}

* ---- reference, 8 units sunk through a kit resistor
xrref IREF niref 0 rppd w=0.5u l=4u
iref niref 0 3.125u

* ---- bias, as the core wires it
* VCAS and VG come from kiestep_bias; its current outputs go into estimates of the diodes they feed
xbias VDDA 0 BIBI BIBC1 BIBC2 VCAS VG kiestep_bias
xlbi_a BIBI BIBI VDDA VDDA sg13_lv_pmos w=22u l=2u ng=2
xlbi_b BIBI BIBI VDDA VDDA sg13_lv_pmos w=22u l=2u ng=2
xlbc1 BIBC1 BIBC1 VDDA VDDA sg13_lv_pmos w=22u l=2u ng=2
xlbc2 BIBC2 BIBC2 VDDA VDDA sg13_lv_pmos w=22u l=2u ng=2
cvg VG 0 0.3p

* ---- virtual ground at VG, as the integrator holds X; vx measures I(X)
evx nex 0 VG 0 1
vx nx nex 0
xrx X nx 0 rppd w=1u l=1u
* OUT, which C_r resets to, from its own follower of VG: the integrator drives it in the core
eout nout 0 VG 0 1
xrout OUTI nout 0 rppd w=0.5u l=4u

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
xsteer VDDA 0 DC DF DR DT0 DT1 DT2 DT3 DT4 DT5 X OUTI VTH CEN FEN TEN TRST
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
