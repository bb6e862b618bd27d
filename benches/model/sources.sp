* model parameters: rundown currents of kiestep_srcarray through kiestep_steer, biased by kiestep_bias
@HEADER@
.include @NETLIST@
.option rshunt=1e12

* ---- supplies
vdda VDDA 0 {vdd}

* ---- bias and reference
* the bias block's current outputs only sink, so they go to VDDA
xbias VDDA 0 VDDA VDDA VDDA VCAS VGB kiestep_bias
iref IREF 0 dc 3.125u
rref IREF 0 1G

* ---- virtual ground, vx measures the current into X
vx nx 0 {0.2*vdd}
xrx X nx 0 rppd w=1u l=1u
vvg nvg 0 {0.2*vdd}
xrvg VG nvg 0 rppd w=0.5u l=4u

* ---- logic inputs
vcen ncen 0 {vdd}
xrcen CEN ncen 0 rppd w=0.5u l=4u
vfen nfen 0 0
xrfen FEN nfen 0 rppd w=0.5u l=4u
vten TEN 0 0
vtrst TRST 0 0
vvth VTH 0 {0.2*vdd + 0.08}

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
xsteer VDDA 0 DC DF DR DT0 DT1 DT2 DT3 DT4 DT5 X VG VTH CEN FEN TEN TRST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VG kiestep_steer

.control
set num_threads=1
save i(vx) i(vvth) v(VDDA)
op
set vhi = "$&v(VDDA)"

* ---- coarse current at codes 0, 2^k and 63
foreach c 0 1 2 4 8 16 32 63
  alter vcode dc = $c
  op
  let ic_na = i(vx)*1e9
  echo "MODEL ic_na_$c = $&ic_na"
end

* ---- fine alone, then both off
alter vcode dc = 32
alter vcen dc = 0
alter vfen dc = $vhi
op
let if_na = i(vx)*1e9
echo "MODEL if_na = $&if_na"
alter vfen dc = 0
op
let ioff_na = i(vx)*1e9
echo "MODEL ioff_na = $&ioff_na"

* ---- replica into VTH
alter vten dc = $vhi
op
let ir_na = i(vvth)*1e9
echo "MODEL ir_na = $&ir_na"
.endc
.end
