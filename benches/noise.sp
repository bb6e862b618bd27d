* noise bench: input-referred noise of a Kiestep conversion, an estimate from .noise (ngspice has
* no periodic noise analysis and its devices are silent in transient). Four terms, added in power:
*  1. the zero-crossing comparator: its preamp's output noise (CLK high, the preamp amplifying, the
*     latch reset) integrated 1 kHz .. 10 GHz, divided by the preamp's gain at 1 kHz;
*  2. the integrator in reset (unity feedback through the reset switch): the noise across C,
*     OUT - X, integrated 1 kHz .. 10 GHz, is frozen onto C when the reset opens;
*  3. the coarse source's current noise, white level at 10 MHz, integrated over its on-time at 95 %
*     of full scale (15 cycles): q^2 = S_I x t_on / 2;
*  4. the fine source's likewise over 45 cycles.
* 1 LSB = If T / C = 0.390625 uA x 10 ns / 4 pF = 0.977 mV at OUT. The input current's own noise
* (the sense mirror's) is outside the macro and not counted.

* ---- 1. comparator, preamp active, latch in reset (CLK high); INP driven, INN held by 0.5 pF at VG
xc VDDA 0 CINP CINN VDDA COUT CIB kiestep_comp
xcload CBUF COUT VDD 0 sg13g2_buf_1
vcinp CINP 0 dc {0.2*vdd} ac 1
vcinn CINN 0 dc {0.2*vdd}
icib CIB 0 5u

* ---- 2. integrator in reset: RST high, IIN on X; the rundown drains at X as a 1.5 pF load
xi VDDA 0 IX IOUT IVG IIB VDDA IIN 0 kiestep_integ
vivg IVG 0 dc {0.2*vdd} ac 0
iiib IIB 0 10u
iiin IIN 0 1u
cix IX 0 1.5p
ciout IOUT 0 0.1p

* ---- 3, 4. source array and steering: coarse and fine on, into a 1 ohm sense resistor at VG
xs VDDA 0 SIREF SVCAS SDC SDF SDR SDT0 SDT1 SDT2 SDT3 SDT4 SDT5 kiestep_srcarray
xst VDDA 0 SDC SDF SDR SDT0 SDT1 SDT2 SDT3 SDT4 SDT5 SX SVG SVTH CEN FEN TEN TRST
+ T0 T1 T2 T3 T4 T5 kiestep_steer
isref SIREF 0 3.125u
vsvcas SVCAS 0 dc {vdd-0.75}
vsvg SVG 0 dc {0.2*vdd} ac 1
* the sense resistor is noiseless (noisy=0), so the voltage across it is the sources' noise alone
rsense SX SVG 1 noisy=0
* CEN = 1 for the coarse term; the fine term uses the same bench with FEN = 1 (see below)
vcen CEN 0 dc {vdd}
vfen FEN 0 dc 0
vten TEN 0 dc 0
vtrst TRST 0 dc 0
vt5 T5 0 dc {vdd}
vt4 T4 0 dc 0
vt3 T3 0 dc 0
vt2 T2 0 dc 0
vt1 T1 0 dc 0
vt0 T0 0 dc 0
cvth SVTH 0 0.5p

vdda VDDA 0 {vdd}
vddl VDD 0 {vdd}

.option rshunt=1e12
.csparam vsup={vdd}

.control
set num_threads=1
set sqrnoise=0
* each noise analysis makes two plots (spectra, then totals): noise1/2 .. noise7/8
* 1. comparator
noise v(xc.pa, xc.pb) vcinp dec 10 1k 10G
* 2. integrator in reset: the noise across C (OUT - X), frozen onto C when the reset opens
noise v(IOUT, IX) vivg dec 10 1k 10G
* 3. coarse current noise (1 ohm sense), spectrum 1 kHz .. 100 MHz: index 40 is 10 MHz
noise v(SX, SVG) vsvg dec 10 1k 100Meg
alter vcen dc = 0
alter vfen dc = $&vsup
* 4. fine current noise
noise v(SX, SVG) vsvg dec 10 1k 100Meg
* the preamp's gain at 1 kHz (the figures below are computed in this AC plot)
ac lin 1 1k 1k
let gain_pa = abs(v(xc.pa) - v(xc.pb))
let v_comp = noise2.onoise_total / gain_pa
let v_int = noise4.onoise_total
let s_c = noise5.onoise_spectrum[40]
let s_f = noise7.onoise_spectrum[40]
let lsb_v = 0.390625e-6 * 10e-9 / 4e-12
let lsb_q = 0.390625e-6 * 10e-9
let q_c = sqrt(s_c * s_c * 150e-9 / 2)
let q_f = sqrt(s_f * s_f * 450e-9 / 2)
let comp_lsb = v_comp / lsb_v
let integ_lsb = v_int / lsb_v
let coarse_lsb = q_c / lsb_q
let fine_lsb = q_f / lsb_q
let inoise_lsb = sqrt(comp_lsb^2 + integ_lsb^2 + coarse_lsb^2 + fine_lsb^2)
echo "preamp_gain = $&gain_pa"
echo "noise_comp_lsb = $&comp_lsb"
echo "noise_integ_lsb = $&integ_lsb"
echo "noise_coarse_lsb = $&coarse_lsb"
echo "noise_fine_lsb = $&fine_lsb"
echo "inoise_lsb = $&inoise_lsb"
* raw terms for the model's own estimate (kiestep/model.py)
let v_comp_uv = v_comp * 1e6
let v_integ_uv = v_int * 1e6
let s_coarse_pa = s_c * 1e12
let s_fine_pa = s_f * 1e12
echo "noise_comp_uv = $&v_comp_uv"
echo "noise_integ_uv = $&v_integ_uv"
echo "noise_coarse_pa = $&s_coarse_pa"
echo "noise_fine_pa = $&s_fine_pa"
.endc
.end
