# Design failures

Each design failure met on the way, with its cause and fix, by block.

## Power stage, top level and whole-converter benches

- **NMOS VOUT-side switches near threshold.** An sg13_lv_nmos with
  VGS = 0.48 V and VSB = 0.60 V (S3-S5 in the 0.60 V range at ss, 1.08 V, 0 C) has 25.7 kohm per
  10 um (build/tables/ron_nmos.txt); S3 alone would need about 250 um for 1 kohm, and its gate
  charge would cost several uW at 20 uA. Fix: S3, S4, S5 are transmission gates; the PMOS half
  (n-well at VIN, 5.5 kohm per 10 um at VSG 0.60 V) switches only in the 0.60 V range
  (ds_drivers decodes RANGE), the NMOS half serves the 0.45 V range. blk_pump: 77 uA at slow,
  0.60 V range, pumping every cycle (need > 48 uA).
- **Bottom plate at -341 mV during start-up.** startup, typical, 0.45 V: B1 fell to -341 mV at
  the first pumps (VOUT near 0). Cause: the "ground switch at most a third of S5/S6/S9" rule was
  sized for regulation, where S5/S6 are weak; at start-up every switch has full VIN drive, so
  the ratio is one of widths (S7 8 um against S5n 16 um). Fix: S5n, S6 8 um (their slow-corner
  time constant is still 12.5 ns), S7, S8 28 um, the G7/G8 driver finals scaled to the new load.
- **Load-sense currents not found.** `i(xload.vsnk)`: a voltage source inside a subcircuit is
  named `v.xload.vsnk` in ngspice. Fix: `i(v.xload.vsnk)`.
- **`.ic` on a subcircuit port.** `v(xdut.xcmp.below)` does not exist (BELOW is the top net
  `xdut.below`); ngspice ignores it with a warning, which voids a sign-off run. Fix: the port's
  net name.
- **step bench: undefined parameter.** The initial-VOUT expression used `iload`, which the step
  bench (PWL load) did not define. Fix: `.param iload=1u`, the load before the step.
- **Window opened 17 mV low at 40 uA.** With VOUT initialised at vset, the 3 reset cycles (no
  pumping) drained 12 pC from COUT before the window. Fix: VOUT starts at
  vset + iload * 0.3 us / 700 pF.
- **'Timestep too small' (ngspice non-convergence).** Whole-converter and comp runs stopped at
  a repeatable instant with "trouble with node vin": a few ns after a CLK falling edge while the
  comparator regenerated (comp, slow, sample 8 at 3.356 us; step, typical, 0.60 V at 4.706 us),
  or at the RST_N edge into the reset synchroniser (reg, fast, 0.60 V at 275.44 ns). One to
  eight of the sign-off run's roughly 320 simulations failed, a different set after each change
  of numerical settings: itl4 = 100, a larger gmin or abstol, trapezoidal integration, backward
  Euler, a 0.2 ns step, moving the supply's current sense, wider starving devices in
  ds_nonoverlap, `cshunt` of 10 aF to 1 fF (which only reaches the netlist's own nodes, not the
  models' internal ones) and the KLU solver (its whole sign-off run failed once, reg, fast,
  20 uA, 0.60 V at 3.605 us) all only moved it.
  Cause: with `set ngdebug` the step run prints "non-convergence, node vin is nan": the Newton
  solution had turned NaN, and vin is only the first node of the matrix that a source does not
  fix. The step collapses from 0.13 ns to 2.5e-22 s in 13 cuts by 8, that is every retry fails.
  Likely mechanism, from ngspice's public source (dctran.c, osdiload.c; read in the public
  repository, not checked against the 45 build here): a rejected time point is retried from the
  failed attempt's last iterate (CKTrhsOld is not reset on non-convergence), and the kit's
  PSP103 and r3_cmc models, loaded through OSDI, evaluate at that vector, where the built-in
  models would predict from the accepted states. So one Newton attempt that runs into NaN during
  a latch's regeneration (the kit's PSP103 and r3_cmc Verilog-A have no `$limit`) would poison
  every retry, as seen. In the step run the failing attempt was a 0.13 ns step across the
  regeneration (all nodes saved around it), which truncation-error control allows with
  ngspice's default trtol of 7.
  Fix: `trtol = 1` in [spice]: the steps through a regeneration stay short enough for
  Newton. The two runs that had failed last ran through (step, typical, 0.60 V, with both
  solvers; reg, fast, 20 uA, 0.60 V with KLU), and so did the whole sign-off run of the
  clean-clone `.ci/run` of 2026-12-23 (02:23 UTC): no simulation voided. `cshunt` is dropped
  again (it was no cure and put 1 fF on every node); KLU stays, about 15% faster (step, typical,
  0.60 V: 184 s against 216 s with the sparse solver). Cost: about 20% more time points than
  trtol 7 (49 764 against 41 295 time points in that step run, sparse solver both). Status: fixed.

## Sizing tables, ds_nonoverlap, ds_drivers

- **Non-overlap taps cost a third of the pump's drive energy.** First cut: the delay taps pulled
  down through a long switching NMOS (W 0.3 um, L 2-3 um) into a 9 fF MOS capacitor. Both the long
  gate (0.6 um²) and the capacitor were charged every pump: the cell took 0.19 pJ of 0.53 pJ per
  pump at typical (0.45 V range). Fix: a short switch in series with a starving NMOS whose gate
  sits at VIN (never switches), and a 3 fF MOS capacitor.
- **Crowbar current behind the slow tap nodes.** The starved nodes fall at about 1 V/ns; the
  0.3/0.6 and 0.4/0.8 inverters after them conducted through both devices: the non-overlap cell
  still took 0.25 pJ per pump at fast. Fix: minimum (0.15/0.3) inverters after every slow node,
  PHI buffered through a further minimum stage (G) before the output stage (E), and a minimum
  inverter after the drivers' PHI2 delay node: 0.16 pJ at fast.
- **Non-overlap window shifted by the new tap.** The gate-at-VIN starving device spreads more over
  corners (ratio slow/fast 1.74 against 1.37 for the switching long NMOS), and the minimum
  followers shortened the delay: 1.22 ns at fast with L = 4 um, too close to the 1 ns bar. Fix:
  L = 5 um: 1.31 ns fast, 2.32 ns slow at the switch gates.
- **Ground-switch lead too long.** Drivers' PHI2 delay with a 3 um starving device: 0.76 ns at
  typical. Fix: L = 2 um: 0.50 fast, 0.61 typical, 0.89 slow.
- **`.csparam` inside `.control`.** ngspice: "no such command". It is a netlist line: put it
  before `.control`.
- **One `let` folding 26 values with nested max().** ngspice stopped with "tvprintf failed" (fatal),
  losing the range-1 energy. Fix: fold the maximum one `let` per value.
- **Energy per pump negative.** Sign of the pin ammeter's current (source from the decoupled node
  to the pin). Fix: energy = integral of V(pin)·I(Vpin) without the minus.
- **Corners overwrote each other.** `signoff sim` empties its run folder on every run and refuses a
  second run of the same configuration and bench at once. Fix: `--out` per corner and bench
  (mk/drivers.mk does so).

## ds_comparator, ds_divider (comp)

- **Mux gate left the comparator's kick on FB.** First cut: 1 um mux NMOS (about 10 kohm) between
  the 5 pF tap and FB. The input pair's channel forms at each evaluation and pushes about 50 fC
  into its gate; FB's own node (about 170 fF) jumped +130 mV while INP (on its MIM) moved 3 mV, so
  BELOW never rose at 1 mV overdrive (blk_comp_delay, slow). Fix: 8 um mux NMOS (about 1.5 kohm),
  and an always-on copy of the mux gate in series with the VREF input inside ds_comparator.
- **VREF side recovered 60x faster than FB.** With only a MIM on INP (10 kohm source, 50 ns) and FB
  on the compensated divider (2.85 us), the kick left INP 1.8 mV low at the next sample while FB
  sat at its mean: about 1.9 mV of systematic offset. Fix: 20 rhigh units (570 kohm) in series
  with INP before its 5.07 pF MIM, so INP has FB's Thevenin impedance (same R*C, same corner).
- **Longer cross-coupled PMOS raised the offset.** MLP/MLN from 2u/0.5u to 2u/1.5u to cut their
  Vt mismatch: comp at slow, 40 samples, sigma 1.79 -> 3.24 mV, row missed (-10.007 mV). Cause:
  the slower cascodes leave more of the decision to the latch. Fix: back to 2u/0.5u.
- **Energy per decision over budget (open).** 0.32 pJ at typical, 0.20 pJ at slow for a 1 mV
  decision, against 0.15 pJ. Charge per cycle at typical: about 70 fC when the tail and the input
  channels form, 140 fC of crowbar current during the slow 1 mV regeneration (3-10 ns), the rest
  in resets. Removing the P-node resets and halving the tail changed it by under 10%. Not fixed.
- **Compensated FB does not follow the whole step (open).** blk_fb_step: the FB step right after
  a 20 mV VOUT step is 86% (T0) and 77% (T1) of the DC ratio; the rest follows with the divider's
  2.85 us. The extra capacitance at the taps (MIM bottom-plate and rhigh estimates, mux and the
  comparator's input) is larger than the 2-6% that was estimated. Not fixed.

- **A tail fed from a capacitor took more charge at fast and was slow at slow.** A MIM of
  10-18 um a side on the stop stacks' supply, recharged to VIN in reset through a PMOS: 14 um
  gave 0.113 / 0.064 / 0.237 pJ (typical, slow, fast) with 13.5 ns at slow, 18 um 0.119 /
  0.069 / 0.255 pJ with 11.1 ns (blk_comp_delay). Cause: the lower threshold at fast lets the
  capacitor drain further (2.3 times slow's charge), and the winner ended at 0.78 V, where the
  NOR latch fought it for 65 fC. Not kept.
- **A sampled-threshold tail bias did not track.** A PMOS diode sampled onto the tail's gate in
  reset and stepped down by CLK through 6 fF: 0.143 / 0.076 / 0.371 pJ, a tail current of 9 /
  14.5 / 28 uA at slow, typical, fast. Cause: with no reference current the diode ends reset
  deep in subthreshold and follows only 0.07 V of the 0.2 V spread of the threshold. Not kept.
- **The first full-swing detector cost 20 fC a decision.** 0.3 um precharge, keepers and
  inverters, the kit's nor2_1 and 1 um stop devices gave 0.140 pJ at typical. Fix: minimum
  devices, 0.5 um stop devices and NOR2 gates of the cell's own (0.108 pJ).
- **A single-ended detector fired on the outputs' common rise.** With its pull-downs' sources on
  VSS, its threshold equals the NMOS latch's, so at fast both detector nodes fell before the
  latch had decided and their own mismatch set part of the decision: +10.32 mV at VOUT (fast,
  0.60 V, 0.5 um pull-downs) and +8.26 mV with 1 um, against +/-8 mV; one sample in 40 stopped
  with "timestep too small" while both nodes fell with the keepers fighting. Fix: each
  pull-down's source on the other output (differential), +7.12 mV and every sample run.
- **The differential detector at the old sizes was slow.** With 0.6u/1u pull-downs and the
  2u/1u NMOS latch it waits for a threshold of split: 10.22 ns at slow, 0.121 pJ at typical.
  Fix: 0.15u/0.3u pull-downs and a 2u/0.5u latch, 9.31 ns and 0.101 pJ. The kick at FB at slow
  rose from 3.34 / 3.60 to 3.97 / 3.98 mV with the shorter latch and smaller detector (0.6u/1u
  pull-downs on this cut gave 3.53 mV); at typical and fast it fell.
- **A 1.4u/0.5u NMOS latch raised the offset.** Sigma 2.48 mV at VOUT (fast, 0.60 V, 3 sigma
  7.49 mV); length counts more than area here (2u/0.5u 2.36, 2u/1u 1.73 mV). Kept 2u/0.5u.
- **A folded input pair (ng = 4, and ng = 2 with a shared drain) drew more.** 0.3 ns faster at
  slow but 3-6% more energy at typical: the model's multi-finger device is stronger. Not kept.

### ds_comparator, ds_divider: offset and compensation

- **Pre-amplification gain of about 2 left the offset to the latch.** The first cut's tail
  (1u/0.13u, a hard switch) drove the 4u/2.5u pair (W/L 1.6) into strong inversion (gm/Id ~5),
  so the gain before the NMOS latch fired (about Vtn*gm/Id) was ~2 and the latch pairs set most
  of sigma_os (2.78 mV at typical, 1.79 at slow: the lower VSG at slow helped). Fix: a current-
  limiting tail (0.5u/1u, ~10 uA typ) and a wide pair (10u/0.8u, W/L 12.5) in moderate
  inversion. Fast offset probe (20 samples, typ): sigma 1.12-1.18 mV.
- **Bigger inputs, same offset, more energy.** 10u/1u (10 um^2) gave the same sigma (1.18 mV, typ,
  20 samples) as 10u/0.8u (8 um^2) and cost 0.225 against 0.197 pJ: the pair's channel forms
  fully after every decision (TAIL rises to VIN), about 5.5 fC per um^2 of input gate. Kept
  8 um^2. A 1u/0.5u cross-coupled PMOS (0.5 um^2) raised sigma to 1.44 mV: kept 2u/0.5u.
- **Self-timed tail cut-off charged everything through the keeper.** Tried: a NOR2 on OP/ON plus an
  inverter opening a series tail PMOS after the decision, and a PMOS keeper to finish the
  winning output. The keeper charged ON, and through MLN (gate OP = 0) PN, the pair and TAIL,
  to VIN anyway: 0.288 pJ, no saving. Not kept; the channel-charge floor stays open.
- **CSUB estimates counted the rhigh substrate capacitance twice.** The kit's rhigh passes
  ca = 90 aF/um^2 and cp = 25 aF/um with the unit's area and perimeter to r3_cmc; an ngspice AC
  run of one unit (with an AC magnitude this time) gives 0.933 fF at every corner, equal to the
  first cut's estimate. Fix: CSUBT0, CSUBT1, CSUBV (ds_divider) and CSUBR (ds_comparator) removed.
- **FB lagged because the compensation ignored the taps' own capacitance.** The capacitive
  division at the taps was upset by the MIM bottom plates, the mux junctions and FB's load
  (comparator gate) on the selected tap: 86% (T0) and 77% (T1) of a step at once. A node model
  with 90 fF at T0, 150 fF at T1 and 170 fF of FB load reproduced the measured 0.644 and 0.463.
  Fix: CA = (KC + 58*CX0)/27 and CC = KC/43 - CX1 with CX0 = 175 fF, CX1 = 235 fF (half of
  FB's load on each): 99.6% and 98.9% (blk_fb_step, typ).
- **The two-inverter clock buffer was clocked for nothing.** It cost 20 fJ a cycle (0.252 ->
  0.232 pJ in a probe run) to drive about 3 fF of gates. Fix: the core is driven from CLK.

### ds_comparator: offset at VOUT

- **The offset bench measured the reference network's kick.** Each evaluation kicks both input
  gates by about 9 mV, and the kicks settle with the 2.9 us of the divider and of INP's own
  network. The bench read FB at its gate, kick included, against INP at its outer pin ahead of
  the 570 kohm network, which carries none: moving the flip 2 us later moved the figure from
  -1.75 to -2.54 mV (nominal, typical, 0.60 V) while the gate-to-gate trip at the edge stayed
  at +0.01 mV. A scratch closed-loop bench (a bang-bang integrator driving VOUT through the
  divider, offset = mean(VOUT) * ratio - VREF over 9-15 us) put the loop's own offset at
  -0.006 mV where the old figure read -1.75 mV. Fix: `offset_mv` is the mean over one clock
  period, centred on each of the two deciding edges, of V(FB) - V(GP), GP being INP's gate;
  12 samples of the new cell against the closed-loop bench differ by +0.12 mV on average
  (sd 0.38 mV). The old figure is still printed as `offset_pin_mv`.
- **Reset equaliser on PP/PN and a NAND SR latch: no effect.** Both left the nominal offset at
  -1.93 mV within the bench's 0.5 mV step. Not kept.
- **A 0.5 um tail with a 16 um2 pair was too slow.** 9.79 ns at slow for 1 mV. Fix: 0.65 um
  (8.6 ns).
- **A 16u/1u pair missed at fast.** mean + 3 sigma +8.02 mV at VOUT at fast, 0.60 V: at 1.32 V
  the pair runs in stronger inversion and gives less gain before the latch. Fix: 24u/0.67u,
  W/L 36, which cut sigma by about 29% (paired 12-sample runs).
- **A 32u/0.5u pair decided too slowly.** Lowest offset (12-sample sigma 0.55 against 0.70 mV)
  but 9.69 ns at slow for 1 mV. Not kept. A larger NMOS latch (3u/1u, 4u/0.5u) gave nothing.
- **Energy a decision doubled (open).** The pair's channel charge, about 5.5 fC per um2 of gate
  each cycle, is the floor: 0.355 pJ at typical and 0.572 pJ at fast for 32 um2 of pair,
  against 0.197 and 0.316 pJ for 16 um2 and a budget of 0.15 pJ.

## ds_ctrl (grant path)

- **vlnggen wrote a hidden `.so`.** `ngspice vlnggen` names its library after the last argument
  ending in `.v`; the sources are `.sv`, so the base name was empty and the output was
  `build/ctrl/vl/.so` (and the object folder `_obj_dir`). Fix: mk/ctrl.mk builds in a fresh
  folder, requires exactly one `*.so` there and copies it to `build/ctrl/ds_ctrl_cosim.so`.
- **`.csparam` inside `.control` voided the run** ("no such command available"). It is a
  netlist card: moved before `.control`.
- **31 sample errors from a wrong grid step.** The deck assumed `linearize` used a 20 ps step;
  it uses the `tran` step. Fix: the step is read back as `time[1] - time[0]`.
- **30 GCLK edges against 29 expected.** The transient ran past the CLK rise at 6150 ns while
  BELOW stayed high after the pattern, so cycle 60's grant was a correct extra pulse. Fix: the
  run stops at 6120 ns.
- **Figures lost after `linearize`.** `linearize` makes a new current plot, so vectors of the
  transient plot (power, edge count) were no longer found. Fix: powers are printed before it and
  the edge count is carried in a variable.
- **60 s for 6.2 us of five cells.** A 0.1 ns `tran` step forced at least 62 000 points with the
  sparse solver. Fix: 0.5 ns step and `klu` (22 s at typical, same powers within 0.5%).

## Measurements and benches

- **Efficiency moved with the simulation step.** reg, typical, 0.60 V, 20 uA: 60.43% with a
  1 ns step cap and 60.25% at 0.5 ns (fast, 0.45 V: 50.64% and 50.44%), with mean and ripple
  within 0.01 mV. Cause: the input energy was the trapezoid of v(vin)*i(vsense) on the
  simulator's samples, which misses part of the short current spikes at the comparator's
  decisions and the switch edges; the input energy of the 1 ns run read 0.2% low. Choosing
  the cycle ends at equal VOUT changed nothing (60.43% again). Fix: energy meters in
  benches/converter.inc, a behavioural current source of 1e12 times the power into 1 F, which
  the simulator integrates with the circuit's own method: 60.302% at 1 ns and 60.300% at 0.5 ns.
- **Driver benches loaded stale switch copies.** blk_deadtime and blk_edges carried the first
  cut's switch sizes (S5N and S6 16 um, S7 8 um, S8 16 um against 8, 8, 28, 28 um). Fix: both
  load ds_power_stage. The ground-switch lead fell from 0.63 to 0.55 ns at typical (0.51 to
  0.44 ns at fast), since S7 and S8 now load G7 and G8 with 28 um of gate.
- **A false G9 edge at 50.5 ns.** blk_edges, fast, 0.60 V range: with the real stage, the plates'
  coupling lifts G9 through 10% of VIN while it is held low in phase 1, and the edge search took
  that for its rise. Fix: each gate's second edge is searched after 30 ns.
- **Parked power taken while the stage still settled.** blk_edges read the parked power at
  90-100 ns, when the real stage's nodes were still moving. Fix: 140-150 ns.
- **Rows counted only as met on the schematic.** The drawn blocks' own rows (pump current,
  ground lead) first loaded ds_nonoverlap and the other drawn block with `layout = ""`, and
  signoff judges such a row as met on the schematic alone. Fix: the benches drive PHI1/PHI2
  from sources shaped as ds_nonoverlap's outputs (benches/phases.inc), and each drawn block's
  configuration lists the other drawn block with its layout.

## Layout of ds_power_stage and ds_drivers

- **M1.d and M3.d in the first driver gate.** The gate contact pads, a NAND2's lone PMOS drain
  and single-tap Metal3 tracks were under the minimum metal area. Fix: 0.32 x 0.30 um pads, a
  0.26 x 0.40 um Metal1 patch on lone drains, tracks at least 0.4 um long.
- **M2.c1 at the delay node's vias.** The vias of DL lost their Metal2 enclosure when DL was
  moved onto Metal1 between the rows. Fix: Metal2 patches with the enclosure.
- **The drawn drivers doubled the ground lead.** First extraction: 1.21/1.25 ns at typical
  (0.97/0.99 ns at fast) against 0.55 ns on the schematic, and the phase 1 to phase 2
  non-overlap fell to 1.06-1.14 ns. Cause: DL, the delay node, carried 3.9 fF of wiring against
  its 3 fF MOS capacitor, and Metal3 tracks at minimum pitch loaded K1 (17.5 fF), PHI2, RB, P1
  and Q1. Fix: DL joined locally between the rows (1.26 fF) and tracks at 0.8 um pitch (K1
  11.0 fF): 0.80/0.86 ns at typical, 0.63/0.67 ns at fast.
- **V2.b1 in the power stage's via arrays.** Via2 arrays of more than 3 x 3 cuts need 0.29 um
  spacing. Fix: the arrays use that pitch.
- **TV1.d on COUT's top plate.** The TopMetal1 plate ended at its TopVia1 strip with less than
  0.42 um of enclosure. Fix: the plate extends 0.5 um past the strip.
- **Sense sources in the stage's supply pins failed under KLU.** With 0 V sources in series with
  the drawn stage's VIN and VSS pins, the pump run's operating point failed and the transient
  stopped at 8.4 ns ("timestep too small"); without KLU it ran. Fix: the bench takes the VIN pin
  current from the 10 ohm source resistor less the decoupling capacitor's current.

## Corners and crossings

- **Divider ratio sigma over budget.** ds_divider alone, 40 samples, typical: 3 sigma of the
  ratio error was 2.6 mV at VOUT at the 0.45 V tap and 5.5 mV at the 0.60 V tap (sigma 0.85
  and 1.82 mV), against 0.6% of the setpoint (2.7 and 3.6 mV). Cause: rhigh's sheet
  mismatch scales with area, and 0.5 x 8.7 um units were small. Fix: 1 x 19.2 um units (same
  28.5 kohm, four times the area): sigma 0.40 and 0.83 mV; the comparator's reference network
  uses the same unit, so it tracks the divider over corners.
- **The wider units made FB lag.** Their substrate capacitance (about 3.7 fF a unit, four
  times the old) is not in the compensation, and FB followed 97.0% (0.45 V tap) and 94.6%
  (0.60 V tap) of a VOUT step at once (fbstep, typical). Fix: cx0 and cx1 take it in
  (0.26 and 0.39 pF, trimmed on fbstep): 99.9% and 99.0%.
- **Non-overlap under 1 ns at ff, 0 C, 1.32 V.** The crossing run of the drawn drivers gave
  0.91 ns between the last phase-1 gate off and the first phase-2 gate on (1.4 ns at the fast
  corner, 85 C): cold raises the mobility of the starving devices, and the drawn drivers'
  phase-1 turn-off paths are slower than their phase-2 turn-on. A 6 um starving device alone
  gave 0.93 ns; doubling the tap capacitors gave 1.92 ns but 4.37 ns at ss, 85 C, 1.08 V. Fix:
  6 um starving devices and 0.7 x 0.5 um capacitors: 1.32 ns at ff, 0 C and 3.11 ns at ss,
  85 C; kept as the row `nonoverlap` (1-5 ns at 0 C and 85 C at every corner).

## Controller's third step and the model

- **The flag's logic costs simulation time and some efficiency.** PGOOD's run counter and flag
  add six flip-flops, a second sg13g2_lgcp_1 and 20 logic cells: ds_ctrl grows from about 100
  to 438 transistors, more than the rest of the converter's transistors together. Every
  transistor-level converter run pays for them at each step (reg at fast, 0.45 V, 20 uA: 562 s
  against 210 s of CPU for about the same 35,000 steps). The cells' leakage at ff, 85 C also
  lowers the efficiency at fast, 20 uA from 43.7% to 41.2% (0.45 V) and to 41.5% (0.60 V),
  against the 40% row. No fix: the flag needs the six state bits, and no cheaper flip-flop is
  in the library; the CI time stands in `signoff/pending` as `ci_time`.
- **The first floorplan of the OpenROAD run stopped at PDN-0185.** A 43 x 42 um core could not
  hold the platform's TopMetal strap pair (offset 13.6 um, 40 um across). Fix: a 57.6 x
  56.7 um core in a 94 x 94 um die, with the ring's 17.5 um margin.
- **`.noise` of the comparator gave nothing, then the wrong state.** With KLU the noise analysis
  returns no data and no error. With the default solver, the operating point of the latch with
  CLK low landed in a latched state (1.2 V between its nodes), whose input-referred noise is
  meaningless. Fix: the noise deck selects the default solver, sets VOUT so that FB equals VREF,
  starts the operating point at equal latch nodes (0.004 mV apart after it), and holds CLK at
  mid-rail, where the tail conducts and the reset devices are partly on.
- **The model's stage run read the output's step as a packet.** The first stage deck stepped the
  held VOUT inside the window of the measured pump, so 16.7 pC of COUT's charge counted as the
  packet's (1.3 against 15.8 pC). Fix: VOUT steps in the parked phase of the pump before the
  measured one.
- **The two layout scripts raced in `/tmp` under `make -j4`.** The kit's PyCell library writes
  `via_stack_code_pre.py` into the temporary folder and deletes it after the import, so one
  script deleted the other's file and stopped with FileNotFoundError (clean-clone CI of bef819b,
  10 s into `make`; earlier runs passed by their timing). Fix: each script runs with a
  temporary folder of its own under `build/layout/`.

## Overhead cut

- **The benches' sink drew more than its reference.** The load's NMOS mirror had its reference
  device diode-connected (VDS = VGS) and its copy at VDS = VOUT. In moderate inversion the copy
  drew 7-35% more than the reference (model/decks/load.sp on the old ds_load: 1.35 uA for 1 uA,
  22.3 uA for 20 uA, 42.6 uA for 40 uA at typical, 0.45 V; up to 1.74, 25.0 and 46.7 uA at
  fast, 0.60 V), so every whole-converter figure of the signed-off design was taken at a heavier
  load than its label, and the efficiency rows read high. A longer channel did not help (L = 4 um:
  22.2 uA at typical). Fix: the reference device's drain is held at VOUT by a bench servo on the
  common gate, so both devices see the same VDS: 0.992-0.998 times the reference at every corner
  and load, in both ranges (same deck). The model takes the sink's copy gain from the same deck.
- **The first tail stop left an offset.** A single stack (an OP-gated PMOS over an ON-gated one)
  loaded OP and ON unequally, since the lower gate couples to the moving middle node: -0.5 mV
  of nominal offset, and wrong decisions with 0.26 and 0.5 um stop devices. Fix: two crossed
  stacks of equal load.
- **The tail stop slowed the slow corner.** With the 0.65 um tail the stop cut the tail current
  as the winning output rose: 9.9-10.6 ns for 1 mV at slow, against the 10 ns budget. Fix: a
  0.8 um tail, 8.8 ns.
- **A shorter NMOS latch saved energy but not offset.** 2u/0.5u cut the typical energy to
  0.144 pJ but raised sigma 1.7 times at fast (10 samples). Not kept.
- **New devices changed the mismatch draws.** Devices added ahead of others in the netlist take
  other mismatch draws, so two 10-sample runs were no longer paired. Fix: during design, new
  devices go last in the netlist, and every kept figure comes from 40 samples.
- **The comparator bench's ramp never reached the trip under the tap fault.** With the 0.60 V
  tap on n44, a node without a tap capacitor, the pair's kick lands on FB and the trip moves
  about -48 mV at FB (comp, typical, 0.60 V, with tests/faults/divider_tap_unit.patch:
  offset_mv -48.6), far beyond the +/-8 mV ramp. Fix: the ramp goes on at 1, 4 and 8 mV a cycle
  to -128 mV, and a run with the trip near zero costs what it did.
- **Flops on the comparator's clock had a hold race.** In the first sampling controller, with
  the pin's 35 fF on the OR gate that makes CMPCLK, the OR rose 0.31-0.34 ns after CLK at
  typical, just after the two flops on CLK had changed the inputs of the flops on CMPCLK. Fix:
  the OR drives only internal clock pins and an sg13g2_buf_1 drives the pin; the ripple
  counters that replaced that state code have no flop on CMPCLK at all.
- **The controller's power deck stopped at fast.** model/decks/ctrl.sp set trtol = 7 for
  itself, and the gate-level controller stopped with "timestep too small" there. Fix: the
  configuration's trtol = 1 applies; the figures move under 1% at typical.
- **blk_ctrl_gate stopped at slow.** "Timestep too small" at BELOW's edge at 4003 ns. Fix: a
  0.25 ns step cap, about 30% longer a run.
- **The lean controller missed its size and power.** The first sampling controller encoded
  the run, the skip phase and PGOOD in four flops and a latch, all clocked by CLK or by CMPCLK
  in every sampled cycle: 376 transistors, 1.76 uW idle and 2.94 uW while it samples every
  cycle at typical (5.06 uW at fast, model/decks/ctrl.sp), against 0.97 uW idle for the
  signed-off controller. At 20 uA, where every cycle is sampled, that cost more than the
  comparator saved: reg at fast, 20 uA read 39.9% (0.45 V) and 38.5% (0.60 V), under the 40%
  row. The flops, latches and clock cells alone came to 272 transistors, so about 280 was out
  of reach. Fix: ripple counters, whose first stage alone is clocked every cycle (a second one
  on gclk counts the `below` run); 474 transistors, 1.94 uW idle and 2.45 uW sampling every
  cycle at typical, 4.31 uW at fast. Part of the cost is new to the IP: the comparator's clock
  is now driven inside ds_ctrl (about 0.5 uW at typical when every cycle is sampled), where the
  CLK pin drove it before. A third attempt split the power cell by cell (`make ctrl-cells`):
  in a long `above` run the third counter stage (0.13 uW) and `started`, clocked by above[0]
  (0.10 uW), toggled for nothing. The above counter now saturates at its eighth edge and
  `started` is clocked by above[0] OR itself: 1.65 uW idle and 2.38 uW sampling every cycle at
  typical, with 482 transistors. What is left is 1.39 uW in five cells that sampling one cycle
  in four needs (two counter stages, the skip latch, the pin's buffer, the grant's clock
  gate), and eleven flip-flops of 32 transistors. The size and the idle power stay in
  `signoff/pending`.
- **Skipping decisions cost the controller more than it saved.** The sampling controller
  (after eight `above` in a row, three cycles of every four skipped) drew 1.65 uW idle and
  2.38 uW while it sampled every cycle at typical (model/decks/ctrl.sp of 5b1cb2e), and at
  20 uA, where a pump comes every 6-13 cycles, it hardly skipped (8.5 decisions a us at
  typical), while a sample after three skipped cycles could grant two pumps back to back (X1).
  A second rule skipped k cycles (0-3) after each pump, with k raised or lowered by the first
  sample after the skip, its count on a clock that ran only while a skip lasted and its
  registers clocked only at a grant or a first sample (572 transistors, commit 22a12e3). It
  cut the decisions at 20 uA to 7 a us and gave no double pump, but its skip counter and flags
  cost 1.56 pJ a pump on top of 0.99 uW idle at typical (2.72 uW with a pump every nine
  cycles, model/decks/ctrl.sp on that netlist), so reg at 20 uA read 52.96% at typical,
  0.45 V and 40.64% at fast, 0.60 V (`signoff sim` of reg, gate-level controller, on
  22a12e3): the controller drew 2.4 uW at typical, as the old one had. Each skipped decision
  saved 0.15 pJ at typical and took about 0.11 pJ of clocking. Fix: every cycle is sampled and
  the controller keeps the synchroniser, the grant's clock gate, PGOOD's count on the grant
  clock and the comparator clock's buffer (294 transistors, 0.78 uW idle at typical,
  0.28 pJ a pump); reg at 20 uA read 57.85% at typical, 0.45 V and
  43.13% at fast, 0.60 V (a build of the same cells and nets as 3f41c39's).
- **A COUT of low leakage made every simulation three times as long.** A thin-oxide PMOS in
  inversion (gate on VSS, well on VOUT) leaks a third of the NMOS gate's current (18.6 against
  62 pA/um2 at ff, 85 C, 0.60 V), but the kit's PMOS threshold rises with finger width (67 um
  fingers gave 3.2 fF/um2 at ss, 0.45 V), so it needs 22 um fingers. With a thick-oxide PMOS
  in depletion filling each unit, a trial met 0.82 uA and 33.4 mV of ripple at fast, 40 uA,
  but its drawn array extracted to about 600 devices against 48, and a converter run took
  about three times as long. An all-PMOS COUT gave too little capacitance (37.3 mV), and a
  thin-oxide depletion filler, extracted one instance a finger, stalled ngspice at slow. Not
  kept: the NMOS array stays, listed as `cout_leakage`.
- **Synthesis in the OpenROAD flow hung once.** Yosys and its ABC child each waited on the
  other's pipe at 0% CPU in the flow's first ABC call (clean-clone CI of the signed-off
  commit), and signoff's time-out voided the flow's rows. Fix: synthesis is a make step of
  its own under a 300 s time-out, killed with its process group and rerun once from an empty
  tree, with a line in the flow's log; a second time-out fails the bench.
- **The exact sink slowed runs fourfold.** The servo that holds the sink's reference drain at
  VOUT had a pole of a few ps; reg at 1 uA ran more than four times as long for 2.3 us, and
  with 10 pF on NREF the start-up runs still did. Fix: 100 pF on NREF (a 2 ns pole at 40 uA):
  2.5 us of start-up in 56 s against 68 s with the old mirror.
- **The model's agreement run held too few pumps at fast.** With the comparator sampled
  sparsely at 20 uA, the 3.3 us converter run at fast, 0.45 V held two pumps after 0.4 us,
  fewer than two whole cycles, and the model bench stopped (clean-clone CI of 6a053bd). Fix:
  6.3 us.
- **Runs with the gate-level controller stopped at clock edges.** "Timestep too small, trouble
  with node vin" ended two of the ten gate-level converter runs in the clean-clone CI of 6a053bd
  (quiescent at typical, 0.60 V; reg at typical, 5 uA, 0.45 V) and at least one in that of
  77eccc8, so their rows had no figure. A failing deck rerun alone stops at the same instant,
  and every stop lay 0.3-0.4 ns into a rise of CLK's 1 ns edge, where the flops' clock
  inverters are half switched and the step had grown to about 150 ps; from there no smaller
  step converged. The controller alone stops too (model/decks/ctrl.sp at typical with
  trtol = 7, at 2.75 us), and so do eight of the kit's sg13g2_dfrbpq_1 toggling on one clock
  (trtol = 7, at 2.45 us). With trtol = 7 the quiescent deck stopped within 1 us whatever else
  was set: without KLU, gmin 1e-10, itl4 = 50, the trapezoidal method, backward Euler, reltol
  1e-3. Three changes each moved or removed a stop but none removed all: the energy meters
  written as the power into 1 pF (they put 1e12 times the power into 1 F, matrix entries of
  1e12), wire estimates on the gate-level netlist's nets (it had none), and a 10 aF shunt on
  every node (cshunt), with which the eight flops and the controller alone ran through at
  trtol = 7 but three of four light-load converter runs still stopped. Fix: CLK's edges in the
  benches are 0.2 ns, as a clock buffer drives them, so the clock inverters switch within the
  short steps that follow the edge's breakpoint; the three changes above stay in. The three
  decks that had stopped ran through, and so did all ten gate-level runs of CI (`signoff sim`,
  reg at 20 uA at every corner and at 5 uA at typical, quiescent). The faster edge also cuts
  the controller's short-circuit current: efficiency at fast, 0.60 V, 20 uA reads 40.07%
  against 39.10% with 1 ns edges (same runs), so the datasheet gives the edge as a condition
  of the CLK pin. The clean-clone CI of da91f03 then ran all ten through, but the controller's
  power deck (model/decks/ctrl.sp, the controller alone) stopped at slow at the first instant
  of a CLK rise, 2.75 us, and voided the model's rows there; with steps of at most 0.5 ns it
  runs at all three corners. The cause is not found: every change above moved the stops
  rather than explaining them. A run is deterministic, so a deck that runs through once does
  so again on the same netlist and options, but a changed netlist can stop anew.
- **The flow's synthesis hung whenever TERM was unset or dumb.** The hang of the entry
  "Synthesis in the OpenROAD flow hung once" was no race: under signoff, with TERM unset or
  dumb, every synthesis hung, and the bounded rerun hung again (clean-clone CI of 6ea415c,
  environment of PATH alone). Yosys keeps one ABC process, writes "source DIR/abc.script" to
  it and waits to read that line back from ABC's readline echo. Readline takes its line width
  from COLUMNS or from the terminal named by TERM; with TERM unset or dumb it cannot move the
  cursor up, so it scrolls a line longer than 80 columns sideways and echoes
  "<...aaaa/abc.script" (`printf 'source LONG/abc.script\n' | TERM=dumb yosys-abc -s`), and
  Yosys waits for ever. Run directly, the flow's temporary folder had a short path and the line
  fitted; under signoff it lay deep in the run folder. Fix: `flow/ctrl/run.sh` runs the flow
  with its own settings whatever the caller's terminal (TERM=dumb, COLUMNS=4096, no inputrc,
  ABC's files in a short folder under /tmp); the time-out and single rerun stay. `.ci/run`
  unsets TERM, so CI runs `ctrl_flow` under signoff as a machine without a terminal does.
- **The set-up installed into whichever python3 came first.** With PATH limited to the
  system folders, `pip install` into Debian's python3 stopped with "externally-managed-
  environment" and `.ci/run` failed in its first minute. Fix: `tools/setup.sh` makes the
  project's own virtual environment `.venv/` from Debian's python3 and installs pinned
  packages there (the klayout module at the image's version, and psutil, which the kit's PCell
  library imports); every command of the project runs `.venv/bin/python`. The drawn cells come
  out shape for shape as with the image's interpreter (both GDS files compared polygon by
  polygon).
- **The converter runs stopped again at ngspice's default tolerance.** To cut CI's time, the
  whole-converter benches were tried at reltol 1e-3 instead of the configuration's 1e-4. With
  the RTL controller the figures stayed (fast, 0.45 V: ripple at 40 uA 34.901 against
  34.907 mV, undershoot 7.420 against 7.428 mV; start-up at slow, 0.60 V 3.6586 against
  3.6587 us) and the runs took 31-39% less time; with the gate-level controller both runs
  tried stopped with "timestep too small, trouble with node vin" (typical, 0.45 V, 20 uA at
  4.41 us; fast, 0.60 V, 20 uA at 7.21 us), as in the entry above. So 1e-3 was set from the
  converter deck's control block for the RTL runs only (an `.option` line inside `.if` was
  applied whatever the condition), and the clean-clone CI of 2cc595a then lost one of the 30
  RTL runs: reg at slow, 0.45 V, 40 uA stopped with "timestep too small" at 6.81 us, 9 ns
  after a CLK fall, cause unrecorded, which voided the mean-output and ripple rows there
  (SIGNOFF FAIL). Not kept: every run is back at 1e-4, at which all of them ran in every CI
  run so far. reltol 3e-4 let the two gate-level runs through but saved only about 5%. The
  stop repeats alone (`signoff sim` at 1e-3: the same instant), and the same deck with the
  d_cosim bridge's delay at 10 ps instead of 1 ps ran through at 1e-3 in 200 s of CPU (mean
  error 9.477 against 9.398 mV, ripple 18.752 against 18.776 mV at 1e-4), which makes a
  10 ps delay with 1e-3 the next thing to try on every RTL run; with the dac_bridge's edges
  at 200 ps instead of 50 ps (delay 1 ps) it ran through as well (9.478 mV, 18.753 mV).
  Tried next (`signoff sim` of reg at 1 and 40 uA, both ranges, three corners, on 88fda81 with
  the delay at 10 ps in reg, startup, step and main and 1e-3 for the RTL runs): eleven of the
  twelve ran through, but reg at typical, 0.45 V, 40 uA stopped with "timestep too small" at
  3.31 us. A stop moves from run to run with the settings, as at 1e-4 before trtol = 1, so
  1e-3 is not kept for any run. A larger step cap was tried as well (tstep, which the
  converter decks also use as the largest internal step, 5 ns in place of 1 ns, `signoff sim`
  of reg with `--at tstep=5e-9` on 88fda81): the RTL runs at typical, 0.45 V, 1 and 40 uA
  gave the same figures to 0.01 mV in 12% less time, but both gate-level runs tried (fast,
  20 uA, both ranges) stopped with "timestep too small, trouble with node vin" at a CLK edge
  (0.85 and 3.15 us). Not kept. Status: open (ci_time in signoff/pending).
- **Looser step control stopped the converter runs again.** To bring CI's time down, the
  whole-converter decks were tried with a larger charge tolerance in ngspice's truncation-error
  estimate (chgtol 1e-13 against its default 1e-14), alone and with a 2 ns step cap, both set
  in benches/converter.inc. Profiled on 2 us of reg at typical, 0.45 V (copies of the signoff
  deck with `rusage`): at 20 uA with the gate-level controller 91% of the time is device
  evaluation, and the run took 125 s (10,397 time points) as it stands, 73 s with chgtol 1e-13,
  56 s with the 2 ns cap as well, 91 s with trtol 3 (input energy at most 0.09% higher, output
  energy within 0.001% of the run as it stands); at 40 uA with the RTL controller 35.7, 25.6 and 18.1 s,
  and trtol 3 changed nothing there. But `signoff sim` of reg, quiescent, step, startup, main
  and model at the three corners stopped with "timestep too small, trouble with node vin" in
  10 of the 44 runs with both changes (six gate-level, four RTL), and in 5 of the 33 that had
  finished with chgtol alone when that try was stopped (four gate-level reg runs at 20 uA, at
  fast and slow, and step at slow, 0.45 V); trtol 3 with chgtol 1e-13 stopped at 0.81 us in the
  2 us copy. The stops come 5-10 ns after a CLK fall, where the comparator decides, at a CLK
  rise, or on RST_N's rise, and a stop repeats at any smaller step: a quiescent copy that
  stopped at 275.7 ns spent 1,212 Newton iterations on its last point, from a last accepted
  point with every node within the rails. Not kept: every run stays at ngspice's chgtol and the
  1 ns cap. Status: open (ci_time in signoff/pending).
- **The third range's first CI run failed.** The clean-clone `.ci/run` of e1efb32 exited 1
  (SIGNOFF FAIL for dasher_step): the third range's model agreement read 0.23 mV against its
  10 mV, and signoff took a figure that far under its limit for a unit slip. The model bench
  prints `agree_mv` in mV, so its bench now says so (`as_printed`, d34d0b1). The same run took
  20,221 core-seconds, 946 s of them in the third range's gate-level efficiency run at 10 uA
  (30.09%, missed); that row moved to `make corners-third`, as `efficiency_5ua` had moved to
  `make corners`. The CI run of d34d0b1 exited 0. Status: the row is listed
  (`third_efficiency`), CI's time too (`ci_time`).
- **The third range's yield stopped on its divider samples.** `make yield-third` first stopped
  with "all 40 samples give 1": at gain 1/3 FB is VOUT through a mux gate that carries no
  current, so the 40 mismatch samples of the divider's ratio are all exactly 1, and the model
  bench refuses a spread of identical values. The model bench now takes the divider's sigma
  as 0 at gain 1/3 without its samples (bf791db); the yield is 100% at every corner
  (docs/corners.md). Status: closed.

## COUT's leakage and CI's budget (branch i21)

- **CI timed out on a loaded machine.** The clean-clone `.ci/run` of 6ca56bf ran while other
  simulations filled the machine (load average about 20 on its 8 threads). `reg` at typical,
  0.60 V, 20 uA with the gate-level controller had not finished when signoff's time-out of
  30 minutes of wall time came, and the run ended SIGNOFF FAIL; every other row of
  `signoff/dasher_step.toml` was met or listed, and its faults were caught. Its CPU line read
  38,089 s, about twice an idle run's, since runs that share a core's two threads each take
  longer. Fix: none in the design; CI's time is read only from a run on an idle machine.
- **The PMOS COUT's merged extraction stalled the dead-time bench at 0 C.** Branch i21
  (commit 1e77ee5) puts COUT on sg13_lv_pmos (0.72 uA of leakage at ff, 85 C, 0.60 V against
  3.42 uA; more capacitance at 0.45 V at every corner) and simulates the stage from Magic's
  extraction with its 768 parallel fingers merged into one device a group
  (`tools/merge_fingers.py`). Its clean-clone CI (idle machine) met every converter row it
  reached: efficiency at 20 uA 52.30 / 52.30% at fast and 59.41% at typical, 0.45 V;
  quiescent 2.76 / 2.83 uW at typical; ripple at 40 uA at most 31.66 mV. But `deadtime` at
  typical, 0 C made no progress after its operating point for more than 17 minutes, where the
  run at 85 C took 2 minutes and the NMOS design's about 2; on a 15 ns copy of the deck, Magic's
  unmerged netlist ran through while the merged one stalled. The bench holds VOUT with an ideal
  source and drives the stage's gates from the drawn drivers. Cause not found. Fix: not yet;
  main stays on the NMOS COUT, and the branch keeps the PMOS COUT, the merge with its tests,
  the CI cuts (start-up runs to 7 us, the gate-level runs at trtol 3) and the third range's
  split (`make third-split`).
