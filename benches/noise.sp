* noise: input-referred noise of a conversion, an estimate from .noise

* ---- zero-crossing comparator, preamp active with the latch in reset
xcomp VDDA 0 CINP CINN VDDA COUT CIB kiestep_comp
xcload CBUF COUT VDD 0 sg13g2_buf_1
vcinp CINP 0 dc {0.2*vdd} ac 1
vcinn CINN 0 dc {0.2*vdd}
* IB from the bias block's IBN3, as in the core
xcbias VDDA 0 VDDA VDDA CIB CVCAS CVG kiestep_bias

* ---- integrator in reset
* the rundown drains as a load on X
xinteg VDDA 0 IX IOUT IVG IIB VDDA IIN 0 kiestep_integ
vivg IVG 0 dc {0.2*vdd} ac 0
iiib IIB 0 10u
iiin IIN 0 1u
cix IX 0 1.5p
ciout IOUT 0 0.1p

* ---- source array and steering into a sense resistor at VG
xarray VDDA 0 SIREF SVCAS SDC SDF SDR SDT0 SDT1 SDT2 SDT3 SDT4 SDT5 kiestep_srcarray
xsteer VDDA 0 SDC SDF SDR SDT0 SDT1 SDT2 SDT3 SDT4 SDT5 SX SVG SVTH CEN FEN TEN TRST
+ T0 T1 T2 T3 T4 T5 kiestep_steer
isref SIREF 0 3.125u
vsvcas SVCAS 0 dc {vdd-0.75}
vsvg SVG 0 dc {0.2*vdd} ac 1
* noiseless, so the voltage across it is the sources' noise alone
rsense SX SVG 1 noisy=0
* coarse on first, fine on in the second run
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

* ---- supplies
vdda VDDA 0 {vdd}
vddl VDD 0 {vdd}

.option rshunt=1e12
.csparam vsup={vdd}

.control
set num_threads=1
set sqrnoise=0

* ---- noise runs
* ngspice has no periodic noise analysis and its devices are silent in a transient, so four terms
* from .noise are added in power. The sense mirror's own noise is outside the macro.
* Each noise analysis makes two plots, spectra and then totals (noise1 to noise8).
* comparator, the preamp's output
noise v(xcomp.pa, xcomp.pb) vcinp dec 10 1k 10G
* integrator, the noise across C that the opening reset freezes
noise v(IOUT, IX) vivg dec 10 1k 10G
* coarse current, index 40 is 10 MHz
noise v(SX, SVG) vsvg dec 10 1k 100Meg
alter vcen dc = 0
alter vfen dc = $&vsup
* fine current
noise v(SX, SVG) vsvg dec 10 1k 100Meg

* ---- figures
* The comparator's term is referred to its input by the preamp's gain at 1 kHz. Each source's white
* level is integrated over its on-time at 95 % of full scale (15 coarse, 45 fine cycles).
ac lin 1 1k 1k
let gain_pa = abs(v(xcomp.pa) - v(xcomp.pb))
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
