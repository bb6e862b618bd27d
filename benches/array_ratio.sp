Kiestep source array, fine-to-coarse ratio into stand-in loads
* array_ratio: untrimmed fine-to-coarse ratio of kiestep_srcarray alone, into stand-in steering loads

* supplies and reference
vdda VDDA 0 {vdd}
xrref IREF niref 0 rppd w=0.5u l=4u
iref niref 0 3.125u

* cascode gate at its nominal VDDA - 0.75 V, through a kit resistor
vcas nvcas 0 {vdd-0.75}
xrcas VCAS nvcas 0 rppd w=0.5u l=4u

* stand-in steering: saturated PMOS switches with the gate at 0 V, as in kiestep_steer
* coarse and fine each drain into their own sense source at VG = 0.2 VDDA
vxc nxc 0 {0.2*vdd}
vxf nxf 0 {0.2*vdd}
xsc nxc 0 DC VDDA sg13_lv_pmos w=4u l=0.5u ng=1
xsf nxf 0 DF VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
* replica to ground
xsr 0 0 DR VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
* TRIM = 32: DT5 joins the coarse bus, DT0..DT4 go to ground
xtc5 DC 0 DT5 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xts0 0 0 DT0 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xts1 0 0 DT1 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xts2 0 0 DT2 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xts3 0 0 DT3 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xts4 0 0 DT4 VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1

xsa VDDA 0 IREF VCAS DC DF DR DT0 DT1 DT2 DT3 DT4 DT5 kiestep_srcarray

.option rshunt=1e12

.control
set num_threads=1
save i(vxc) i(vxf)
op
let ic = i(vxc)
let if = i(vxf)
if ic < 10u or ic > 15u or if < 0.3u or if > 0.5u
  echo "array_ratio: currents out of range, the array is not biased"
  print ic if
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
