* model parameters: the integration capacitor C and the replica capacitor C_r at the corner
@HEADER@

* ---- the two capacitors as the netlist sizes them, 1 V of AC each
vc nc 0 dc 0 ac 1
xcap_c nc 0 cap_cmim w=@C_W@ l=@C_L@
vr nr 0 dc 0 ac 1
xcap_cr nr 0 cap_cmim w=@CR_W@ l=@CR_L@

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_ff = abs(imag(i(vc)))/(2*pi*1e6)*1e15
let cr_ff = abs(imag(i(vr)))/(2*pi*1e6)*1e15
echo "MODEL c_ff = $&c_ff"
echo "MODEL cr_ff = $&cr_ff"
.endc
.end
