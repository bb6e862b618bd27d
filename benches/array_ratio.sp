Kiestep source array, fine-to-coarse ratio into stand-in loads

* ---- supplies and reference
vdda VDDA 0 {vdd}
xrref IREF niref 0 rppd w=0.5u l=4u
iref niref 0 3.125u

* ---- cascode gate at its nominal
vcas nvcas 0 {vdd-0.75}
xrcas VCAS nvcas 0 rppd w=0.5u l=4u

* ---- stand-in steering
* saturated PMOS switches, coarse and fine each into a sense source at VG
vxc nxc 0 {0.2*vdd}
vxf nxf 0 {0.2*vdd}
xcoarse_to_x nxc 0 DC VDDA sg13_lv_pmos w=4u l=0.5u ng=1
xfine_to_x nxf 0 DF VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
* replica to ground
xreplica_to_vssa 0 0 DR VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
* TRIM = 32
xtrim5_to_dc DC 0 DT5 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xtrim0_to_vssa 0 0 DT0 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xtrim1_to_vssa 0 0 DT1 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xtrim2_to_vssa 0 0 DT2 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xtrim3_to_vssa 0 0 DT3 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xtrim4_to_vssa 0 0 DT4 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1

* ---- device under test
xarray VDDA 0 IREF VCAS DC DF DR DT0 DT1 DT2 DT3 DT4 DT5 kiestep_srcarray

.option rshunt=1e12

.control
set num_threads=1
save i(vxc) i(vxf)
op
let ic = i(vxc)
let if = i(vxf)
if ic < 10u or ic > 15u or if < 0.3u or if > 0.5u
  echo "array_ratio: currents out of range (ic $&ic A, if $&if A), the array is not biased"
  quit 1
end
let err = (32*if/ic - 1)*100
print err
echo "array_ratio_err_pct = $&err"
let err_abs = abs(err)
echo "array_ratio_abs_pct = $&err_abs"
let ic_ua = ic*1e6
let if_ua = if*1e6
echo "ic_ua = $&ic_ua"
echo "if_ua = $&if_ua"
quit 0
.endc
.end
