* model parameters: the analog core through a scripted, shortened conversion
@HEADER@
.include @NETLIST@
.include @CORE@
.option rshunt=1e12
* the whole core's operating point at the slow process needs more than the default 100 Newton
* iterations (doc/failures.md)
.option itl1=300

* ---- core, every block on transistors
xcore VDDA 0 VDD 0 CLK IIN IREF RSTNL WINL CENL FENL TENL TRSTNL CMPENL CTH CZC
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 kiestep_core

* ---- supplies, clock, input and reference as in the conversion deck
vdda vdda_s 0 {vdd}
rvdda vdda_s VDDA 0.5
vddd vddd_s 0 {vdd}
rvddd vddd_s VDD 0.5

vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk_r 50
xclkbuf CLK clk_r VDD 0 sg13g2_buf_4

iin IIN 0 dc @IIN@
riin IIN 0 1G
ciin IIN 0 0.3p
iref IREF 0 dc 3.125u
rref IREF 0 1G
cref IREF 0 0.3p

* ---- trim pins, TRIM = 32
vtrim5 ntr5 0 {vdd}
rtrim5 ntr5 TRIM5 1k
vtrim4 ntr4 0 0
rtrim4 ntr4 TRIM4 1k
vtrim3 ntr3 0 0
rtrim3 ntr3 TRIM3 1k
vtrim2 ntr2 0 0
rtrim2 ntr2 TRIM2 1k
vtrim1 ntr1 0 0
rtrim1 ntr1 TRIM1 1k
vtrim0 ntr0 0 0
rtrim0 ntr0 TRIM0 1k

* ---- scripted logic
* Bench sources in a fixed sequence stand in for the control logic, so that every phase has a
* known length.
vrst nrst 0 pwl(0 0 210.1n 0 210.15n {vdd})
vtrst ntrst 0 pwl(0 0 @TEN_ON@.1n 0 @TEN_ON@.15n {vdd})
vten nten 0 pwl(0 0 @TEN_ON@.1n 0 @TEN_ON@.15n {vdd} 200.1n {vdd} 200.15n 0)
vwin nwin 0 pwl(0 0 210.1n 0 210.15n {vdd} @WIN_END@.1n {vdd} @WIN_END@.15n 0)
vcmpen ncmpen 0 pwl(0 0 @WIN_END@.1n 0 @WIN_END@.15n {vdd})
vcen ncen 0 pwl(0 0 490.1n 0 490.15n {vdd} 520.1n {vdd} 520.15n 0)
vfen nfen 0 pwl(0 0 600.1n 0 600.15n {vdd} 760.1n {vdd} 760.15n 0)
xrrst RSTNL nrst 0 rppd w=1u l=1u
xrtrst TRSTNL ntrst 0 rppd w=1u l=1u
xrten TENL nten 0 rppd w=1u l=1u
xrwin WINL nwin 0 rppd w=1u l=1u
xrcmpen CMPENL ncmpen 0 rppd w=1u l=1u
xrcen CENL ncen 0 rppd w=1u l=1u
xrfen FENL nfen 0 rppd w=1u l=1u

.control
set num_threads=1
save v(VDDA) v(CLK) v(xcore.out) v(xcore.vg) v(xcore.vth) v(xcore.cclk)
tran 20p @TSTOP@ 0 0.2n
meas tran vsup avg v(VDDA) from=1n to=2n
let vh = 0.5*vsup

* ---- clock delay and strobe at the macro's pin
meas tran tclkr when v(CLK)=$&vh rise=1 td=199n
meas tran tcclkf when v(xcore.cclk)=$&vh fall=1 td=@T_W@n
let clk_delay_ns = (tclkr - 200n)*1e9
let strobe_ns = (tcclkf - tclkr - (@T_W@n - 200n))*1e9
echo "MODEL clk_delay_ns = $&clk_delay_ns"
echo "MODEL strobe_ns = $&strobe_ns"

* ---- threshold replica, VTH - VG at three points
meas tran vth_a find v(xcore.vth) at=220n
meas tran vg_a find v(xcore.vg) at=220n
meas tran vth_b find v(xcore.vth) at=@WIN_END@n
meas tran vg_b find v(xcore.vg) at=@WIN_END@n
meas tran vth_c find v(xcore.vth) at=@T_W@n
meas tran vg_c find v(xcore.vg) at=@T_W@n
* VG's recovery from the C_r reset
meas tran vg_op find v(xcore.vg) at=5n
let vg_a_mv = (vg_a - vg_op)*1e3
let vg_b_mv = (vg_b - vg_op)*1e3
echo "MODEL vg_a_mv = $&vg_a_mv"
echo "MODEL vg_b_mv = $&vg_b_mv"
let vth_a_mv = (vth_a - vg_a)*1e3
let vth_b_mv = (vth_b - vg_b)*1e3
let vth_c_mv = (vth_c - vg_c)*1e3
echo "MODEL vth_a_mv = $&vth_a_mv"
echo "MODEL vth_b_mv = $&vth_b_mv"
echo "MODEL vth_c_mv = $&vth_c_mv"

* ---- OUT - VG after the window
meas tran vo_w find v(xcore.out) at=@T_W@n
meas tran vg_w find v(xcore.vg) at=@T_W@n
let vw_mv = (vo_w - vg_w)*1e3
echo "MODEL vw_mv = $&vw_mv"
@RUNDOWN@
.endc
.end
