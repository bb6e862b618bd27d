* model parameters: the integration capacitor C and the replica capacitor C_r at the corner
*
* Filled in and run by kiestep/model_params.py: the two cap_cmim instances with the w and l that the
* netlist gives kiestep_integ's XCI and kiestep_steer's xcr (the fields between at signs), each
* driven by 1 V of AC at 1 MHz; C = |Im I| / (2 pi f). The corner sets capacitance per area and edge.
@HEADER@

vc nc 0 dc 0 ac 1
xc nc 0 cap_cmim w=@C_W@ l=@C_L@
vr nr 0 dc 0 ac 1
xcr nr 0 cap_cmim w=@CR_W@ l=@CR_L@

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_ff = abs(imag(i(vc)))/(2*pi*1e6)*1e15
let cr_ff = abs(imag(i(vr)))/(2*pi*1e6)*1e15
echo "MODEL c_ff = $&c_ff"
echo "MODEL cr_ff = $&cr_ff"
.endc
.end
