# Notes: ds_comparator, ds_divider and their benches (comp)

## Built
- `cells/ds_comparator.spice`, `.subckt ds_comparator VIN VSS CLK INP INN BELOW`: PMOS-input
  StrongARM latch, NOR SR latch (sg13g2_nor2_1 x2), CLK buffer of two sg13g2_inv_1. Reset while
  CLK is high, decides on the falling edge; BELOW = (INN < INP) held for the cycle. No static
  current. Sizes (reason beside each device in the file):
  tail PMOS 1u/0.13u; input pair PMOS 4u/2.5u (10 um^2, Pelgrom 0.70 mV a device with the kit's
  2.2 mV*um); cross-coupled PMOS 2u/0.5u; latch NMOS 8u/0.5u ng=2 (4 um^2, kit 3.9 mV*um); reset
  NMOS 0.5u/0.13u on OP/ON only. INP side: 20 rhigh units (570 kohm) + 5.07 pF cap_cmim + an
  always-on copy of the divider's mux gate, so INP sees FB's source impedance (same R*C 2.85 us).
  This goes beyond the brief (which asked for the MIM alone): see docs/failures-comp.md.
- `cells/ds_divider.spice`, `.subckt ds_divider VIN VSS VOUT RANGE FB`: 85 equal rhigh units
  (w 0.5 um, l 8.7 um, 28.5 kohm typ; 2.42 Mohm, 0.25 uA at 0.60 V) plus a dummy at each end.
  Taps: T0 = n58 (RANGE=0), ratio 58/85 = 0.68235, trip VOUT 0.4397 V; T1 = n43 (RANGE=1), ratio
  43/85 = 0.50588, trip VOUT 0.5930 V. A cap_cmim across each of the three segments, C = kc/units
  with kc = 100 pF (3.70, 6.67, 2.33 pF, 12.7 pF in all): 5.43 pF at T0, 4.71 pF at T1 (typ).
  To move a tap: change its node in the mux lines and in the caps, and na/nb/nc. Mux: NMOS
  8u/0.13u ng=2 + PMOS 2u/0.13u per tap, RANGE inverter sg13g2_inv_1. Estimated plain C: rhigh
  substrate (0.93 fF a unit), MIM bottom plate (2% of each MIM), FB wire 5 fF.
  Unit value from an ngspice run of one unit through signoff: 28.49 kohm (typ), 37.80 (slow),
  18.74 (fast); MIM density from a 30x30 um cap_cmim: 1.355 pF (typ).
  Caution: the rhigh-capacitance check (AC) was run with a source without an AC magnitude, so
  it proves nothing; r3_cmc may already carry the substrate capacitance (then CSUB* double it).

## Benches (all run through `signoff sim build/dev/comp.toml BENCH --corner C`)
- `benches/comp.sp` (sign-off row comparator_offset): real ds_divider (RANGE=0; .param range=1
  for T1), VOUT ramped down through 100 ohm into 700 pF, 0.5 mV at FB per clock cycle from
  +12 to -12 mV, VREF 10 kohm, CLK 100 ohm/1 ns, BELOW into sg13g2_inv_1. offset_mv = mean of
  V(FB)-V(INP) just before the deciding edge and the edge before (FB falling through VREF).
  About 12 s CPU a sample. Mismatch is active: 40 samples give different values.
- `benches/blk_comp_delay.sp`: 1 mV overdrive each way through the divider; delay from CLK pin
  50% to BELOW 50%; energy per decision from the comparator's own supply pin over two cycles.
- `benches/blk_fb_step.sp`: both taps at once; 20 mV VOUT step, 1 ns edge, 100 ohm; FB 90% time,
  FB step size, FB kick peak-to-peak (common) and FB - INP-gate peak-to-peak (differential).
- `mk/comp.mk`: `make comp-blocks` runs compdelay and fbstep at the three corners (not run here).

## Figures measured (schematic)
| bench | corner | figure |
|---|---|---|
| comp, 40 samples | slow | mean -0.99 mV, sigma 1.79 mV, mean-3s -6.36 mV, mean+3s +4.39 mV: row met |
| comp, 40 samples | typical | mean -1.63 mV, sigma 2.78 mV, mean-3s -9.96 mV, mean+3s +6.70 mV (samples -6.67..+3.98) |
| comp, 40 samples | fast | not run (stopped for time) |
| compdelay | slow | delay_ns 7.20 (1 mV), energy 0.200 pJ |
| compdelay | typical | delay_ns 5.05, energy 0.323 pJ |
| compdelay | fast | BELOW did not rise at 1 mV overdrive: run void (open) |
| fbstep | typical | t90 0.49/0.45 ns, FB step 11.68/7.78 mV of 13.65/10.12 expected, kick 14.6/14.3 mV p-p, differential 10.4/10.0 mV p-p (T0/T1) |
| fbstep | slow | t90 0.50/0.46 ns, FB step 12.03/8.17 mV, kick 15.5/14.4 mV, differential 14.2/13.9 mV |
| fbstep | fast | t90 0.49/0.44 ns, FB step 11.44/7.44 mV, kick 19.2/18.6 mV, differential 11.4/8.2 mV |
A variant with 2u/1.5u cross PMOS gave sigma 3.24 mV at slow (row missed); it was reverted.
The energy figures above were printed with the wrong sign (-0.200 etc.); the bench now prints
abs(). Not run: comp with range=1, crossings outside CI, .noise.

## Open
1. Energy 0.32 pJ a 1 mV decision at typical, against 0.15 pJ (quiescent budget 1.5 uW -> 3.2 uW).
2. sigma_os 1.79 mV at slow (2.78 mV at typical) against the 1.3 mV target of the second review (the row, 10 mV, is met).
3. FB follows only 77-86% of a VOUT step at once (O3); t90 of ~0.5 ns only measures that part.
4. The common kick on FB is 14-19 mV p-p per decision (brief: <= 0.5 mV); its differential part
   at the sampling instant is what comp measures (mean -1 mV), but the transient differential is
   10-14 mV p-p: the two input paths do not match dynamically yet.
5. compdelay at fast: no decision at 1 mV overdrive.

## Second round (comp2)

### Changed
- `cells/ds_comparator.spice`: same ports, same polarity and function. Tail 1u/0.13u -> 0.5u/1u
  (limits the integration current to ~10 uA typ); input pair 4u/2.5u -> 10u/0.8u (8 um^2, W/L
  12.5, moderate inversion: pre-amplification gain ~6 against ~2); latch NMOS 8u/0.5u ng=2 ->
  1u/0.5u; cross PMOS kept 2u/0.5u; the two-inverter CLK buffer removed (core on CLK);
  CSUBR removed (r3_cmc already has the rhigh substrate capacitance).
- `cells/ds_divider.spice`: CSUBT0/CSUBT1/CSUBV removed (double count, AC run: 0.933 fF a unit
  in the model at every corner); compensation corrected for the taps' own capacitance:
  CA = (KC + 58*CX0)/27 = 4.08 pF, CB = KC/15 = 6.67 pF, CC = KC/43 - CX1 = 2.09 pF, CX0 = 175 fF,
  CX1 = 235 fF (bottom plate + mux junctions + half of FB's load); taps and mux unchanged.
- `benches/blk_fb_step.sp`: prints fbfrac_pct_0/1 (FB step in % of the DC ratio x 20 mV).
- Kit mismatch checked (sg13g2_moslv_mod_mismatch.lib): delvto sigma = A/sqrt(m*W*L in um^2)
  with A = 2.2 mV*um (PMOS), 3.9 mV*um (NMOS), one sigma; also factuo 0.33/0.5 %*um and
  absolute W/L sigmas of 4 nm / 2 nm (not area-scaled). The resistors and MIMs carry mismatch
  too (res_*_mismatch, cap_*_mismatch sections in the sign-off header).

### Figures (schematic, private config build/dev/comp2.toml, cells as committed)
| bench | corner | figure |
|---|---|---|
| compdelay | typical | delay_ns 5.19 (1 mV), energy_pj 0.197 |
| compdelay | slow | delay_ns 6.97, energy_pj 0.124 |
| compdelay | fast | delay_ns 4.63 (1 mV now decided), energy_pj 0.316 |
| fbstep | typical | fbfrac 99.7 / 99.0 %, t90 0.52/0.51 ns, kick 9.5/9.8 mV p-p, dkick 4.7/4.7 mV p-p (T0/T1) |
| fbstep | slow | fbfrac 99.7 / 99.1 %, kick 9.5/9.4 mV, dkick 7.4/7.3 mV |
| fbstep | fast | fbfrac 99.9 / 99.0 %, kick 10.8/12.1 mV, dkick 4.5/3.4 mV |
| comp, 40 samples, vset 0.45 | slow | offset_mv mean -0.99, sigma 1.43 (row: -5.27 mV, met); offset_vout_mv mean -1.46, sigma 2.09, mean-3s -7.72, mean+3s +4.81 (within 8) |
| comp, 40 samples, vset 0.45 | typical | offset_mv mean -1.67, sigma 1.71, samples -6.97..+1.87 (row figure -6.80 mV); offset_vout_mv mean -2.45, sigma 2.51, mean-3s -9.96 (outside 8: missed), mean+3s +5.07 |
Development runs (build/dev/comp2/, not benches of the project): `ofs` = comp.sp with a 1 mV a
cycle ramp over +/-6 mV (resolution 0.5 mV), 20 samples, typical: 10u/0.8u pair 1.18 mV,
12u/0.8u 1.12 mV, 10u/1u 1.18 mV, 8u/1u with 1u/0.5u cross PMOS 1.44 mV.

The fast development bench (`ofs`, 20 samples) predicted 1.18 mV at typical; the sign-off bench
gives 1.71 mV with a -1.67 mV mean: the slow ramp through the divider and the kick recovery add
a systematic part and spread that the fast ramp did not show. Trust only the comp bench.

### Not run
comp at fast (both ranges; the fast vset=0.45 run was stopped at 14 of 40 samples), at slow and
typical with vset = 0.6 (about 10-17 min each on 2 cores; stopped for time). Command: `signoff sim build/dev/comp2.toml comp --corner C --samples 40
--at vset=0.6`. The row comparator_offset was not rerun through signoff/dasher_step.toml.

### Open
1. sigma_os 1.43 mV at slow and 1.71 mV at typical (target 1.3); mean -1.0 and -1.67 mV (target
   |mean| <= 1). comp_offset_vout: met at slow 0.45 V (-7.72), missed at typical 0.45 V (-9.96),
   and will miss at the 0.60 V tap (x1.98) unless sigma and mean both come down. The first
   round gave sigma 2.78 / mean -1.63 at typical, so the spread improved but not enough. The
   slow corner now has the lower gain (lower tail current, less headroom); a tail sized per
   corner-neutral current (wider tail at slow) or a larger pair is the next step.
2. Energy 0.197 pJ typical, 0.316 pJ fast (target 0.15). Floor: the pair's channel charge after
   the decision (TAIL rises to VIN; ~5.5 fC per um^2 of input at typ). A self-timed tail cut-off
   with a keeper did not help (keeper recharges PN, the pair and TAIL through MLN). Next: a
   dynamic-bias pre-amplifier (tail from a precharged capacitor, integration ends by itself)
   followed by a separate latch.
3. Common kick on FB still 9.5-12 mV p-p a decision; the differential part 3.4-7.4 mV p-p.
4. The comparator's integration now lasts ~2-3 ns after the CLK edge (first cut ~2 ns): check
   in the whole-converter runs that the sample still precedes the power stage's move.
