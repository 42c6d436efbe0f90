# Design failures: ds_comparator, ds_divider (comp)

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

## Second round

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
