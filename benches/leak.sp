* leak: current into the virtual ground X in the window and in the rundown, with X at VG

.include $ROOT/spice/kiestep_core.spice
* the whole core's operating point at the slow process needs more than the default 100 Newton
* iterations (doc/failures.md)
.option itl1=300

* window and rundown times of a 95 % conversion (t95 is 1.6 us)
.csparam t_window=1u t_rundown=0.6u lsb=3.90625f

* ---- core, every block on transistors
xcore VDDA 0 VDD 0 CLK IIN IREF RSTNL WINL CENL FENL TENL TRSTNL CMPENL CTH CZC
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 kiestep_core

* ---- supplies, reference and input as in the conversion deck
vdda VDDA 0 {vdd}
vddd VDD 0 {vdd}
iref IREF 0 dc 3.125u
rref IREF 0 1G
cref IREF 0 0.3p
* The sense mirror's own output resistance is left out, because at X it would read as leakage.
iin IIN 0 dc 0
ciin IIN 0 0.3p

* ---- X held at VG, OUT 0.4 V above it
* vx measures the current that the macro's devices put into X.
ex nx 0 xcore.vg 0 1
vx xcore.x nx 0
bout xcore.out 0 v=v(xcore.vg)+0.4

* ---- clock held low, trim 32
vclk CLK 0 0
vtrim5 TRIM5 0 {vdd}
vtrim4 TRIM4 0 0
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0

* ---- logic outputs, window state
vrstn nrstn 0 {vdd}
vwin nwin 0 {vdd}
vcen ncen 0 0
vfen nfen 0 0
vten nten 0 0
vtrstn ntrstn 0 {vdd}
vcmpen ncmpen 0 0
xrrstn RSTNL nrstn 0 rppd w=1u l=1u
xrwin WINL nwin 0 rppd w=1u l=1u
xrcen CENL ncen 0 rppd w=1u l=1u
xrfen FENL nfen 0 rppd w=1u l=1u
xrten TENL nten 0 rppd w=1u l=1u
xrtrstn TRSTNL ntrstn 0 rppd w=1u l=1u
xrcmpen CMPENL ncmpen 0 rppd w=1u l=1u

.control
set num_threads=1
save i(vx) v(xcore.vg) v(IIN) v(VDDA)

* ---- window: input switch on, dump off
op
set s_win = "$&i(vx)"
set s_vg = "$&v(xcore.vg)"
set s_vdd = "$&v(VDDA)"

* ---- rundown: input in the dump, both rundown currents steered to VSSA
alter vwin dc = 0
alter vcmpen dc = $s_vdd
op
set s_run = "$&i(vx)"

* ---- rundown with the largest input, 1.2 x full scale
alter iin dc = 2.4u
op
set s_vin = "$&v(IIN)"

* ---- figures
let leak_window_na = $s_win*1e9
let leak_rundown_na = $s_run*1e9
let leak_x_na = max(abs(leak_window_na), abs(leak_rundown_na))
let leak_x_lsb = (abs($s_win)*t_window + abs($s_run)*t_rundown)/lsb
let dump_vin_v = $s_vin
let vg_v = $s_vg
if vg_v < 0.1*$s_vdd or vg_v > 0.3*$s_vdd
  echo "leak: VG is $&vg_v V, so the bias did not come up"
  quit 1
end
* The sense mirror's compliance is set by the window, where IIN sits at VG.
if dump_vin_v < vg_v or dump_vin_v > $s_vdd
  echo "leak: IIN is $&dump_vin_v V with the input in the dump, below VG"
  quit 1
end
echo "leak_window_na = $&leak_window_na"
echo "leak_rundown_na = $&leak_rundown_na"
echo "leak_x_na = $&leak_x_na"
echo "leak_x_lsb = $&leak_x_lsb"
echo "dump_vin_v = $&dump_vin_v"
.endc
.end
