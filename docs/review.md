# Review table

One row for each finding of the design review of the plan (O, L, B) and of the second review
(issue 4, case R2-1), with the test or run in this project that shows it handled, and its status.
Figures name their run: "CI run" is `signoff run signoff/dasher_step.toml` as `.ci/run` makes it
(schematic transistors, report in build/signoff/dasher_step/report.json, table in
build/signoff/dasher_step/spec/table.md; the figures below are from the clean-clone `.ci/run` of
2026-12-23, the one in the README); block benches are `signoff sim` runs of the named deck.

| id | finding | handled by (test or run) | status |
|---|---|---|---|
| O1 | Recovery figure undefined when VOUT never leaves the window | `tools/dsmeas.py` `step_metrics`: recovery = last time outside vset ± 25 mV in the 3 us after the step, 0 if never; tests `test_dip_that_recovers`, `test_dip_that_never_leaves_the_band`, `test_leaves_on_the_top_edge`, `test_missing_file_fails`, `test_garbled_file_fails`; bench `step` | handled |
| O2 | Mean at 1 uA sits high (one pump outlasts the window) | divider taps put the trip 10.3 mV (0.45 V) and 7.0 mV (0.60 V) below the setpoint (`cells/ds_divider.spice`); run: `reg` at 1 uA, fast, both ranges (CI run, row mean_output) | handled; figures in README |
| O3 | Lagging FB double-pumps | compensated divider (cap_cmim across each segment, equal R·C); block bench `blk_fb_step` at both taps; ripple row at fast (CI run) | partly: FB follows 77-86% of a VOUT step at once, the rest with 2.85 us (blk_fb_step, typical); ripple row met; second round open |
| O4 | Efficiency depends on where the window falls | `dsmeas.efficiency` integrates between the first and last phi1 rising edge; test `test_efficiency_whole_cycles_and_window_shift` (synthetic pump train, window shifted by half a pump, and a window that is not a whole number of pumps) | handled |
| O5 | Offset bench source unlike the loop | `benches/comp.sp` drives the comparator through the real `ds_divider` (compensation in place) from a 700 pF VOUT node, VREF through 10 kohm into the comparator's on-chip reference network; run: comp at slow, 40 samples (CI run) | handled |
| L1 | Bottom plates driven below ground at the onset of phi2 | S7, S8 28 um against S5n, S6 8 um (ratio holds at start-up, when every switch has full drive) and ds_drivers raises G7/G8 0.5-0.9 ns before G5/G6/G9 (`blk_deadtime`); every whole-converter bench prints `vb_min_mv` (reg, step, startup, main) | handled at schematic level: worst figure in README; layout guard rings come with the layout |
| L2 | Step measurements (pre-step reference) | as O1: the reference is VOUT at the last point before the step | handled |
| L3 | Initialised state may not take | no `uic` (test `test_no_uic_in_benches`); `.ic` on VOUT, T1, B1, T2, B2 and the comparator's latch nodes; FB follows from the divider's operating point; RST_N low for 3 cycles; `vout_start_mv` printed at the window start | handled |
| L4 | Offset budget over the row | input pair 8 um² each (10u/0.8u), current-limited tail, latch NMOS 0.5 um² divided by the pair's gain; INP sees the same source impedance as FB, so the kick is common-mode; run: comp at slow, 40 samples (CI run, row comparator_offset: -5.28 to +3.44 mV against +/-10 mV) | handled for the row; systematic offset about -1 mV (target 1 mV) |
| B1 | Kickback and FB time constant | ≥ 4 pF at FB (5.43 pF at the 0.45 V tap, 4.71 pF at the 0.60 V tap); `blk_fb_step` | open: FB moves 14-19 mV peak to peak within a decision (common to INP); what remains at the sampling instant is in the comp figure |
| B2 | Offset arithmetic with the kit's Pelgrom coefficients | sizes in `cells/ds_comparator.spice` from A_VT 2.2 mV·um (lv PMOS) and 3.9 mV·um (lv NMOS); comp row | handled |
| B3 | Mean held above the trip over loads | as O2; reg at 1, 20, 40 uA at every corner (CI run) | handled |
| B4 | Overhead understated | only the grant path is clocked each cycle (two sg13g2_dfrbpq_1, one sg13g2_lgcp_1, `blk_ctrl_gate`); quiescent at typical and efficiency at fast (CI run) | partly: the comparator takes 0.32 pJ a decision (budget 0.15 pJ); a per-block power split is not printed yet |
| B5 | No CI time budget | core-seconds per simulated microsecond measured on the CI run and kept in the README; start-up run 22 us; the 10 us window straight after the initialised state | handled |
| R2-1 | Comparator offset under-budgeted at VOUT (×1.47 and ×1.98 by the tap ratio) | project row `comp_offset_vout` (offset referred to VOUT, mean ± 3 sigma of 40 samples, ±8 mV, both ranges, every corner) in `signoff/dasher_step.toml`, bench `comp` with `vset` picking the tap | still open: -13.4 mV at typical, 0.60 V tap (CI run), listed in signoff/pending after two recorded rounds |
