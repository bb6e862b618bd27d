* startup: kiestep_bias from a supply ramp, outputs loaded by their next stage

xdut VDDB 0 IBN1 IBN2 IBN3 VCAS VG kiestep_bias

* ---- supplies, the block's and the loads', one ramp
vddb VDDB 0 pwl(0 0 10u {vdd})
vddl VDDL 0 pwl(0 0 10u {vdd})

* ---- loads
* IBN1, the integrator's bias diode (estimate)
vs1 IBN1 D1 0
xload1_a D1 D1 VDDL VDDL sg13_lv_pmos w=22u l=2u ng=2
xload1_b D1 D1 VDDL VDDL sg13_lv_pmos w=22u l=2u ng=2
* IBN2 and IBN3, the comparators' bias diodes
vs2 IBN2 D2 0
xload2 D2 D2 VDDL VDDL sg13_lv_pmos w=11u l=2u
vs3 IBN3 D3 0
xload3 D3 D3 VDDL VDDL sg13_lv_pmos w=11u l=2u
* array cascode gates and wiring (estimate)
cvcas VCAS VDDL 3p
* integrator and comparator inputs and wiring (estimate)
cvg VG 0 0.3p

.save v(VDDB) v(VCAS) v(VG) vs1#branch vs2#branch vs3#branch vddb#branch

.control
set num_threads=1
tran 10n 15u

* ---- figures 5 us after the ramp
meas tran ib1 find vs1#branch at=15u
meas tran ib2 find vs2#branch at=15u
meas tran ib3 find vs3#branch at=15u
meas tran vgf find v(VG) at=15u
meas tran vcf find v(VCAS) at=15u
meas tran vdf find v(VDDB) at=15u
meas tran iddf find vddb#branch at=15u
* the sunk current is the negative of each sense source's branch current
let ib_ua = -ib1*1e6
let ib2_ua = -ib2*1e6
let ib3_ua = -ib3*1e6
let vg_v = vgf
let vcas_v = vcf
let vcas_drop_v = vdf - vcf
let idd_ua = -iddf*1e6
echo "ib_ua = $&ib_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "vg_v = $&vg_v"
echo "vcas_v = $&vcas_v"
echo "vcas_drop_v = $&vcas_drop_v"
echo "idd_ua = $&idd_ua"
.endc
.end
