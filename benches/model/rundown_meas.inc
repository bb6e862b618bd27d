* rundown measures of the model's core run, in the run with an input current
* coarse ramp, tail after the coarse pair, fine ramp and the level after the fine pair
meas tran avo_c avg v(xcore.out) from=502n to=520n
meas tran avg_c avg v(xcore.vg) from=502n to=520n
meas tran vo_d1 find v(xcore.out) at=533n
meas tran vo_d2 find v(xcore.out) at=538n
meas tran vo_d3 find v(xcore.out) at=543n
meas tran vo_d4 find v(xcore.out) at=548n
meas tran vg_d1 find v(xcore.vg) at=533n
meas tran vg_d2 find v(xcore.vg) at=538n
meas tran vg_d3 find v(xcore.vg) at=543n
meas tran vg_d4 find v(xcore.vg) at=548n
meas tran vo_c find v(xcore.out) at=599n
meas tran vg_cc find v(xcore.vg) at=599n
meas tran avo_f avg v(xcore.out) from=625n to=760n
meas tran avg_f avg v(xcore.vg) from=625n to=760n
meas tran vo_f find v(xcore.out) at=800n
meas tran vg_f find v(xcore.vg) at=800n
let avc_mv = (avo_c - avg_c)*1e3
let d1_mv = (vo_d1 - vg_d1)*1e3
let d2_mv = (vo_d2 - vg_d2)*1e3
let d3_mv = (vo_d3 - vg_d3)*1e3
let d4_mv = (vo_d4 - vg_d4)*1e3
let vc_mv = (vo_c - vg_cc)*1e3
let avf_mv = (avo_f - avg_f)*1e3
let vf_mv = (vo_f - vg_f)*1e3
echo "MODEL avc_mv = $&avc_mv"
echo "MODEL d1_mv = $&d1_mv"
echo "MODEL d2_mv = $&d2_mv"
echo "MODEL d3_mv = $&d3_mv"
echo "MODEL d4_mv = $&d4_mv"
echo "MODEL vc_mv = $&vc_mv"
echo "MODEL avf_mv = $&avf_mv"
echo "MODEL vf_mv = $&vf_mv"
