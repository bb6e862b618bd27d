* steer: rundown steering, threshold replica and trim of kiestep_steer on kiestep_srcarray
*
* The logic's registered outputs reach the block through kit buffers (sg13g2_buf_2) as in the macro;
* the logic itself is one bench source a signal, 50 ps edges at 0.25 ns after CLK's rising edges E_k at
* 5 + 10 k ns. X is held at VG by a bench source through a kit resistor; vx measures the current
* into X.
*   TRST  E1..E3   (2 cycles): C_r reset to the bench's VG source, at the block's OUT port
*   TEN   E3..E14  (11 cycles): the replica unit charges C_r; VTH then holds
*   CEN   E20..E24 (4 cycles): one coarse on/off pair into X
*   FEN   E30..E34 (4 cycles): one fine on/off pair into X
*   TRIM  before the transient, operating points with CEN = 1 at codes 0, 2^k and 63
* Figures (charge-based, so the switching spikes at X count where they land):
*   Q      charge into X over the pair window, less the off-state current
*   Ion    steady current into X mid-pulse
*   t_on_eff  = t_m - Q(t0..t_m)/Ion, t_m mid-pulse; t_off_eff = t_on_eff + Q/Ion
*   q_pair_fc     Q - Ion x (CEN pin's on-time at VDDA/2): charge per on/off pair against the block's
*                 input pulse
*   t_on_err_ps   (t_off_eff - t_on_eff) - (E24 - E20): on-time error of buffer and block against
*                 the CLK-aligned logic pulse (a flop's own rise/fall skew comes on top)
*   t_clk_cur_ns  t_on_eff - E20: CLK-to-current, the 0.25 ns clock-to-output and the buffer included
*   bus_move_mv   largest |V(bus on) - V(bus off)| of DC and DF, steady states
*   vth_mv        VTH - VG after TEN; vth_droop_mv the change of VTH from 160 to 360 ns of hold,
*                 scaled to 1 us (leakage, constant over the hold)
*   trim_*        coarse current into X over the TRIM codes: each leg's weight w_k = I(2^k) - I(0),
*                 every code's current I(0) + sum of its legs' weights, checked at 63 (trim_super_err,
*                 in trim steps); end points in units (the transient's fine current is 1 unit), and
*                 the smallest and largest of the 63 steps in trim steps (1/32 unit): monotonic when
*                 trim_step_min > 0

* Numerical aid: 1 Tohm from every node to ground (1 pA at 1 V); see benches/ratio.sp
.option rshunt=1e12

* ---- supplies: VDDA for the analog blocks, VDD for the logic, both at the corner's vdd
vdda VDDA 0 {vdd}
vdd VDD 0 {vdd}

* ---- reference and cascode gate, as in benches/ratio.sp
xrref IREF niref 0 rppd w=0.5u l=4u
iref niref 0 3.125u
* a source at VDDA - 0.75 V through a kit resistor stands in for kiestep_bias
vcas nvcas 0 {vdd-0.75}
xrcas VCAS nvcas 0 rppd w=0.5u l=4u

* ---- virtual ground X held at VG through about 250 ohm; VG from a source through a kit resistor
vx nx 0 {0.2*vdd}
xrx X nx 0 rppd w=1u l=1u
vvg nvg 0 {0.2*vdd}
xrvg VG nvg 0 rppd w=0.5u l=4u

* ---- logic outputs: registered on CLK's rising edges E_k = 5 + 10 k ns. Each is a bench source with
* 50 ps edges at E_k + 0.25 ns (the kit flop's clock-to-output, 0.19 to 0.29 ns, as the macro's
* logic bridges give it), through a kit resistor into the kit buffer that drives the block.
* CEN starts at 1 (the trim operating points need it) and falls at 1 ns.
.param tcq=0.25n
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

* ---- trim pins: TRIM = vcode = 32 in the transient; before it, operating points at codes 0, 1, 2,
* 4, 8, 16, 32 and 63 give each leg's weight (bench decoder, behavioural: bit k of vcode + 0.5)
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

* ---- the two blocks
xsa VDDA 0 IREF VCAS DC DF DR DT0 DT1 DT2 DT3 DT4 DT5 kiestep_srcarray
xst VDDA 0 DC DF DR DT0 DT1 DT2 DT3 DT4 DT5 X VG VTH CEN FEN TEN TRST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 kiestep_steer

.control
set num_threads=1
save i(vx) v(VDDA) v(CEN) v(FEN) v(DC) v(DF) v(VTH) v(VG)
* ---- trim: operating points at codes 0, 1, 2, 4, 8, 16, 32, 63, coarse current into X. A trim step
* is 1e-3 of the current: at reltol 1e-4 the operating points scatter by 0.3 step, so these take 1e-5
option reltol=1e-5
set s_icode = ( )
foreach c 0 1 2 4 8 16 32 63
  alter vcode dc = $c
  op
  set s_icode = ( $s_icode $&i(vx) )
end
alter vcode dc = 32
option reltol=1e-4
tran 10p 370n 0 200p
meas tran vdda_v find v(VDDA) at=1n
let hv = vdda_v/2
* ---- replica
meas tran vth_a find v(VTH) at=160n
meas tran vg_a find v(VG) at=160n
meas tran vth_b find v(VTH) at=360n
let vth_mv = (vth_a - vg_a)*1000
let vth_droop_mv = (vth_b - vth_a)*1000*(1000/200)
* ---- coarse pair: E20 = 205 ns, E24 = 245 ns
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
* ---- fine pair: E30 = 305 ns, E34 = 345 ns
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
* ---- buses
let bus_move_c_mv = (vdc_on - vdc_off)*1000
let bus_move_f_mv = (vdf_on - vdf_off)*1000
let bus_move_mv = max(abs(bus_move_c_mv), abs(bus_move_f_mv))
* ---- trim figures, with the fine current of the transient as the unit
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
.endc
.end
