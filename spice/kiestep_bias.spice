* kiestep_bias: constant-gm bias, cascode gate VCAS and virtual ground VG
.subckt kiestep_bias VDDA VSSA IBN1 IBN2 IBN3 VCAS VG

* ---- core
* NMOS unit diode, L 2 um to match the output units
xcore_diode N1  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
* K = 4 as four repeated units
xcore_k4a   P   N1  RS   VSSA sg13_lv_nmos w=2.8u l=2u
xcore_k4b   P   N1  RS   VSSA sg13_lv_nmos w=2.8u l=2u
xcore_k4c   P   N1  RS   VSSA sg13_lv_nmos w=2.8u l=2u
xcore_k4d   P   N1  RS   VSSA sg13_lv_nmos w=2.8u l=2u
* rppd for its small temperature coefficient
xcore_res   RS  VSSA VSSA rppd w=0.5u l=57.5u
* PMOS mirror, long L for gm/gds
xmirror_out   N1  P   VDDA VDDA sg13_lv_pmos w=4u l=4u
xmirror_diode P   P   VDDA VDDA sg13_lv_pmos w=4u l=4u

* ---- start-up
* detector pull-up, long and weak
xstart_pullup_a S   VSSA SM  VDDA sg13_lv_pmos w=0.15u l=10u
xstart_pullup_b SM  VSSA VDDA VDDA sg13_lv_pmos w=0.15u l=10u
* detector pull-down, a core unit
xstart_pulldown S   N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
* injector, pulls P low while the core is off
xstart_inject   P   S   VSSA VSSA sg13_lv_nmos w=0.5u l=1u

* ---- cascode gate VCN
xcasgate_source VCN P   VDDA VDDA sg13_lv_pmos w=4u l=4u
* Rc drop is PTAT like I0 R, so the output units keep their Vds where the cascode Vgs is highest
xcasgate_res    VCN C3  VSSA rppd w=0.5u l=172u
xcasgate_diode  C3  C3  VSSA VSSA sg13_lv_nmos w=2.8u l=2u

* ---- current outputs
* IBN1, four units
xout1_unit_a  O1  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
xout1_unit_b  O1  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
xout1_unit_c  O1  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
xout1_unit_d  O1  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
* cascode Vgs below the unit's, so the unit keeps its Vds
xout1_cascode IBN1 VCN O1 VSSA sg13_lv_nmos w=8u l=0.5u
* IBN2, one unit
xout2_unit_a  O2  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
xout2_cascode IBN2 VCN O2 VSSA sg13_lv_nmos w=2u l=0.5u
* IBN3, one unit
xout3_unit_a  O3  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
xout3_cascode IBN3 VCN O3 VSSA sg13_lv_nmos w=2u l=0.5u

* ---- VCAS
* PMOS diode near its zero-TC point at I0
xvcas_diode   VC1 VC1 VDDA VDDA sg13_lv_pmos w=4u l=5u
* rhigh spreads against I0 over corners, so I0 Rv holds
xvcas_res     VC1 VCAS VSSA rhigh w=0.5u l=19.2u
* sink, one cascoded core unit
xvcas_unit    OV  N1  VSSA VSSA sg13_lv_nmos w=2.8u l=2u
xvcas_cascode VCAS VCN OV VSSA sg13_lv_nmos w=4u l=0.5u
* decoupling against the array's gate coupling
xvcas_decap   VCAS VDDA cap_cmim w=20u l=20u

* ---- VG ladder
* Five equal units set VG = 0.2 VDDA at 1.5 uA (160 kohm each). VG feeds only gates, so the
* ladder sets no more than its recovery after power-up (0.6 us with the decoupling)
xvg_ladder1 VG   VSSA VSSA rhigh w=0.5u l=59u
xvg_ladder2 VG   G2   VSSA rhigh w=0.5u l=59u
xvg_ladder3 G2   G3   VSSA rhigh w=0.5u l=59u
xvg_ladder4 G3   G4   VSSA rhigh w=0.5u l=59u
xvg_ladder5 G4   VDDA VSSA rhigh w=0.5u l=59u
xvg_decap   VG   VSSA cap_cmim w=55u l=55u

.ends kiestep_bias
