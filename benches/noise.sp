* noise: input-referred noise of a conversion, an estimate from .noise

* ---- bias, as the core wires it
* IBN2 feeds the threshold comparator, here at rest with both inputs at VG
xbias VDDA 0 BIBI BIBC1 BIBC2 BVCAS BVG kiestep_bias
xcth VDDA 0 BVG BVG VDDA CTHO BIBC1 kiestep_compth
xctload CTBUF CTHO VDD 0 sg13g2_buf_1

* ---- zero-crossing comparator, preamp active with the latch in reset
* INN on VG and INP on VG through the noise input
xcomp VDDA 0 CINP BVG VDDA COUT BIBC2 kiestep_comp
xcload CBUF COUT VDD 0 sg13g2_buf_1
vcinp CINP BVG dc 0 ac 1

* ---- integrator in reset
* the rundown drains as a load on X
xinteg VDDA 0 IX IOUT IVG BIBI VDDA IIN 0 kiestep_integ
vivg IVG BVG dc 0 ac 0
iiin IIN 0 1u
cix IX 0 1.5p
ciout IOUT 0 0.1p

* ---- source array and steering into a sense resistor at VG
xarray VDDA 0 SIREF BVCAS SDC SDF SDR SDT0 SDT1 SDT2 SDT3 SDT4 SDT5 kiestep_srcarray
xsteer VDDA 0 SDC SDF SDR SDT0 SDT1 SDT2 SDT3 SDT4 SDT5 SX SVG SVTH CEN FEN TEN TRST
+ T0 T1 T2 T3 T4 T5 SVG kiestep_steer
isref SIREF 0 3.125u
vsvg SVG BVG dc 0 ac 1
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
