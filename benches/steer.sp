* steer: rundown steering, threshold replica and trim of kiestep_steer on kiestep_srcarray

* 1 Tohm from every node to ground, for the operating point as in the ratio testbench
.option rshunt=1e12

* ---- supplies
vdda VDDA 0 {vdd}
vdd VDD 0 {vdd}

* ---- reference, as in the ratio testbench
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

* ---- virtual ground at VG, as the integrator holds X; vx measures the current into X
evx nex 0 VG 0 1
vx nx nex 0
xrx X nx 0 rppd w=1u l=1u
* OUT, which C_r resets to, from its own follower of VG: the integrator drives it in the core
eout nout 0 VG 0 1
xrout OUTI nout 0 rppd w=0.5u l=4u

* ---- logic outputs
* Each register output is a bench source switching tcq after CLK's rising edge at 5 + 10 k ns,
* as the macro's logic bridges give it, into the kit buffer that drives the block. The sources
* stand in for a kit flop, whose own skew would otherwise decide the on-time error. CEN starts at
* 1 for the trim operating points.
.param tcq=0.25n
* TRST 2 cycles, TEN 11 cycles, one coarse pair, one fine pair
vqtrst nqtrst 0 pwl(0 0 {15n+tcq} 0 {15.05n+tcq} {vdd} {35n+tcq} {vdd} {35.05n+tcq} 0)
vqten nqten 0 pwl(0 0 {35n+tcq} 0 {35.05n+tcq} {vdd} {145n+tcq} {vdd} {145.05n+tcq} 0)
vqcen nqcen 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 {205n+tcq} 0 {205.05n+tcq} {vdd} {245n+tcq} {vdd} {245.05n+tcq} 0)
vqfen nqfen 0 pwl(0 0 {305n+tcq} 0 {305.05n+tcq} {vdd} {345n+tcq} {vdd} {345.05n+tcq} 0)
xrqtrst QTRST nqtrst 0 rppd w=1u l=1u
xrqten QTEN nqten 0 rppd w=1u l=1u
xrqcen QCEN nqcen 0 rppd w=1u l=1u
xrqfen QFEN nqfen 0 rppd w=1u l=1u
xbtrst TRST QTRST VDD 0 sg13g2_buf_2
xbten TEN QTEN VDD 0 sg13g2_buf_2
xbcen CEN QCEN VDD 0 sg13g2_buf_2
xbfen FEN QFEN VDD 0 sg13g2_buf_2

* ---- trim pins
* behavioural decoder, bit k of vcode
vcode ncode 0 dc 32
btr0 ntr0 0 v = {vdd}*(floor((v(ncode)+0.5)/1) - 2*floor((v(ncode)+0.5)/2))
btr1 ntr1 0 v = {vdd}*(floor((v(ncode)+0.5)/2) - 2*floor((v(ncode)+0.5)/4))
btr2 ntr2 0 v = {vdd}*(floor((v(ncode)+0.5)/4) - 2*floor((v(ncode)+0.5)/8))
btr3 ntr3 0 v = {vdd}*(floor((v(ncode)+0.5)/8) - 2*floor((v(ncode)+0.5)/16))
btr4 ntr4 0 v = {vdd}*(floor((v(ncode)+0.5)/16) - 2*floor((v(ncode)+0.5)/32))
btr5 ntr5 0 v = {vdd}*(floor((v(ncode)+0.5)/32) - 2*floor((v(ncode)+0.5)/64))
xrtr0 TRIM0 ntr0 0 rppd w=0.5u l=4u
xrtr1 TRIM1 ntr1 0 rppd w=0.5u l=4u
xrtr2 TRIM2 ntr2 0 rppd w=0.5u l=4u
xrtr3 TRIM3 ntr3 0 rppd w=0.5u l=4u
xrtr4 TRIM4 ntr4 0 rppd w=0.5u l=4u
xrtr5 TRIM5 ntr5 0 rppd w=0.5u l=4u

* ---- devices under test
xarray VDDA 0 IREF VCAS DC DF DR DT0 DT1 DT2 DT3 DT4 DT5 kiestep_srcarray
xsteer VDDA 0 DC DF DR DT0 DT1 DT2 DT3 DT4 DT5 X OUTI VTH CEN FEN TEN TRST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VG kiestep_steer

* ---- coarse cascode probe
* The extraction renumbers the array's devices, so the coarse cascode's Vdsat is read from a copy
* of one of its fingers (W 2 L 1 um) whose source and drain follow the cascode's nodes and carry
* no current of the array.
ecasc_s ncasc_s 0 xarray.sc 0 1
ecasc_d ncasc_d 0 DC 0 1
xcasc_probe ncasc_d VCAS ncasc_s VDDA sg13_lv_pmos w=2u l=1u ng=1

.control
set num_threads=1
save i(vx) v(VDDA) v(CEN) v(FEN) v(DC) v(DF) v(VTH) v(VG) v(xarray.sc)
+ @n.xcasc_probe.nsg13_lv_pmos[vdss]

* ---- trim operating points
* A trim step is 1e-3 of the current, so these points run at reltol 1e-5 to settle.
option reltol=1e-5
set s_icode = ( )
foreach c 0 1 2 4 8 16 32 63
  alter vcode dc = $c
  op
  set s_icode = ( $s_icode $&i(vx) )
end
alter vcode dc = 32
option reltol=1e-4

* ---- coarse cascode margin, Vdsat from the model's vdss
* CEN is still high, so the coarse current flows into X.
op
let vsd = (v(xarray.sc) - v(DC))*1000
let vdsat = @n.xcasc_probe.nsg13_lv_pmos[vdss]*1000
let margin = vsd - vdsat
set s_casc = ( $&vsd $&vdsat $&margin )

* ---- transient
tran 10p 370n 0 200p
meas tran vdda_v find v(VDDA) at=1n
let hv = vdda_v/2

* ---- replica
* droop scaled to 1 us
meas tran vth_a find v(VTH) at=160n
meas tran vg_a find v(VG) at=160n
meas tran vth_b find v(VTH) at=360n
let vth_mv = (vth_a - vg_a)*1000
let vth_droop_mv = (vth_b - vth_a)*1000*(1000/200)

* ---- coarse pair
* Q is the charge into X over the pair, less the off current, and Ion the current mid-pulse.
* The effective on and off times follow from Q and Ion, and q_pair_fc is Q less Ion times the
* CEN pin's on-time.
let tc_on = 205n
let tc_off = 245n
meas tran cen_on when v(CEN)=hv rise=1 td=200n
meas tran cen_off when v(CEN)=hv fall=1 td=210n
meas tran ioff_c avg i(vx) from=180n to=200n
meas tran ion_c avg i(vx) from=225n to=240n
meas tran qm_c integ i(vx) from=200n to=232n
meas tran qt_c integ i(vx) from=200n to=265n
meas tran vdc_on avg v(DC) from=225n to=240n
meas tran vdc_off avg v(DC) from=180n to=200n
let ic = ion_c - ioff_c
let qm = qm_c - ioff_c*32n
let qt = qt_c - ioff_c*65n
let ton_c = 232n - qm/ic
let toff_c = ton_c + qt/ic
let q_pair_fc = (qt - ic*(cen_off - cen_on))*1e15
let t_on_err_ps = ((toff_c - ton_c) - (tc_off - tc_on))*1e12
let t_clk_cur_ns = (ton_c - tc_on)*1e9
let t_off_delay_ns = (toff_c - tc_off)*1e9

* ---- fine pair
let tf_on = 305n
let tf_off = 345n
meas tran fen_on when v(FEN)=hv rise=1 td=300n
meas tran fen_off when v(FEN)=hv fall=1 td=310n
meas tran ioff_f avg i(vx) from=280n to=300n
meas tran ion_f avg i(vx) from=325n to=340n
meas tran qm_f integ i(vx) from=300n to=332n
meas tran qt_f integ i(vx) from=300n to=365n
meas tran vdf_on avg v(DF) from=325n to=340n
meas tran vdf_off avg v(DF) from=280n to=300n
let ifn = ion_f - ioff_f
let qmf = qm_f - ioff_f*32n
let qtf = qt_f - ioff_f*65n
let ton_f = 332n - qmf/ifn
let toff_f = ton_f + qtf/ifn
let q_pair_fine_fc = (qtf - ifn*(fen_off - fen_on))*1e15
let t_on_err_fine_ps = ((toff_f - ton_f) - (tf_off - tf_on))*1e12

* ---- bus movement between on and off
let bus_move_c_mv = (vdc_on - vdc_off)*1000
let bus_move_f_mv = (vdf_on - vdf_off)*1000
let bus_move_mv = max(abs(bus_move_c_mv), abs(bus_move_f_mv))

* ---- trim figures
* Each leg's weight is I(2^k) - I(0), and every code's current the sum of its legs' weights,
* checked at code 63. The transient's fine current is the unit, and a trim step 1/32 of it.
let ipt = vector(8)
let j = 0
foreach v $s_icode
  let ipt[j] = $v
  let j = j + 1
end
let wk = ipt[1,6] - ipt[0]
let icode = vector(64)*0 + ipt[0]
let code = 0
while code < 64
  let k = 0
  while k < 6
    let bit = floor(code/(2^k)) - 2*floor(code/(2^(k+1)))
    let icode[code] = icode[code] + bit*wk[k]
    let k = k + 1
  end
  let code = code + 1
end
let step = ifn/32
let steps = (icode[1,63] - icode[0,62])/step
let trim_step_min = vecmin(steps)
let trim_step_max = vecmax(steps)
let trim_lo_units = ipt[0]/ifn
let trim_hi_units = ipt[7]/ifn
let trim_super_err = (ipt[7] - icode[63])/step
let ic_ua = ic*1e6
let if_ua = ifn*1e6

* ---- figures
echo "vth_mv = $&vth_mv"
echo "vth_droop_mv = $&vth_droop_mv"
echo "ic_ua = $&ic_ua"
echo "if_ua = $&if_ua"
echo "q_pair_fc = $&q_pair_fc"
echo "t_on_err_ps = $&t_on_err_ps"
echo "t_clk_cur_ns = $&t_clk_cur_ns"
echo "t_off_delay_ns = $&t_off_delay_ns"
echo "q_pair_fine_fc = $&q_pair_fine_fc"
echo "t_on_err_fine_ps = $&t_on_err_fine_ps"
echo "bus_move_c_mv = $&bus_move_c_mv"
echo "bus_move_f_mv = $&bus_move_f_mv"
echo "bus_move_mv = $&bus_move_mv"
echo "trim_lo_units = $&trim_lo_units"
echo "trim_hi_units = $&trim_hi_units"
echo "trim_step_min = $&trim_step_min"
echo "trim_step_max = $&trim_step_max"
echo "trim_super_err = $&trim_super_err"
echo "casc_vsd_mv = $s_casc[1]"
echo "casc_vdsat_mv = $s_casc[2]"
echo "casc_margin_mv = $s_casc[3]"
.endc
.end
