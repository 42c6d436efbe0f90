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
