* brownout: kiestep_bias restarting after VDDA dips to 0.4 V for 2 us

xdut VDDB 0 IBN1 IBN2 IBN3 VCAS VG kiestep_bias

* ---- supplies, the block's and the loads', one dip
.param vlow=0.4
vddb VDDB 0 pwl(0 0 10u {vdd} 20u {vdd} 21u {vlow} 23u {vlow} 24u {vdd})
vddl VDDL 0 pwl(0 0 10u {vdd} 20u {vdd} 21u {vlow} 23u {vlow} 24u {vdd})

* ---- loads, as in the startup testbench
vs1 IBN1 D1 0
xload1_a D1 D1 VDDL VDDL sg13_lv_pmos w=22u l=2u ng=2
xload1_b D1 D1 VDDL VDDL sg13_lv_pmos w=22u l=2u ng=2
vs2 IBN2 D2 0
xload2 D2 D2 VDDL VDDL sg13_lv_pmos w=11u l=2u
vs3 IBN3 D3 0
xload3 D3 D3 VDDL VDDL sg13_lv_pmos w=11u l=2u
cvcas VCAS VDDL 3p
cvg VG 0 0.3p

.save v(VDDB) vs1#branch

.control
set num_threads=1
tran 10n 29u

* ---- checks
* the sunk current is the negative of vs1's branch current
let ib = -vs1#branch*1e6
meas tran vlow_v min v(VDDB) from=21u to=23u
meas tran vback_v find v(VDDB) at=24u
meas tran ipre find ib at=20u
meas tran idip min ib from=21u to=23u
meas tran iend find ib at=29u
if (vlow_v gt 0.45) or (vback_v lt 1.0)
  echo "brownout: the supply did not dip to 0.4 V and come back"
  quit 1
end
if ipre lt 1
  echo "brownout: the bias had not started before the dip"
  quit 1
end

* ---- recovery to 90 % of the current before the dip
let ib_target = 0.9*ipre
let ib_ua = iend
if iend lt ib_target
  echo "ib_ua = $&ib_ua"
  echo "brownout: the bias did not recover within 5 us of the supply's return"
  quit 1
end
let t_recover_us = 0
if idip lt ib_target
  meas tran t_up when ib=$&ib_target rise=last from=23u to=29u
  let t_recover_us = (t_up - 23u)*1e6
end

* ---- figures
let ib_pre_ua = ipre
let ib_dip_ua = idip
echo "ib_pre_ua = $&ib_pre_ua"
echo "ib_dip_ua = $&ib_dip_ua"
echo "ib_ua = $&ib_ua"
echo "t_recover_us = $&t_recover_us"
.endc
.end
