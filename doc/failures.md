# Design failures met, with cause and fix

Each entry: what failed, its cause, its fix. Newest last.

- **Logic counted extra clock edges under d_cosim.** The reset phase of the control logic ran 9
  cycles of TEN instead of 11 when the clock reached Icarus through an adc_bridge with in_low 0.4 VDD
  and in_high 0.6 VDD. Cause: between the two thresholds the bridge passes an unknown state, and
  Verilog counts 0 to X and X to 1 each as a rising edge. Fix: the bridges of the conversion deck
  switch at one threshold, VDD/2 (`kiestep/conversion.py`).
- **Conversion deck read every code as 0.** ngspice's `let` rejected `(b0 > 0.6)`; the log held the
  error and the code stayed 0. Cause: the control language's comparison operator is `gt`. Fix: `gt`,
  and the bench fails any conversion whose log holds an error (tests/test_conversion.py covers both).
- **Logic missed setup in the flow by 0.36 ns at the slow corner.** CTH, constrained to arrive
  9.3 ns after the rising edge, reached the CODE register five gates deep. Cause: the code was
  assembled on the same edge as the last decision, and the counters' enables depended on the
  decisions. Fix: the counters count every cycle of their phase, CODE loads in a cycle of its own
  (DONE one cycle later), and the late decision is the last select before the phase registers;
  the latest arrival was then set from the comparator bench (8.0 ns, flow/constraint.sdc).

Integrator (`spice/kiestep_integ.spice`):

- **Input pair in triode at tt.** A 0.2 V drop on the self-biased cascode resistor stacked on a
  strong-inversion Vgs put the diode-side drain 0.08 V below the pair's source: 13 mV offset,
  GBW 18 MHz. Fix: wider weak-inversion load devices, 0.15 V drop.
- **Cascode load out of saturation at fast, 105 C** (A0 50 dB): the first-stage output, the second
  stage's Vgs, is only 0.23 V there. Fix: narrower second-stage device, wider loads: A0 59.6 dB.
  Still short of the 70 dB target (open, below).
- **Dump could not take 2 uA at slow.** A series PMOS switch under the dump diode had too little
  gate drive; IIN fell below ground and 70 fC left X after the window. Fix: no switch in the dump
  current's path; small switches move only the dump device's gate (diode or off).
- **Reset switch R_on 327 ohm at slow** (budget 300). Fix: W 5 -> 6 um (265 ohm).
- **Integrator benched at a fixed 10 uA.** The core's IBN1 is 5.2 / 9.4 / 16.1 uA at slow / tt /
  fast. At fast the self-biased cascode resistor (L 38 um) dropped 0.21 V and O1, the second
  stage's Vgs, sat at 0.33 V, so the output cascode was in triode (margin -78 mV) and A0 was 56 dB.
  Fix: the stability bench runs the whole core on kiestep_bias, the cascode resistor is L 24 um and
  the second stage L 1 um. The cascode margin is 242 / 140 / 34 mV at slow / tt / fast, the opamp's
  GBW with the integrate loads 43 / 63 / 75 MHz and pm 92 / 83 / 75 deg (86 and 81 deg at the two
  cold crossings), from `signoff sim signoff/kiestep.toml stb` at each corner (schematic).
- **Open: A0 63 / 61 / 55 dB (slow / tt / fast) against the 70 dB target.** The model (its
  parameters a0 and beta from the stability bench at each corner) puts the converter's gain change
  from it at 0.0001 % or less against the 0.03 % budgeted, because the rundown ends at the OUT level
  it started from, so a finite A0 moves the thresholds and not the charge counted (model bench,
  gain_a0_pct). At slow the mirror runs at Vds 62 mV against a Vdsat of 102 mV.

Bias and comparator (`spice/kiestep_bias.spice`, `spice/kiestep_comp.spice`):

- **Comparator bench took 106 s a corner.** `tran 10p` fixed the maximum step at 10 ps. Fix:
  `tran 100p`; the step control still resolves the edges (t_dec moved < 1 ps); 24 s.
- **Offset read 2 mV high.** The inputs were read when OUT crossed, after the decision's own
  kickback had moved them. Fix: read 0.2 ns before the deciding clock edge.
- **Offset drifted with corner (0.5 / 0.9 / 1.5 mV).** The latch tail's swing coupled through the
  latch inputs onto the preamp outputs and through the pair's Cgd onto the held INN. Fix: latch
  inputs halved and PMOS gate-capacitor neutralisers from the preamp outputs to CLK: 0.09 / 0.24 /
  0.30 mV.
- **Offset ramp too narrow for mismatch samples** (+-3 mV). Fix: +-6 mV.
- **Bias core never started.** The K = 4 device's drains went to an unused node: the loop was open.
  Fix: joined to the PMOS diode.
- **Bias output cascodes in triode.** The cascode gate resistor sat on the supply side and added
  nothing. Fix: resistor between the cascode gate node and the diode, 90 kohm.
- **VCAS spread 0.65..0.85 V below VDDA** (limit 0.75 +- 0.06 V). The core current spreads
  0.68x..1.44x over corners while rppd barely moves. Fix: a PMOS diode near its zero-TC point plus
  an rhigh drop whose temperature and corner spread oppose the current's: 0.710 / 0.753 / 0.792 V.
- **Zero-crossing comparator offset sigma 1.63 mV over 20 mismatch samples at tt** (worst +5.2 mV,
  plan 1.5 mV), and 3.2 mV at fast. Cause: the latch's own mismatch reached the input through a
  preamp gain of only 5.7 (4.5 at fast). We found each device's share with a DC source in series
  with one gate at a time: the preamp pair gave 0.6 mV and the latch about 1.2 mV, from its inputs
  (W 1 L 0.5 um), cross-coupled PMOS (W 1 L 0.2 um) and cross-coupled NMOS (W 1 L 0.3 um) in nearly
  equal parts. Fix: preamp loads 60 to 70 kohm (gain 6.5, output common mode 0.35 V), latch inputs
  W 2 um, cross-coupled PMOS W 2 L 0.25 um, cross-coupled NMOS W 2 L 0.5 um, neutralisers W 1.5 um,
  and the preamp's MIM cut to 6 x 6 um to keep its pole. Sigma is then 1.07 / 0.84 / 2.05 mV at tt
  / slow / fast (worst 2.3 mV at tt), the noise 0.152 mV rms (was 0.155) and the current 22.1 uA at
  tt (was 19.8). The lower overdrive of the latch inputs makes the slow decision up to 1.91 ns (was
  1.69), so the latest CTH/CZC arrival in flow/constraint.sdc moved from 8.0 to 8.3 ns. Inputs
  W 4 um also met the offset and kept the slow decision at 1.5 ns, but raised the kickback peak on
  the bench's held INN to 4 mV at fast and the current to 27 uA there. Open: the sigma at fast
  (2.05 mV) is still above 1.5 mV, and comp_offset is judged at tt only.
- **Comparator supply current 25.02 and 25.41 uA at ff, 105 C, 1.32 V** (wcs and bcs passives,
  budget 25 uA, row comp_crossing). We fed each group of devices from its own VDDA source. At the
  bcs crossing the bias diode took 5.6 uA, the preamp tail 11.4 uA, the latch 7.1 uA and the set
  and reset inverters 1.2 uA; the output latch and the leakage took under 0.1 uA each. Against tt
  (22.0 uA) the latch grew by 2.0 uA, because its tail node falls further in each reset (0.59 V
  against 0.68 V), and the inverters by 0.6 uA, because both conduct while QP and QN rise together
  before regeneration. Cause: the static current of the bias diode and the preamp tail was two
  thirds of the total, and the tail's share bought only speed, since the preamp's gain and input
  noise follow ID x R and its load capacitance, not ID. Fix: a 1:1.5 tail mirror (7.5 uA) with 94 kohm loads, which keeps the 0.35 V common mode and
  the MIM, and set and reset inverters at half width. The latch keeps its offset sizes. The
  crossings then draw 21.38 / 21.77 uA and tt 18.9 uA. The preamp gain at tt rises from 6.5 to
  7.1, the comparator noise falls from 0.152 to 0.142 mV rms, and the offset sigma over 20 samples
  is 1.05 mV at tt and 1.56 mV at fast (was 1.07 and 2.05). The slow decision is 1.88 ns. The
  preamp's time constant grows from 6.3 to 8.6 ns at tt, which the model reads as tau_p. Open:
  the sigma at fast is still above 1.5 mV.
- **Threshold comparator offset sigma 3.38 mV over 20 mismatch samples at tt** (benches/compth.sp),
  where the model allows about -8 .. +9 mV at slow. Cause: the input pair (W 4 L 0.5 um) alone
  gives about 2.2 mV, and the latch reached the input through a preamp gain of about 4. The pair
  was small because the charge it moves onto C_r as OUT steers it moves VTH. We found that charge
  to be mostly the pair's channel charge, which grows as L squared, and the charge through the
  INN device's Cgd as PB swings. At ff, 105 C the tail carries 1.7 times its typical current (12.2 against
  7.07 uA from the core's bias), so
  PB reached the tail, the INN device went into triode and the tail followed OUT (a W 16 L 0.25 um
  pair with 94 kohm loads moved VTH 13.6 mV at fast). Fix: a W 16 L 0.25 um pair, a 7.5 uA tail
  with 80 kohm loads (gain 7.9 at slow, was 4.3), NMOS diodes across PA and PB that keep the INN
  device saturated, gate overlaps from INN to PA that return its Cgd charge, no load MIM (preamp
  time constant 4.5 ns at slow, was 6.1), and kiestep_comp's latch. Sigma is then 2.37 mV at tt
  and 3.33 mV at fast (was 5.38), vth_hold 2.29 / 1.81 / 2.90 mV at tt / slow / fast (was 2.15 /
  1.33 / 4.43), the slow decision 1.61 ns and the current 21.96 uA at ff, 105 C, 1.32 V (21.60 uA
  with wcs passives). The model gives DNL 0.377 / 0.374 / 0.255 LSB at tt / slow / fast (was
  0.128 / 0.249 / 0.130) and 1.88 / 1.90 / 1.86 us (was 1.89 / 1.91 / 1.87). At slow the lower
  threshold costs the DNL, and at tt the OUT level after the coarse pair (0.13 mV lower, read as
  0.8 fC more charge per coarse pair), which the larger pair's gate and kickback on OUT move.
  Open: sigma above the 2.0 mV aimed at. Three attempts at it, each run with the vth bench and
  the model at slow (schematic): (1) a W 32 L 0.25 um pair gave 1.81 mV at tt and 2.75 mV at
  fast with vth_hold 4.04 mV, but its gate charge lowered the threshold replica by 2.2 mV and its
  load on OUT lengthened the integrator's lag, so the model showed DNL 1.0 LSB and 6 missing codes
  at slow. (2) A W 24 um pair with the PB-side overlaps gated from VDDA, to take them off OUT,
  still gave DNL 0.75 LSB. (3) The W 16 um pair above, whose threshold is 0.8 mV lower than
  before at slow, costs the model one step of its 1/8 LSB sweep. A latch of twice the area gave
  1.44 mV with the W 32 um pair but drew 27.6 uA at ff, 105 C, 1.32 V.

Source array and steering (`spice/kiestep_srcarray.spice`, `spice/kiestep_steer.spice`):

- **Operating point did not converge at reltol 1e-4 (ratio, steer).** Nodes carrying pA to nA
  (splitter fingers, parked trim legs, off devices) could not close; ngspice fell back to a
  transient start. Fix: `.option rshunt=1e12` in those benches (1 pA at 1 V, 3 ppm of If).
- **Replica threshold 6.5 % short at tt.** The C_r reset switch released its channel charge onto
  C_r on the edge that starts TEN. Fix: reset switch W 0.5 um L 0.13 um: 84.7 mV at tt; the rest
  tracks C_r over corners.
- **Trim sweep in a transient did not settle.** The 12 nA leg needs about 100 ns to move its node.
  Fix: the trim pins are static, so the bench measures the trim in operating points.
- **Trim operating points scattered by 0.3 step at reltol 1e-4.** One step is 1e-3 of the current.
  Fix: those points run at reltol 1e-5.
- **A kit flop in the steer bench decided the on-time error** (-43 to +50 ps by flop type). Fix: the
  bench drives the kit buffers from clock-aligned sources as the macro's logic bridges do; the block's
  own part is the charge per pair.
- **Coarse switch W 8 um: CLK-to-current 0.96 ns at slow, charge per pair spread 0.30 fC.** Its gate
  pulled the DC bus 70 mV down at each turn-on. Fix: W 4 um L 0.5 um: 0.81 ns, spread 0.24 fC.
- **Trim legs lost current at ff, 105 C, 1.08 V (a crossing, not a sign-off corner).** Splitter
  fingers in deep weak inversion let the split node fall below the DC bus. Fix: fingers W 0.5 um
  L 8 um: superposition error 7.5 -> 1.6 steps, monotonic. Open: parking unused legs at the DC bus
  voltage would make the split exact.
- **Open: fine on-time error -107 ps at slow against 50 ps.** The fine pair's fixed edge charge
  (-0.045 fC) over 0.39 uA; in charge it is 0.012 LSB, inside the 1 fC charge budget.
- **Coarse cascode in triode at ss, 105 C, 1.08 V (a crossing).** With VCAS 0.82 V below VDDA, as
  the bias gives it there, the cascode had 70 mV of Vsd against a Vdsat of 155 mV (margin -85 mV,
  or -31 mV with the benches' 0.75 V). Cause: the DC bus sits at VG plus the coarse switch's Vsg,
  and the W 4 L 0.5 um switch ran at gm/ID 8 to 11, which put the bus at 0.60 to 0.68 V at the
  sign-off corners. Fix: the coarse pair is W 12 L 0.25 um (gm/ID 15 to 20), and the bus comes down
  by 84 to 125 mV. The steer bench prints the margin as casc_margin_mv, with Vdsat read as the
  model's vdss, and the crossings judge it. It is 223 / 143 / 298 mV at tt / slow / fast (was 119 /
  60 / 174), at least 89 mV at the 16 crossings and 29 mV at ss, 105 C, 1.08 V with VCAS 0.82 V
  below VDDA. The wider gate kicked more charge into X and CLK-to-current reached 1.03 ns at slow,
  so a 2.7 fF MIM capacitor on X, driven from GC1 through an inverter, takes part of it back.
  CLK-to-current is then 0.71 / 0.78 / 0.72 ns, and the charge per pair -0.20 / -0.20 / -0.34 fC
  (spread 0.14 fC, was 0.24). A PMOS capacitor driven from GC0 slowed the make-before-break edge
  and moved the charge per pair by +0.2 to +0.5 fC at slow, and one driven from GC1 added 0.17 nA
  of leakage into X at fast. Open: the off switch's leakage into X grows with its width, from 0.15
  to 0.41 nA at fast. In the crossings run it moves the nominal ratio at 105 C from about 0.04 % to
  0.06 .. 0.10 %, while at -40 C the ratio error falls below 0.004 %.

Whole circuit (`spice/kiestep_core.spice`, conversion at typical):

- **Every code read about 1.** The core wired the integrator's ports as `... RST WIN IIN` where
  the block's order is `RST IIN WIN`: IIN floated (ngspice put it at -1898 V) and X railed. Fix:
  the port order in kiestep_core.spice.
- **A conversion took 3 minutes.** Each clock edge costs 60 to 80 time steps (with the clock held
  the same deck took 686 steps in 0.2 us against 3915), over about 450 devices at reltol 1e-4. The
  source array's shorted dummy units and its per-unit series stacks were 150 of them; they are
  now written as one device a stack position a leg (the kit's mismatch scales as 1/sqrt(w l m), so
  the statistics are those of the drawn units) and the shorted dummies, which LVS drops, are left
  out. The edges themselves remain the cost: about 2 to 3 minutes a conversion.
- **Residue after coarse about 0.3 Qc at 95 % (plan: 0.35 to 2.05 Qc).** The effective coarse
  threshold was about 1.5 Qc, not 2.2: the integrator's lag (0.6 Qc), the threshold comparator's
  preamp lag (about 19 mV at the coarse slope of 3.1 mV/ns) and a fall of the held VTH during coarse
  (about 1.3 mV a strobe, coupled from OUT's slew through the comparator's input pair) all lower it.
  Fix: N_THR = 14 (0.25 Qc a cycle), set from this typical run as the plan prescribes.
- **VG drifted 6.8 mV through the window.** Each reset of the 0.5 pF replica takes 9 mV from VG,
  which recovered through the 148 kohm ladder and 4.6 pF with tau = 0.68 us, through the whole window:
  about 2.6 LSB through the 1.5 pF at X, and a corner-dependent offset. Fix: ladder units of
  18.5 kohm (13 uA), tau = 68 ns.

- **VTH was not held** (it rose 66.5 mV over the window at fast and 13 mV at slow, and fell about
  5 mV a strobe in coarse). The threshold comparator shared the zero-crossing comparator's input
  pair (W 26 um, L 1 um), whose gate charge on the 0.5 pF C_r followed the tail as OUT swung, and
  the two reset cycles left C_r with the previous conversion's history. Fix: a threshold
  comparator of its own (kiestep_compth, pair W 4 um L 0.5 um), C_r 1 pF fed by two replica units
  (the same 0.25 Qc a cycle), and C_r reset to OUT rather than VG, held in reset whenever the
  converter is idle.
- **No operating point at slow with C_r reset only during the conversion.** With the reset
  active high, the logic's reset value left C_r with no DC path, and the 95 % conversion stopped
  with "Too many iterations without convergence". Fix: the C_r reset leaves the logic active low
  (TRSTN), as the integrator's reset does, so a register at its reset value holds C_r at OUT.
- **Model DNL 0.87 LSB at slow with one replica unit on 1 pF** (20 cycles in reset and 8 after
  the check). The threshold rose only 0.125 Qc a cycle in coarse, slower than the integrator's lag
  builds up, so a conversion with four coarse cycles kept only 5 fine cycles, and the fine phase
  started before the lag had settled. Fix: two replica units (the core dummy of the array became
  the second), so the threshold rises 0.25 Qc a cycle with N_CHK = 10 and N_ADD = 4.

- **One input of the hand-over sweep at slow found no operating point** (x = 0.284180, its
  neighbours 1/2 LSB away converted). The whole circuit's operating point with the sense current
  at its full value in the input dump failed, also with more iterations, gmin and source stepping.
  Fix: the conversion deck lets the sense current rise over its first 20 ns, long before the
  window opens, so every operating point is the one at zero input.
- **No wait was given between power-up and the first valid conversion.** START is taken as soon
  as RST_N is high, while the source array's currents are still settling. Cause: the supply ramp
  lifts the array's common gate line (IREF) to about the supply, and only the host's 3.125 uA
  pulls it back to its operating voltage: 195 mV away 1 us after the ramp began at tt, and at
  fast still 1.58 mV away at 7 us. The start-up and brown-out benches look only at the bias
  block's current. Fix: the datasheet gives a 15 us wait after power-up or a dip; at 15 us each
  corner read its settled code (doc/runs/powerup_wait.md). Found on the way: the conversion
  deck's ideal IREF source, in an operating point with the supplies at 0 V, put the pin at
  -3.58 V at slow, where no host's sink can; those runs model the sink as one that stops at VSSA.

Model (`kiestep/model.py`, `kiestep/model_params.py`, `benches/model/`):

- **A parameter deck lost its loop counter after each operating point** (each `op` makes a new plot
  and `let` vectors live in the current plot). Fix: `foreach` over a list, values in `set` variables.
- **The trim sweep over 64 codes cost 30 s a corner.** Fix: codes 0, 2^k and 63, every other code
  by superposition, checked at 63 (fails beyond 0.25 step).
- **One time constant did not fit the integrator's lag** (it rings for 8 ns, then a slow 13.6 ns
  tail of about 19 %). Fix: a fast share folded into each current's on-time plus a slow first-order
  share fitted from the tail.
- **The model showed 56..90 missing codes at slow with N_THR = 11** (every code just above a coarse
  boundary): the threshold comparator's preamp lag (0.66 Qc at slow) was not in the plan's lag
  budget, and the residue went negative. Fix: N_THR = 14 (see above): no missing code at tt, slow or
  fast in the model.
- **A linear VTH drift overran the fine cap at fast** (DNL 9.9). The drift is VG recovering
  exponentially from the replica's reset, not a droop. Fix: the model holds VTH and lets VG's
  excess decay with a fitted time constant.

- **No operating point at the slow process (every conversion of the slow trim failed).** Dynamic
  and true gmin stepping and source stepping failed (singular matrix at the VG ladder), the
  transient start went to NaN. Cause: at the operating point every bridged logic output is 0, so
  RST = 0 and WIN = 0: the integrator was open with no DC path at X; typical found a point by
  chance. Fix: the logic's reset output is active low (RSTN, register reset value 0) and the core
  drives the reset switch through a kit inverter, so a logic output at 0, at power-up as at the
  operating point, holds the integrator in reset with X tied to OUT.
- **Operating point still not found at the slow process for 10 % inputs** (90 % converged): gmin
  and source stepping failed. Cause: nodes that carry only pA to nA (source-array legs, bias
  start-up) cannot close at reltol 1e-4 from the starting point. Fix: `rshunt=1e12` for every deck
  in signoff/kiestep.toml (1 pA at 1 V; about 0.06 LSB over the window at X).
- **Some slow-process conversions still failed at random** (no operating point, or NaN at the
  first time point after one), with Newton overshoot warnings from the resistor models. Cause: the
  default iteration limits (itl1 100, itl4 10) were too few for the whole circuit at ss. Fix:
  itl1=300 itl4=100 for every deck; the failing decks then converged.

- **Fine-only conversions up to 2.25 us and Nf up to 122 of 127 (model over all codes at tt,
  slow, fast, TRIM 32).** The check cycle compares the static OUT with VTH, where no lag acts,
  while coarse acts about 1.3 Qc lower: inputs between the two went to fine alone with up to
  VTH in LSB of fine counts. Fix: the replica charges 10 cycles in reset (the check's threshold)
  and 4 more from the check cycle on (the coarse threshold unchanged).

Sign-off:

- **The faults check failed in CI: the logic fault's patch no longer applied.** Cause: the patch
  was made against the control logic before the replica split, and its context lines had moved.
  Fix: regenerated against the current RTL; all four patches checked with `patch --dry-run`, and the
  regenerated logic fault checked to fail the logic bench (47 failures).
- **Every conversion failed in a clone under /tmp/tmp.RQdOCPhd3k.** ngspice lowercases the strings
  of a .model line, so d_cosim looked for the logic at /tmp/tmp.rqdocphd3k/... and never ran it;
  earlier CI folders happened to be lowercase. Fix: kiestep/conversion.py copies the compiled logic
  into each run folder and names it there (the wave file likewise);
  tests/test_conversion.py::test_folders_with_capitals fails without it.
- **The vth bench accepted a threshold comparator that fell only after the rundown.** Its check
  looked for CTH's first fall any time after 1140 ns, so a fall at the second reset (1475 ns)
  passed. Found by tests/test_vth_measure.py, which runs the bench's measure on sources with known
  answers. Fix: the fall must come before the rundown ends (1310 ns).
- **A CI run failed with conversions that timed out.** A release run of the whole converter ran
  beside CI on the same 8 cores (load about 20), and a conversion of the adc bench passed the
  900 s wall-clock limit that kiestep/conversion.py set for each deck. The limit was in seconds,
  so it judged the machine's load, not the circuit. Fix: the decks have no wall-clock limit of
  their own; signoff's `minutes` for each bench bound them, and the heavy runs are not started side
  by side.

Main job, stability bench and crossings:

- **`make convert` stopped with shutil.SameFileError.** The main job compiles the logic into its
  run folder, and the conversion runner then copied that file onto itself. CI never ran the main
  job, so nothing caught it. Fix: the runner copies the logic only when it is another file; CI runs
  `make convert`, and tests/test_conversion.py has a case with the logic already in the folder.
- **The stability bench would pass a loop that never crosses unity.** Its crossing counters were
  made with `vector(6)`, which holds 0..5, so the "at least one crossing" guard always held and
  such a loop printed pm 1e9. Fix: the measurement is one included file
  (`benches/stb_margin.ctl`) with counters from zero and checks that quit 1 with the reason;
  tests/test_stb.py runs it on ideal loops with known margins and on loops that must fail.
- **Phase margin 53.9 deg at ff transistors, wcs passives, -40 C, 1.32 V** (row 55), found at a
  crossing, not at the three sign-off corners. The 22 kohm nulling resistor put its zero low and
  pushed the cold crossover to 79 MHz, close to the poles above it. Fix: 18 kohm. The smallest
  margin over the 16 crossings is then 66.6 deg (`make crossings`, schematic).
- **VDDA - VCAS leaves 0.75 +- 0.06 V at eight crossings** (0.64 V at ff, -40 C and 0.87 V at
  ss, 105 C). The generator drifts about 0.75 mV/K at either process, and the sign-off corners
  pair ss with cold and ff with hot, so the drift cancelled there. Open: kept as the row
  vcas_crossing of signoff/crossings.toml and listed in signoff/pending. With VCAS 0.87 V below
  VDDA the coarse current fell 0.06 % and the ratio error moved from 0.045 % to 0.081 % (scratch
  runs of the ratio and steer benches, schematic).
  Attempts to mend it, each run at the 16 crossings and the three corners with the startup bench
  (`signoff sim build/crossings/sweep.toml startup ...`, schematic): (1) diode plus rppd and rhigh in
  series, fitted for the temperature slope; (2) a shunt resistor across the diode, and HV diodes;
  (3) a 1.5 x Vsg multiplier (PMOS W 4 L 0.5 um with an rhigh gate divider) over a mixed rppd and
  rhigh drop, with two core units as its sink, which removes the drift (0.750 / 0.758 / 0.754 V at
  -40 / 27 / 105 C, tt) but leaves 0.680 .. 0.823 V over the crossings. The PMOS Vsg itself differs
  by 95 to 105 mV between ss and ff at equal current density for every size tried, so no
  generator of one PMOS Vsg plus resistors holds +-0.06 V. Those runs also showed the coarse
  cascode out of saturation at ss, 105 C, 1.08 V (Vsd 0.07 V against Vdsat 0.155 V), because the
  DC bus sits at 0.57 .. 0.71 V. Open: both are listed in signoff/pending; the candidate (3) is not
  merged, since it cuts the cascode's margin at slow from 94 to 24 mV.

Source array layout (`layout/srcarray.py`):

- **LVS found VDDA and IREF shorted.** The core's one dummy unit sits inside a row whose Metal1
  gate line ran across every unit of the row, and the dummy's gate pad, tied to VDDA, lay under
  it. Fix: one gate line for each run of adjacent units, joined by the row's Metal2 IREF track.
- **LVS found 35 extra device pairs.** The dummy units' midpoints were private nets, so a dummy
  was two devices in series between VDDA and a floating node, not a shorted device that LVS drops.
  Fix: a dummy's midpoint is contacted and tied to its gate line (VDDA).
- **LVS does not merge series devices with private midpoints** (97 nets in the layout against 25
  in a schematic that joined each leg's midpoints). Fix: the schematic writes every unit as two
  devices with a midpoint of its own, as drawn.
- **KLayout DRC: pSD spacing 0.26 um between units and pSD enclosure at the last unit.** Fix: one
  pSD region for each unit row, sized from the widest (dummy) unit.

Blocks at the core's operating point:

- **Zero-crossing comparator benched at the threshold comparator's conditions.** With INN at
  0.31 V and an ideal 5 uA the rows passed, but in the core IB reaches 8.04 uA at fast and the
  preamp's common mode 0.51 V, so during coarse PB reached the tail, the INN device went into
  triode and pulled VG down by 7 mV. Fix: a two-unit tail with 198 kohm loads, NMOS sinks taking
  half of each side's current and clamps across PA and PB, benched on VG with IB from
  kiestep_bias. A first try with 73 kohm loads and clamps alone gave a preamp gain of 5.4 and an
  offset sigma of 1.65 mV at tt (doc/runs/comp_attempt_1.md).
- **Model lost codes with the new zero-crossing preamp.** With its 13 ns time constant the model
  read 17 missing codes at tt and 99 at slow. Cause: the model used the zero-crossing
  comparator's preamp lag for the threshold decision as well; the threshold preamp's own is 3.3
  to 3.7 ns. Fix: tau_p_th, measured in benches/model/comp.sp (0 missing codes, DNL 0.25 LSB at
  slow).
- **VG ladder at 13 uA.** It was sized for a reset of C_r to VG that no longer happens, and each
  comparator's bias diode took two units: 129.6 uA at tt. Fix: 1.5 uA ladder, one unit a
  comparator: 112.3 uA in one conversion at tt.
- **Leakage into X at fast, 105 C, eight times its allowance.** The off dump PMOS sat at Vsg 0 and
  leaked 0.67 nA; the 12 um coarse switch, its bulk at VDDA, leaked about 0.4 nA through its drain
  junction and gate overlap. Tying the switches' bulk to their bus or narrowing them broke
  saturation or the cascode's headroom (doc/runs/leak_attempt_1.md to _3.md). Fix: an NMOS
  follower dump, and the coarse switch reaching X through a series NMOS parked at VG while it is
  off (leak_x 0.043 LSB at fast).
- **Threshold bench passed a dead replica.** Ideal sources stood in for the array's legs and the
  step had no row. Fix: the vth bench runs the replica on the source array and kiestep_bias, and
  vth_step is a row.
- **Reference cascode xcd in triode at fast** (Vsd 60 mV, Vdsat 156 mV) against its "same Vsd"
  reason. With this VCAS it cannot be saturated at fast; the reference units then sit 18 mV lower
  in Vsd, which moves the gain by 0.03 %, and the words were corrected.

CI:

- **CI at 203 CPU-minutes.** The adc bench's conversions ran at trtol = 1, which ngspice 45 forces
  when a deck holds an XSPICE instance, and ran the corner's two conversions at every trim tried;
  the model's block runs were made twice a corner. Fix: xtrtol 7 and chgtol 1e-13, the corner pair
  once, the block runs shared (doc/runs/ci_time.md). reltol 3e-4 with a 1 ns maximum step cut a
  further third but moved seven of 30 codes by one LSB and stopped two runs with "Timestep too
  small", so it was not kept. Open: the offset rows at three corners keep CI above 100
  CPU-minutes.
- **The model's block runs were still made twice a corner.** Each bench's copy of the cells opens
  with a comment naming the bench, and the cache key hashed the whole file, so the adc and model
  benches found different keys (six entries for three corners in the cache of CI on f07a369, about
  3 CPU-minutes a corner). Fix: comment lines are left out of the key; a test holds two copies
  that differ only in that line to one key.
- **Fault c_r_half_size was no catch.** With C_r halved the model stopped with an error (no code
  step within 2 LSB of 95 %, while working out the gain's drift) instead of giving model_t_max a
  value, and the faults check counts an error as no catch (CI on f07a369, 2 cores). Fix: the
  fault is caught at its cause, by vth_step (154 mV at fast, limit 93.75 mV), now measured on a
  short bench of the first 135 ns of the vth bench (the same figure to 0.01 mV at three corners).
- **The comparator benches' ramps.** The coarse and fine ramps still spent about 10 CPU-s a
  sample on clock cycles before the decision-time run. Fix: the trip point by bisection, nine
  short runs from a settled input (doc/runs/ci_time.md); the spread moved by at most 0.03 mV, and
  the mean at slow by -0.38 mV, where the ramps carried the slowest preamp's lag.
- **The zero-crossing comparator's bench read three samples at fast differently with the
  operating point's iteration limit.** With itl1 300 the first bisection run's operating point
  was found by Newton's method, with itl1 100 by gmin stepping, and samples 1, 10 and 16 at fast
  read offsets up to 0.25 mV apart and a preamp common mode 14 mV apart (`signoff run` on
  112aac6 against the same with itl1 left at 100). Cause: the bench's CLK and CMPEN left the
  latch deciding at the operating point, where a balanced latch (90 uA from VDDC) and a decided
  one (10 uA) both solve the circuit, and 5 ns of reset did not wash out which one the run began
  from. Fix: CMPEN (compth: HOLD) holds the reset at the operating point and lets go at 1 ns,
  inside the clock's reset half; both iteration limits then give the same 88 figures at fast.
