* model parameters: offsets and preamp time constant of the two comparators
@HEADER@
.include @NETLIST@

* ---- supplies
vdda VDDA 0 {vdd}
vdd VDD 0 {vdd}

* ---- bias, as in the core
xbias VDDA 0 VDDA IBC1 IBC2 VCAS VGB kiestep_bias

* ---- clock and its gating, as in the core
* CMPEN rises at 80 ns, then a decision at every falling edge
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk_r 50
xclkbuf CLK clk_r VDD 0 sg13g2_buf_4
vcmpen ncmpen 0 pwl(0 0 80.1n 0 80.15n {vdd})
xrcmpen CMPEN ncmpen 0 rppd w=1u l=1u
xiclk clkb CLK VDD 0 sg13g2_inv_1
xncl cclk clkb CMPEN VDD 0 sg13g2_nand2_2

* ---- INN of each, VG and VTH held on their capacitors
.param vgn={0.2*vdd}
.param vthn={0.2*vdd + 0.086}
vinnz ninnz 0 {vgn}
xrinnz INNZ ninnz 0 rppd w=0.5u l=4u
xcinnz INNZ 0 cap_cmim w=55u l=55u
vinnt ninnt 0 {vthn}
xrinnt INNT ninnt 0 rppd w=0.5u l=4u
xcinnt INNT 0 cap_cmim w=25.8u l=25.8u

* ---- INP of each
* a 2 mV step at 30 ns for the preamp's time constant, then a ramp up and down across INN
vinpz ninpz 0 pwl(0 {vgn-1m} 30n {vgn-1m} 30.05n {vgn+1m} 90n {vgn+1m} 90.05n {vgn-1m}
+ 100n {vgn-1m} 600n {vgn+1m} 1100n {vgn-1m})
xrinpz INPZ ninpz 0 rppd w=1u l=1u
vinpt ninpt 0 pwl(0 {vthn-1m} 30n {vthn-1m} 30.05n {vthn+1m} 90n {vthn+1m} 90.05n {vthn-1m}
+ 100n {vthn-1m} 600n {vthn+1m} 1100n {vthn-1m})
xrinpt INPT ninpt 0 rppd w=1u l=1u

* ---- comparators
xczc VDDA 0 INPZ INNZ cclk OZ IBC2 kiestep_comp
xcth VDDA 0 INPT INNT cclk OT IBC1 kiestep_compth
xbz BZ OZ VDD 0 sg13g2_buf_1
xbt BT OT VDD 0 sg13g2_buf_1

.control
set num_threads=1
save v(VDDA) v(cclk) v(OZ) v(OT) v(INPZ) v(INNZ) v(INPT) v(INNT) v(xczc.pa) v(xczc.pb) v(xcth.pa) v(xcth.pb)
tran 20p 1100n 0 200p
meas tran vsup avg v(VDDA) from=1n to=2n
let vh = 0.5*vsup

* ---- preamp time constants, each comparator's own
meas tran d0 find v(xczc.pa) at=29.9n
meas tran d0b find v(xczc.pb) at=29.9n
meas tran d1 find v(xczc.pa) at=79n
meas tran d1b find v(xczc.pb) at=79n
let dd0 = d0 - d0b
let dd1 = d1 - d1b
let d63 = dd0 + 0.632*(dd1 - dd0)
let pdiff = v(xczc.pa) - v(xczc.pb)
meas tran t63 when pdiff=$&d63 cross=1 td=30n
let tau_p_ns = (t63 - 30.025n)*1e9
echo "MODEL tau_p_ns = $&tau_p_ns"
meas tran e0 find v(xcth.pa) at=29.9n
meas tran e0b find v(xcth.pb) at=29.9n
meas tran e1 find v(xcth.pa) at=79n
meas tran e1b find v(xcth.pb) at=79n
let de0 = e0 - e0b
let de1 = e1 - e1b
let e63 = de0 + 0.632*(de1 - de0)
let tdiff = v(xcth.pa) - v(xcth.pb)
meas tran t63th when tdiff=$&e63 cross=1 td=30n
let tau_th_ns = (t63th - 30.025n)*1e9
echo "MODEL tau_th_ns = $&tau_th_ns"
let step_mv = 0.04

* ---- zero-crossing comparator offset
* INP - INN 0.2 ns before the strobe of the first decision that flips OUT, less half a step up and
* plus half a step down. The preamp's lag cancels in the mean.
meas tran tupz when v(OZ)=$&vh rise=1 td=101n
meas tran tdwz when v(OZ)=$&vh fall=1 td=601n
let tupzw = tupz - 10n
let tdwzw = tdwz - 10n
meas tran tcuz when v(cclk)=$&vh fall=1 td=$&tupzw
meas tran tcdz when v(cclk)=$&vh fall=1 td=$&tdwzw
let tsuz = tcuz - 0.2n
let tsdz = tcdz - 0.2n
meas tran upzp find v(INPZ) at=$&tsuz
meas tran upzn find v(INNZ) at=$&tsuz
meas tran dwzp find v(INPZ) at=$&tsdz
meas tran dwzn find v(INNZ) at=$&tsdz
let vos_zc_mv = 0.5*(((upzp - upzn)*1e3 - step_mv/2) + ((dwzp - dwzn)*1e3 + step_mv/2))
let lag_zc_mv = 0.5*(((upzp - upzn)*1e3 - step_mv/2) - ((dwzp - dwzn)*1e3 + step_mv/2))
let tup_zc_ns = tupz*1e9
let tdw_zc_ns = tdwz*1e9
echo "MODEL vos_zc_mv = $&vos_zc_mv"
echo "MODEL lag_zc_mv = $&lag_zc_mv"
echo "MODEL tup_zc_ns = $&tup_zc_ns"
echo "MODEL tdw_zc_ns = $&tdw_zc_ns"

* ---- threshold comparator offset
meas tran tupt when v(OT)=$&vh rise=1 td=101n
meas tran tdwt when v(OT)=$&vh fall=1 td=601n
let tuptw = tupt - 10n
let tdwtw = tdwt - 10n
meas tran tcut when v(cclk)=$&vh fall=1 td=$&tuptw
meas tran tcdt when v(cclk)=$&vh fall=1 td=$&tdwtw
let tsut = tcut - 0.2n
let tsdt = tcdt - 0.2n
meas tran uptp find v(INPT) at=$&tsut
meas tran uptn find v(INNT) at=$&tsut
meas tran dwtp find v(INPT) at=$&tsdt
meas tran dwtn find v(INNT) at=$&tsdt
let vos_th_mv = 0.5*(((uptp - uptn)*1e3 - step_mv/2) + ((dwtp - dwtn)*1e3 + step_mv/2))
let lag_th_mv = 0.5*(((uptp - uptn)*1e3 - step_mv/2) - ((dwtp - dwtn)*1e3 + step_mv/2))
let tup_th_ns = tupt*1e9
let tdw_th_ns = tdwt*1e9
echo "MODEL vos_th_mv = $&vos_th_mv"
echo "MODEL lag_th_mv = $&lag_th_mv"
echo "MODEL tup_th_ns = $&tup_th_ns"
echo "MODEL tdw_th_ns = $&tdw_th_ns"
.endc
.end
