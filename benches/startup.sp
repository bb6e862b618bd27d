* startup bench: kiestep_bias from a 10 us supply ramp from 0 V, outputs loaded by their next stage
* All supplies ramp together from 0 V to {vdd} in 10 us; the figures are read 5 us after the ramp ends.
* Prints ib_ua (current sunk by IBN1), ib2_ua, ib3_ua, vg_v, vcas_drop_v (VDDA - VCAS), vcas_v and
* idd_ua (the block's own supply current).

xdut VDDB 0 IBN1 IBN2 IBN3 VCAS VG kiestep_bias

* supplies: the block's own (VDDB) and the loads' (VDDL), the same ramp
vddb VDDB 0 pwl(0 0 10u {vdd})
vddl VDDL 0 pwl(0 0 10u {vdd})

* IBN1 load: the integrator's PMOS diode at its IB pin (estimate: 2 x the comparator's, 10 uA)
vs1 IBN1 D1 0
xl1a D1 D1 VDDL VDDL sg13_lv_pmos w=22u l=2u ng=2
xl1b D1 D1 VDDL VDDL sg13_lv_pmos w=22u l=2u ng=2
* IBN2, IBN3 loads: the comparators' IB diodes (W 22 um L 2 um, as in kiestep_comp)
vs2 IBN2 D2 0
xl2 D2 D2 VDDL VDDL sg13_lv_pmos w=22u l=2u ng=2
vs3 IBN3 D3 0
xl3 D3 D3 VDDL VDDL sg13_lv_pmos w=22u l=2u ng=2
* VCAS load (estimate): 45 cascode gates W 4 um of the source array, about 40 fF each, plus wiring: 3 pF
cvcas VCAS VDDL 3p
* VG load (estimate): the integrator's input gate, two comparator inputs and wiring: 0.3 pF
cvg VG 0 0.3p

.save v(VDDB) v(VCAS) v(VG) vs1#branch vs2#branch vs3#branch vddb#branch

.control
set num_threads=1
tran 10n 15u
meas tran ib1 find vs1#branch at=15u
meas tran ib2 find vs2#branch at=15u
meas tran ib3 find vs3#branch at=15u
meas tran vgf find v(VG) at=15u
meas tran vcf find v(VCAS) at=15u
meas tran vdf find v(VDDB) at=15u
meas tran iddf find vddb#branch at=15u
* the load diodes conduct from VDDL into IBNx, so the sunk current is the branch current through vsx
* taken from D into IBN: negative of the branch current (vsx is written IBN to D)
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
