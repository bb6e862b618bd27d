Kiestep design review
=====================

The plan (blocks, ports, sequence, budgets) was reviewed before design by reviews that worked
concrete cases through it by hand (first round: R1..R8; second round: S1, S2). Nothing in those
reviews was simulated. The rows T1..T11 come from a later review that ran each block at the
operating point that the whole core gives it. This table keeps each failing case, its severity, the fix (or the reason for
none) and the test or run that covers it. "pending" names a run that is not built yet; it stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run that covers it
   * - R1
     - Integrator lag during coarse (Ic x tau, 0.53..0.83 Qc at 30 MHz) with a ladder threshold of
       +-20 % drives the residue negative: missing codes, 95 % reading 511.
     - serious
     - Coarse threshold from a charge replica (one unit into C_r = C/8 for N_THR = 11 cycles),
       tracking C, If and T; GBW >= 40 MHz; residue (0.35, 2.05] Qc.
     - conv5_tt, conv95_tt, conv5, conv95 (``adc``); hand-over sweep across a coarse boundary on
       transistors (``make handover``, results in doc/runs/); model DNL (pending).
   * - R2
     - Rundown buses parked at VSSA with triode switches swing about VG at each coarse start
       (5..20 fC), read as gain; off NMOS switches leak at 105 C.
     - serious
     - PMOS steering switches with the on-gate at VSSA and the off-gate at VDDA, saturated in both
       states, so the bus sits at Vsg; budget: bus < 10 mV, charge per pair <= 1 fC.
     - ``steer`` bench (bus_move_mv, q_pair_fc) at tt, slow, fast; conv rows at the fast corner.
       ``signoff sim signoff/kiestep.toml steer --corner tt|slow|fast`` (schematic): bus moves
       3.4 / 2.7 / 4.7 mV (coarse), charge per pair -0.01 / 0.13 / -0.12 fC (spread 0.24 fC).
   * - R3
     - The error budget did not close (noise counted twice, integer offset word, trim residual,
       fine-current error at 5 %).
     - serious
     - Budget rewritten: no device noise in the transient rows, offset word in 1/4 LSB, dithered
       trim reads; 1.29 LSB at typical, 2.69 LSB at the corners.
     - conv5_tt, conv95_tt, conv5, conv95.
   * - R4
     - Unit mismatch underestimated (width mismatch per device; gm/ID 9..9.5 at -40 C): a 2 x 10 um
       unit fails the 100-run ratio check with 5..30 % probability.
     - serious
     - Unit W 4 um, L 2 x 10 um. The kit's gm/ID table (doc/gmid) gives gm/ID 9 at tt and 10 at ss,
       -40 C for this unit at 0.39 uA, above the plan's 7; the ratio row is judged by Monte Carlo.
     - ratio_mc (``ratio``, 100 seeded samples at slow, ratio_err_pct printed for the spread).
       ``signoff sim signoff/kiestep.toml ratio --corner slow --samples 100`` (schematic): 100 of
       100 within 1 %, sigma 0.265 %, worst -0.77 %.
   * - R5
     - Integer c90 - c10 reads the gain only to 0.24 %, so the half-step test fires on every die.
     - moderate
     - Four conversions per trim point (10 %, 90 %, each also 1/2 LSB higher), acceptance 0.17 %,
       one corrective step at most, offset word in 1/4 LSB.
     - tests/test_trim.py (known code sets, both orders, out-of-range trim, garbled input);
       conv rows at typical.
   * - R6
     - The trim chain cannot overlap two-conversion runs: 9..12 min a corner.
     - moderate
     - Single-conversion runs side by side, comparator clock gated, only measured nodes saved,
       each conversion stops when DONE rises.
     - ``adc`` prints conversion_wall_max_s and bench_wall_s; .ci/run prints each bench's time.
   * - R7
     - Edges aligned to CLK within 100 ps cannot hold (flop clock-to-output 0.19..0.29 ns).
     - moderate
     - Budget the on-time error (<= 50 ps) and CLK-to-current delay (<= 1 ns, counted in the lag).
     - ``steer`` bench (t_on_err_ps). ``signoff sim ... steer`` (schematic): coarse 4 / 18 / -8 ps
       at tt / slow / fast (spread 26 ps against the 20 ps asked: open); fine -107 ps at slow, which
       is 0.012 LSB of charge (open, listed in doc/failures.md).
   * - R8
     - A coarse threshold up to 0.384 V leaves a PMOS preamp tail about 50 mV at slow, -40 C.
     - moderate
     - VG = 0.2 VDDA; VTH = VG + 86 mV <= 0.31 V at 1.08 V; comparator INN 0.2..0.36 V.
     - ``comp`` bench at slow with INN at 0.31 V (t_dec_ns); crossings run (pending).
       ``signoff sim ... comp`` (schematic): 1.20 / 1.91 / 1.03 ns at tt / slow / fast.
   * - S1
     - The comparators reset on the clock edge on which the logic samples them; with a clock tree
       on silicon the logic may read the reset level (every code 511 with OVR), and nothing times
       the comparator-to-logic path.
     - serious
     - A set-reset latch after each comparator's latch holds the decision through the whole reset
       phase, so CTH/CZC change only at a decision; the comparator clock is NAND(NOT CLK, CMPEN), so
       it rests high (reset) when disabled and CMPEN cannot clip a strobe. The flow constrains
       CTH/CZC with their earliest (5.4 ns) and latest (8.3 ns) arrival after the rising edge: the
       clock's fall at 5 ns, the slowest decision from the comparator bench (1.91 ns for 1 mV at
       slow, schematic, S14) with 0.85 ns for smaller overdrives, and 0.5 ns of clock gate and buffer.
     - ``comp`` bench (the output held through the reset phase); ``flow`` (flow_slack with the
       CTH/CZC arrival windows in flow/constraint.sdc).
   * - S2
     - The code saturates at 511 before the host subtracts the offset: a die with a +6 LSB offset
       reads 1.99 uA as 505 with a false over-range.
     - serious
     - CODE is the unsaturated count 32 Nc + Nf on ten bits; the host subtracts the offset word,
       rounds, then saturates to nine bits and judges over range; OVR only for a count at its cap.
     - tests/logic/tb_kiestep_ctrl.sv (codes up to 1.02 of full scale read unsaturated; OVR only
       at a cap); tests/test_trim.py (host_code).

   * - S3
     - (found in design, from the model over all codes at tt, slow and fast) The check cycle compares
       the static OUT with VTH, where no lag acts, while the coarse phase acts about 1.3 Qc below
       VTH. Every input between the two goes to fine alone: with VTH at 14 replica cycles that is up
       to Nf = 122 (5 short of the fine cap, a false OVR away) and 225 cycles, 2.25 us, for about
       5 % of the inputs (near 23 % of full scale). The plan's "any input <= 1.82 us" did not count
       the check's threshold.
     - moderate
     - The replica charges C_r for N_CHK = 10 cycles in reset (the check's threshold, about 84 LSB)
       and N_ADD = 4 more from the check cycle on (the coarse threshold, as at 14 cycles). An input
       just above the check has a residue of at least 0.6 Qc after one or two coarse cycles.
     - tests/test_model.py (the split keeps codes and bounds fine-only conversions);
       tests/logic/tb_kiestep_ctrl.sv (TEN cycles); the ``model`` bench's t_max_us and nf_max over
       all codes (CI, model): 2.01 / 1.96 / 2.06 us and 98 / 93 / 103 fine counts at tt / slow /
       fast, down from 2.22 / 2.18 / 2.25 us; still over 2 us for about 1 % of inputs at fast
       (listed in signoff/pending); conv rows at every corner.

   * - S4
     - The main job (``make convert``) stopped with shutil.SameFileError: the logic compiled into the
       run folder was copied onto itself. CI never ran it.
     - serious
     - The runner copies the logic only when it is another file; .ci/run runs ``make convert``.
     - tests/test_conversion.py (logic already in the run folder); .ci/run.
   * - S5
     - The stability measure passed a loop with no unity crossing: ``vector(6)`` holds 0..5, so
       the crossing counters began at 1 and 4 and the guard always held (pm printed as 1e9).
     - serious
     - The measurement is one included file, ``benches/stb_margin.ctl``, used by the bench and by
       its test decks; counters start from 0; a loop with no crossing, not above 1 at the bottom
       of the sweep or not below 1 at the top prints the reason and quits 1.
     - tests/test_stb.py on ideal loops in tests/cases/ (known margins, worst of two loops in both
       orders, decks that must fail).
   * - S6
     - Phase margin 53.9 deg at ff, wcs, -40 C, 1.32 V (56.5 at ss, wcs, -40 C, 1.32 V), below
       the 55 deg row at crossings outside the three sign-off corners.
     - serious
     - Nulling resistor 22 -> 18 kohm: 66.6 deg at the worst of the 16 crossings; GBW 58.9 MHz at
       slow; the integrator's current is unchanged.
     - ``pm`` at tt, slow, fast; row pm_crossing of signoff/crossings.toml at the crossings that
       came within 5 % of the row; ``make crossings`` (doc/runs/crossings.md, schematic).
   * - S7
     - The integrator lags the coarse ramp by 21.5 mV at slow, with a ring of -4.7 then +12.9 mV at
       the hand-over.
     - minor
     - No change needed: the lag is charge not yet moved onto C and is returned during fine; it is
       0.69 Qc, inside the 0.55 +-0.2 Qc budget, the model carries it, and it settles to 0.5 mV in
       47 ns at slow against the 110 ns (11 fine cycles) that the smallest residue leaves. The
       -4.7 mV undershoot is smaller than the smallest residue at the hand-over (10.9 mV).
     - conv5, conv95, agree5, agree95 (``adc``); the hand-over sweeps at slow and fast
       (doc/runs/handover_slow.md, handover_fast.md, schematic): at slow the first conversion
       with Nc = 4 keeps 11 fine cycles and the codes step by 0 or 1 across it.
   * - S8
     - The bias after a brown-out (VDDA 1.08 -> 0.4 V for 2 us): at slow the core current falls
       to 0.03 uA.
     - moderate
     - No change needed: the dip leaves the PMOS mirror's gate near ground, so the core conducts as
       soon as VDDA returns (recovery to 90 % in about 0.8 us at every corner and crossing).
     - ``brownout`` bench and row at tt, slow, fast (9.45 / 5.25 / 16.15 uA after recovery,
       schematic); the 16 crossings (``make crossings``).
   * - S9
     - VDDA - VCAS leaves the array's 0.75 +- 0.06 V at eight crossings (0.64 .. 0.87 V): the
       generator drifts about 0.75 mV/K, which the sign-off corners (ss cold, ff hot) cancel.
     - moderate
     - Open: the ratio moves by 0.04 % at 0.87 V (scratch run, schematic), well inside its 1 %;
       the generator is not yet mended.
     - row vcas_crossing of signoff/crossings.toml (listed in signoff/pending).
   * - S10
     - The drawn array: a slip in the layout script (a unit's drain on another leg's track, a
       finger in the wrong splitter group) would change the ratio or a trim step with nothing to
       catch it on the schematic.
     - serious
     - LVS of the drawn array in signoff/srcarray.toml (kind analog), and every bench of the
       converter simulates the extracted array (capacitance only).
     - signoff/srcarray.toml: drc, lvs, array_ratio (tt, slow, fast); fault
       fine_drain_on_coarse_track (caught by lvs); fault fine_unit_wide (caught by ratio_mc on the
       extracted array; since T1 by array_ratio in signoff/srcarray.toml).

   * - S11
     - The rundown buses dip at each switch edge (DC 40 mV, DF 32 mV, recovering in 10 ns) against
       the plan's 10 mV between states.
     - minor
     - No change: the 10 mV budget is for the bus between its two steady states (2.7 to 4.7 mV,
       ``steer`` bus_move_mv); the dip at an edge is the switches' gate charge, which returns
       within the cycle, and its net effect is the charge per on/off pair, within 1 fC at every
       corner (-0.15 .. 0.13 fC, q_pair_fc).
     - ``steer`` at tt, slow, fast and the 16 crossings (q_pair_fc, bus_move_mv).
   * - S12
     - VTH was not held: at fast it rose 66.5 mV over the window and fell about 5 mV a strobe in
       coarse (13 mV and 0.9 mV at slow), because the threshold comparator's input pair (W 26 um,
       L 1 um) sat on the 0.5 pF C_r; and two reset cycles left C_r with the previous conversion's
       history (VTH - VG 70.8 mV after power-up, 66 mV after any later conversion).
     - serious
     - A threshold comparator of its own, kiestep_compth, with a W 4 um L 0.5 um pair; C_r 1 pF
       fed by two replica units (0.25 Qc a cycle as before); C_r reset to OUT, not VG, held in
       reset whenever the converter is idle and in the first two reset cycles, through an
       active-low TRSTN (a register at its reset value holds C_r, so the operating point has a DC
       path at every corner).
     - ``vth`` bench and rows vth_hold (at most 6.25 mV, 0.2 Qc/C) and vth_reset (at most 1 mV):
       2.15 / 1.33 / 4.43 mV and 0.002 / 0.081 / 0.001 mV at tt / slow / fast (``signoff sim
       signoff/kiestep.toml vth``, schematic); whole conversions at slow and fast with the wave
       file (VTH moved 1.2 mV at slow in the window).
   * - S13
     - Conversion time over all codes: fine-only conversions took up to 2.06 us at fast, and one
       replica unit on 1 pF (0.125 Qc a cycle) left the model's DNL at 0.87 LSB at slow, because
       the coarse threshold rose more slowly than the integrator's lag and a conversion with four
       coarse cycles kept only 5 fine cycles.
     - serious
     - Two replica units, N_CHK = 10 and N_ADD = 4; the longest conversion over all codes is a row.
       The threshold comparator's offset may lie between -8 and +9 mV at slow (wider at tt and
       fast) before the DNL passes 0.3 LSB or a conversion 2.0 us (the model with its offset moved,
       parameters of the run below).
     - fault c_r_half_size (C_r left at 0.5 pF, the size for one replica unit, so the threshold
       doubles; caught by model_t_max, since T1 by vth_step on the short vthstep bench); rows model_t_max (at most 2.0 us) and model_dnl (stretch): 1.88 / 1.90 / 1.87 us and
       0.123 / 0.124 / 0.121 LSB at tt / slow / fast, fine cycles after coarse 21..61 / 17..63 /
       23..65 (``signoff sim signoff/kiestep.toml model``, model on the extracted array). On
       transistors the hand-over from Nc = 3 to 4 comes lower than in the model (135.0 LSB and
       11 fine cycles at slow against 142.2 LSB and 17, doc/runs/handover_slow.md), so the
       threshold comparator's negative offset allowance at slow is smaller than the model says
       (listed in signoff/pending with that comparator's offset).
       The model's slowest input at slow and four below it, converted on transistors
       (doc/runs/conversion_time.md): at most 1.86 us.

   * - S14
     - (found in design) Comparator offset sigma 1.63 mV over 20 mismatch samples at tt (worst
       +5.2 mV) against the plan's 1.5 mV, and 3.2 mV at fast. The latch's mismatch reached the
       input through a preamp gain of 5.7 (4.5 at fast).
     - moderate
     - Preamp loads 70 kohm (gain 6.5) with the MIM cut to 6 x 6 um to keep the pole; latch inputs
       W 2 um, cross-coupled PMOS W 2 L 0.25 um and NMOS W 2 L 0.5 um, neutralisers W 1.5 um. The
       slow decision grew to 1.91 ns, so the latest CTH/CZC arrival in flow/constraint.sdc is 8.3 ns.
       Open: 2.05 mV at fast, where the row is not judged.
     - comp_offset (``comp``, 20 samples at tt). ``signoff sim signoff/kiestep.toml comp --corner
       tt|slow|fast`` (schematic, 20 samples): sigma 1.07 / 0.84 / 2.05 mV, worst 2.3 mV at tt,
       t_dec_ns up to 1.91 ns at slow; ``noise`` at tt (0.152 mV); ``flow`` (flow_slack with 8.3 ns).
   * - S15
     - (found in design, at the crossings) Comparator supply current 25.02 and 25.41 uA at ff,
       105 C, 1.32 V with wcs and bcs passives, against the block's 25 uA. Two thirds of it was
       the static current of the bias diode and the preamp tail, and the latch and the set and
       reset inverters grew most from tt.
     - moderate
     - Preamp tail 7.5 uA through a 1:1.5 mirror with 94 kohm loads, so the common mode (0.35 V),
       the gain and the noise are kept; set and reset inverters at half width. The preamp's time
       constant is 8.6 ns at tt (was 6.3 ns), read by the model as tau_p.
     - comp_crossing (``comp`` at ff, 105 C, 1.32 V). ``signoff sim signoff/crossings.toml comp
       --corner ff_wcs_hot_1v32|ff_bcs_hot_1v32`` (schematic): 21.38 / 21.77 uA.
       ``signoff sim signoff/kiestep.toml comp --corner tt|fast --samples 20``: sigma 1.05 / 1.56 mV,
       18.9 uA at tt; t_dec_ns 1.88 ns at slow; ``noise`` at tt (0.142 mV).
   * - S16
     - (found in design, at the crossings) The coarse cascode of the source array left saturation
       at ss, 105 C, 1.08 V (Vsd 70 mV against a Vdsat of 155 mV with VCAS 0.82 V below VDDA),
       because the DC bus sits at VG plus the coarse switch's Vsg, 0.57 to 0.71 V over the
       crossings.
     - moderate
     - Coarse steering pair W 12 L 0.25 um (was W 4 L 0.5 um), sized from the gm/ID tables, which
       lowers the bus by 84 to 125 mV and keeps the switch saturated. A 2.7 fF MIM capacitor on X,
       driven against the coarse gate, takes back part of the wider gate's kick so CLK-to-current
       stays under 1 ns. The off switch's leakage into X at fast grows from 0.15 to 0.41 nA.
     - ``steer`` bench, casc_margin_mv (Vsd less the model's vdss), judged at the 16 crossings by
       ``make crossings``. ``signoff sim signoff/kiestep.toml steer --corner tt|slow|fast``: 223 /
       143 / 298 mV (was 119 / 60 / 174), CLK-to-current 0.71 / 0.78 / 0.72 ns, charge per pair
       -0.20 / -0.20 / -0.34 fC, bus moves 4.7 / 3.9 / 6.4 mV. ``signoff sim
       build/crossings/sweep.toml steer --corner ss_wcs --at vdd=1.08 --at temp=105`` (schematic):
       89 mV (was -31 mV), and 29 mV with ``--at vcas_drop=0.82`` (was -85 mV). ``ratio`` at slow:
       0.0004 % (was 0.0067 %).
   * - S17
     - (found in design) Threshold comparator offset sigma 3.38 mV over 20 mismatch samples at tt,
       where the model allows about -8 .. +9 mV at slow. Its W 4 L 0.5 um pair alone gave about
       2.2 mV, and the latch reached the input through a preamp gain of about 4.
     - moderate
     - A W 16 L 0.25 um pair (the charge it moves onto C_r grows as L squared), a 7.5 uA tail with
       80 kohm loads, NMOS diodes across the preamp outputs that keep the INN device saturated at
       ff, 105 C, gate overlaps from INN to PA that return its Cgd charge, no load MIM, and
       kiestep_comp's latch. Open: 2.37 mV against the 2.0 mV aimed at. Larger pairs met it but
       lowered the threshold replica and loaded OUT, and the model lost codes at slow.
     - threshold_offset (``compth``, 20 samples at tt, at most 2.67 mV). ``signoff sim
       signoff/kiestep.toml compth --corner tt,fast --samples 20`` (schematic): sigma 2.37 /
       3.33 mV (3.38 / 5.38 mV before), 21.96 uA at fast; t_dec_ns 1.61 ns at slow; ``vth`` at
       tt / slow / fast: 2.29 / 1.81 / 2.90 mV; ``model`` at tt / slow / fast: DNL 0.377 /
       0.374 / 0.255 LSB (0.128 / 0.249 / 0.130 before), 1.88 / 1.90 / 1.86 us.
   * - T1
     - (found at review) CI took 203 CPU-minutes; on a loaded machine the adc bench overran its 60
       minutes at tt and the flow its 20. With an XSPICE instance ngspice 45 runs at trtol = 1.
     - serious
     - Conversion decks at xtrtol 7 and chgtol 1e-13 (all 30 codes of the adc bench unchanged at
       three corners, a third of the CPU time); the corner pair run once at the kept trim; the
       model's block runs shared by the adc and model benches; signoff given nproc's job count;
       the comparator benches read the trip point by bisection, nine short runs from a settled
       input (under a quarter of the CPU time of the first single ramps; every row held, the
       spread within 0.03 mV); the model's block runs found under one key by both benches (the
       comment line that names the bench left out of the key; before, each corner's runs were
       made twice); the faults that move the threshold's step rerun a short step bench
       (vthstep, the first 135 ns of vth), and fine_unit_wide is caught by the array's own row.
       Found on the way: with C_r halved the model stopped with an error (no code step near
       95 %), which the faults check counts as no catch. Block benches at ngspice's default
       operating-point iteration limit (300 only spent 200 failed Newton iterations before gmin
       stepping), the whole-core decks keeping 300; the comparator benches' decision-time run on
       the nominal run only, the offset rows' samples ending after the bisection (22 to 9
       CPU-minutes), with a row compth_current so that the threshold comparator's nominal run,
       and its check that each decision settles before the next reset, still runs. Found on the
       way: the comparator benches left the latch deciding at the
       operating point, where a balanced and a decided latch both solve the circuit, and three
       samples at fast read up to 0.25 mV apart with the iteration limit; the reset now holds at
       the operating point. Open: CI on two cores took 118 CPU-minutes and 3729 s (1a6f89c; 123
       on e9f50ad, 152 on f07a369), 76 of them the adc bench's 30 conversions and block runs,
       at a time when the machine ran the same conversion deck 28 % slower than three hours before.
     - doc/runs/ci_time.md; ``.ci/run`` prints its CPU time; tests/test_comp.py (decide = 0
       reads a planted offset as the whole bench does); pending ci-time.
   * - T2
     - (found at review) The zero-crossing comparator was benched with INN at 0.31 V and an ideal
       5 uA. With the core's VG and bias at fast its pair sat 8 mV from triode, it drew up to
       29.4 uA, and during coarse it pulled VG down by 7 mV.
     - serious
     - Tail of two bias units with 198 kohm loads, NMOS sinks taking half of each side's current
       and clamps across PA and PB; no load MIM; one bias unit a comparator. The comp bench holds
       INN on VG from a low-impedance source and takes IB from kiestep_bias.
     - comp_offset at tt, slow and fast (sigma of 20 samples), comp_current, comp_pair_margin,
       vg_move (``vg`` bench at fast), fault comp_clamps_missing (fails vg_move).
   * - T3
     - (found at review) The threshold comparator's allowance came from the model at slow only,
       and the model gave both comparators the zero-crossing comparator's preamp lag.
     - moderate
     - Each comparator has its own preamp time constant in the model (tau_p_th from
       benches/model/comp.sp); the model bench searches the allowance at every corner; one row a
       corner holds three sigma of the offset within it. The compth bench takes IB from
       kiestep_bias.
     - threshold_offset_tt, threshold_offset_slow, threshold_offset_fast;
       doc/runs/threshold_allowance.md; tests/test_allowance.py.
   * - T4
     - (found at review) The stability bench fed the integrator 10 uA at every corner; the core
       gives 5.2 / 9.4 / 16.1 uA. At fast the output cascode was in triode and A0 was 56 dB; the
       opamp's unity-gain frequency at slow was below 40 MHz.
     - serious
     - The stb bench runs two whole cores on kiestep_bias (reset and integrate); cascode resistor
       L 24 um, second stage L 1 um. A0 stays at 55 to 63 dB: the model carries it and shows a gain
       change of 0.0001 % or less against the 0.03 % allowed.
     - pm, pm_crossing, integ_gbw, integ_cascode; gain_a0_pct in the model bench.
   * - T5
     - (found at review) Leakage into X at ff, 105 C: 1.25 nA in the window (0.67 nA from the off
       dump PMOS) and 0.49 nA in the rundown, about 0.4 LSB against 0.05 LSB.
     - serious
     - The dump is an NMOS follower whose gate sits VG below IIN in the window; the coarse switch
       reaches X through a series NMOS and is parked at VG while the coarse current is off.
     - leak_x (``leak`` bench, whole core, X at VG, both states).
   * - T6
     - (found at review) The threshold bench passed a dead replica (vth_step_mv -0.43 mV).
     - moderate
     - The vth bench runs the replica on the source array and kiestep_bias; vth_step is judged at
       every corner within 78 mV +- 20 %.
     - vth_step; fault replica_half_current.
   * - T7
     - (found at review) The array's fine unit sat 12.8 um from the centroid, the strips had no
       end dummies, DT3 and DT2..DT0 did not share a centroid, the substrate was untied, and the
       cell was 215 x 90 um.
     - moderate
     - Nine-by-five unit map with the fine unit at the centre and the replica units either side,
       end dummies on every strip, DT3 to DT1 point-symmetric, a VSSA tie ring; 135 x 109 um.
       Open: the plan's 110 x 90 um (pending srcarray-area).
     - array_ratio, ratio_mc, faults fine_unit_wide (caught by array_ratio) and
       fine_drain_on_coarse_track, DRC and LVS (``signoff run signoff/srcarray.toml``).
   * - T8
     - (found at review) The VG ladder ran at about 13 uA for a reset of C_r to VG that no longer
       happens; the supply at tt was 129.6 uA.
     - minor
     - Ladder of five 160 kohm rhigh units (1.5 uA) with 4.5 pF of decoupling; one bias unit a
       comparator. One conversion at tt draws 112.3 uA. Open: the 110 uA aimed at (pending
       iavdd-aim).
     - iavdd (``adc``), vg_move.
   * - T9
     - (found at review) Words that no longer matched the devices: the ladder's reason, the
       comparator's current at fast (1.73 times its typical, not 1.4), INN and the common mode of
       kiestep_comp, the bias spread (0.56 to 1.71), the reference cascode xcd in triode at fast,
       the adc bench's minutes a conversion.
     - minor
     - Each mended in its file and the datasheet; xcd's words now say that at fast the reference
       units sit 18 mV lower in Vsd, which moves the gain by 0.03 % and leaves If/Ic as it is.
       The bench figures now come from benches biased from kiestep_bias (comp, compth, stb,
       noise, ratio, steer, vth).
     - The rows of T2 to T6.
   * - T10
     - (found at review) The fine phase at fast: up to 65 fine cycles on the extracted array, and
       the model's longest code 1.86 to 1.90 us.
     - moderate
     - Three attempts (doc/runs/fine_phase_attempt_1.md to _3.md). Open: the model's longest
       code is 1.89 / 1.90 / 1.89 us at tt / slow / fast against the 1.70 us aimed at (model bench
       in CI on f07a369); the residue window for Nc >= 8 lies at 35 .. 67 / 27 .. 59 / 41 .. 73
       LSB. Most of the lag is the zero-crossing preamp (13.2 ns at tt) and the coarse current's
       on-time, both of which follow the bias current. In the model, preamps twice as fast with
       N_CHK 8 and N_ADD 3 keep every code at 1.72 / 1.73 / 1.72 us; one check cycle fewer loses
       codes at slow, where the window sits 12 LSB below fast's.
     - model_t_max (at most 2.0 us); pending fine-phase-fast.
   * - T11
     - Conversions soon after power-up or a supply dip read wrong: IREF's 3.125 uA alone
       settles the array's gate line.
     - moderate
     - The datasheet gives a 15 us wait.
     - doc/runs/powerup_wait.md: START at 15 us, three corners.

Interface changes made during design
------------------------------------

These change the plan's ports or sequence; each was checked against the cases above.

- CODE is CODE[9:0], unsaturated (S2). It is registered at the end of a load cycle after the
  rundown and DONE rises a cycle later, so CODE is stable a whole cycle before DONE:
  t95 = (103 + Nc + Nf) cycles, one more than the plan counts (1.56 us at 95 %). The load cycle keeps
  CTH and CZC off the CODE register's input: the first flow run had CTH, arriving 9.3 ns after the
  edge, five gates deep into CODE, and missed setup by 0.36 ns at the slow corner.
- The coarse and fine counters count every cycle of their phase; the caps are decoded from the
  registered counts, so CTH and CZC reach only the phase registers.
- DONE stays high from the end of a conversion until the next START (a level, not a pulse).
- The integrator's reset leaves the logic active low (RSTN, register reset value 0) and reaches the
  reset switch through a kit inverter: a logic output at 0, at power-up and at the simulator's
  operating point, holds the integrator in reset with a DC path at X (the slow corner found no
  operating point with RST active high).
- The comparators' clock is made in the core from kit cells as NAND(NOT CLK, CMPEN) (S1).
- The replica charges for 14 cycles, not 11, from the lag measured at typical on the whole circuit:
  the threshold comparator's preamp lag and the fall of the held VTH during coarse were not in the
  plan's lag budget. They are split (S3): N_CHK = 10 in reset (reset 13 cycles) and N_ADD = 4 from
  the check cycle on. VTH - VG then reaches about 0.11 V at tt, within the comparator's INN range
  (0.2 .. 0.36 V absolute) at every corner.
- The threshold replica is two units on C_r = 1 pF (C/4), not one on C/8, and C_r resets to OUT,
  not VG, through the active-low TRSTN, held in reset while the converter is idle (S12). The
  threshold comparator is kiestep_compth, not a second kiestep_comp. The array's one core dummy
  became the second replica unit.
- The VG ladder runs at 1.5 uA, as planned (T8); it ran at 13 uA while C_r was reset to VG.
- The source array's netlist writes every unit as two devices in series with a midpoint of its own,
  as drawn, and leaves out the shorted dummy units, which LVS drops.
