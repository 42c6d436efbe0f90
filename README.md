# Dasher-Step

Dasher-Step is a step-down switched-capacitor converter IP on IHP SG13G2 for the near-threshold
logic of a battery-less biosensor tag. From a harvested 1.08-1.32 V rail it holds 0.45 V (gain
1/2, RANGE1 RANGE0 = 00 or 11) or 0.60 V (gain 2/3, 01) within 25 mV at 1-40 uA, 0-85 C, with a
0.30 V reference and a 10 MHz clock; a third range (gain 1/3, 10) holds 0.30 V at 1-20 uA for
sub-threshold logic that idles. The power stage is the reconfigurable series-parallel stage of
nine sg13_lv switches, two cap_cmim flying capacitors (14 pF each) and an 805 pF output
capacitor (cap_cmim over sg13_lv_nmos gate capacitance) that takes part in every charge
transfer; a clocked comparator and a pulse-skipping controller grant one pump per clock cycle
when the output is low. The comparator decides in every cycle: a controller that skipped
decisions cost more in its counting cells than the skipped decisions saved (`docs/rules.md`).

```
 VIN ──┬──────────────┬───────────────┬──────────────┐
       │              │               │              │
 CLK ─►│ ds_ctrl ──gclk──► ds_nonoverlap ─φ1,φ2──► ds_drivers ─G1..G9,G3B..G5B─► ds_power_stage ─► VOUT
RST_N─►│ (SV → sg13g2 ▲  │ cmpclk                    ▲ RANGE1, RANGE0               CF1, CF2, COUT
       │   cells)     │  ▼ below                     │                              │
RNG1,0─┴──────────────┴──── ds_comparator ◄─ fb ── ds_divider ◄── VOUT ─────────────┘
 VREF (0.30 V) ──────────────► (+ input)          (RANGE1, RANGE0 pick the tap)
```

| block | file | what it is |
|---|---|---|
| ds_power_stage | `cells/ds_power_stage.spice`, `layout/ds_power_stage.py` | S1-S9 (S3, S4, S5 transmission gates), S9B with its bootstrap for gain 1/3 (pin G9T), CF1, CF2, COUT as 24 MIM units over MOS gate capacitance; drawn |
| ds_drivers | `cells/ds_drivers.spice`, `layout/ds_drivers.py` | RANGE1 RANGE0 decode of the three gains and tapered drivers; ground switches S7/S8 close first; G9T for S9's bootstrap; drawn |
| ds_nonoverlap | `cells/ds_nonoverlap.spice` | cross-coupled NOR non-overlap generator, parked in phi2 |
| ds_comparator | `cells/ds_comparator.spice` | PMOS-input StrongARM latch whose tail stops once a side has won, with a NOR SR latch; clocked by CMPCLK |
| ds_divider | `cells/ds_divider.spice` | compensated rhigh divider, one tap a range, tap mux (VOUT itself at gain 1/3) |
| ds_ctrl | `rtl/ds_ctrl.sv` | reset synchroniser, grant through an sg13g2_lgcp_1 clock gate, a ripple counter of the `below` run on the grant clock for PGOOD, and a buffer for the comparator's clock CMPCLK; Yosys maps it to sg13g2_stdcell SPICE (294 transistors), Verilator builds it for d_cosim, `flow/ctrl/` takes it through the stock OpenROAD flow |
| model | `model/` | the converter cycle by cycle from block runs at the same corner, with its yield (`docs/datasheet.md`) |
| ds_top | `cells/ds_top.spice` | the only parent level |

Sizes come from tables that `make tables` sweeps from the kit's models (`sizing/`, into
`build/tables/`); each device's comment gives its reason, and `docs/design-notes.md` says what
sets each block. The design follows the adaptive switched-capacitor regulator of "Front End of
a 900 MHz RFID for Biological Sensing" (R. Ahmed, PhD dissertation, Oklahoma State University,
2015), chapters III and IV.

![ds_power_stage as drawn](docs/layout_ds_power_stage.png)

## Results

**The design as it stands (6ca56bf: the every-cycle controller, the comparator of fdccf67)
has no green clean-clone CI run yet.** Its `.ci/run` ran on a loaded machine and ended SIGNOFF
FAIL only because `reg` at typical, 0.60 V, 20 uA met signoff's 30-minute wall-clock time-out
(`docs/failures.md`); every other row that it ran was met or listed, its faults were caught,
and its runs read: efficiency at 20 uA 50.58 / 46.79% at fast and 59.04% at typical, 0.45 V;
quiescent 2.75 / 3.98 uW at typical; ripple at 40 uA at most 34.73 mV and at 38.5 uA, fast,
34.75 / 25.67 mV with no pump after a pump. The table and the paragraphs below are those of
the last idle clean-clone run, of d34d0b1, on the earlier controller and comparator.

**Status: not signed off.** The clean-clone `.ci/run` of commit d34d0b1 (2026-12-25, empty
HOME, an environment of PATH alone, TERM unset) exited 0: SIGNOFF OPEN for
`signoff/dasher_step.toml` and SIGNOFF PASS for the two drawn blocks. Every locked row is met
at every corner, all four faults of `signoff/dasher_step.toml` and the drawn blocks' two are
caught, and the third range (gain 1/3, 0.30 V) meets each of its rows that CI runs. What is
open stands in `signoff/pending`:
- the overhead targets: efficiency at 20 uA 41.88 / 40.16% at fast against 46% and 52.77% at
  typical, 0.45 V against 56%; quiescent 3.29 / 4.61 uW at typical against 3.5 uW (met at
  0.45 V);
- the project's row `efficiency_5ua`, which no longer runs in CI (`make corners`): 36.91 /
  38.42% at typical against 40% (`signoff sim` on 389b904), 22.47% at fast, 0.60 V against
  25% (`docs/corners.md`);
- the third range's efficiency at 10 uA (`make corners-third`, not in CI): 30.09% at typical,
  31.25% at slow, 23.49% at fast against 45% (`docs/corners.md`), and the drivers' partial
  S4-S6 drive of design review D5, not built;
- the controller's size and idle power, COUT's leakage and CI's time (19,519 core-seconds
  against 12,000);
- the crossings (`make crossings` on 6ede81a): efficiency at 20 uA 39.35% at fast transistors
  with slow passives, 0.60 V, under the efficiency row's 40% (`docs/crossings.md`).

The locked efficiency row holds at fast, 0.60 V with 0.16 points to spare (40.16%, 40.30% in
the CI run of 7dc413a before the third range's decode and bootstrap; the change was not split
by a run), with CLK driven by 0.2 ns edges (with the 1 ns edges of earlier runs the same run of an earlier
controller read about a point lower, `docs/failures.md`). The table below is that run's
`build/signoff/dasher_step/spec/table.md`; ds_power_stage and ds_drivers are drawn, so the
whole-converter rows simulate their **extracted** netlists with the other blocks at
**schematic** transistor level ("met on the schematic" is signoff's word for such a mixed
run).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Mean output error \|mean - setpoint\| at 1, 20, 40 uA, 10 us from an initialised state (extracted core) | at most 25 | 9.4302 | mV | slow iload=4e-05 vset=0.45 | 0.24553 | 9.4302 | met on the schematic |
| Output ripple peak to peak at 40 uA (extracted core) | at most 40 | 34.81 | mV | fast iload=4e-05 vset=0.45 | 14.806 | 34.81 | met on the schematic |
| Efficiency at 20 uA, all input power counted (extracted core) | at least 40 | 40.163 | % | fast iload=2e-05 vset=0.6 | 40.163 | 57.667 | met on the schematic |
| Quiescent input power, sink off, chain idle (transistors) | at most 8 | 4.6114 | uW | typical vset=0.6 | 3.2948 | 4.6114 | met on the schematic |
| Undershoot for a 1 to 40 uA load step in 10 ns (transistors) | at most 60 | 26.156 | mV | slow vset=0.45 | 7.2865 | 26.156 | met on the schematic |
| Recovery into the window after a 1 to 40 uA load step in 10 ns (transistors) | at most 2 | 0.51714 | us | slow vset=0.45 | 0 | 0.51714 | met on the schematic |
| Start-up from a 1.08 V input ramp into the window at 40 uA (transistors) | at most 20 | 3.6575 | us | slow vset=0.6 | 2.1608 | 3.6575 | met on the schematic |
| Comparator offset, mean +/- 3 sigma of 40 fixed-seed mismatch samples, 1.08 V, 0 C, untrimmed (schematic transistors) | at least -10, at most 10 | 2.4764 | mV | slow, 3sigma of 40 samples | -2.0747 | 2.4764 | met on the schematic |
| Whole converter regulates at 20 uA with the RTL controller co-simulated (transistors) | at most 25 | 5.3279 | mV | typical vset=0.45 | 1.3901 | 5.3279 | met on the schematic |
| Whole converter regulates at 20 uA with the RTL controller co-simulated, every corner (transistors) | at most 25 | 8.0363 | mV | slow vset=0.45 | 0.48174 | 8.0363 | met on the schematic |
| \|model - transistors\| mean output at 20 uA, model parameters from block runs at the same corner | at most 10 | 3.6247 | mV | fast vset=0.6 | 0.20586 | 3.6247 | met on the schematic |
| Controller self-checking bench around its reference model: failed checks | at most 0 | 0 | count | typical | 0 | 0 | met |
| Controller reset test in Icarus: outputs unknown after reset | at most 0 | 0 | count | typical | 0 | 0 | met |
| Controller through the kit's stock OpenROAD flow: DRC and routing violations | at most 0 | 0 | count | typical | 0 | 0 | met |
| Controller worst setup slack at the slow corner with a 5% derate | at least 0 | 0 | ns | typical | 0 | 0 | met |
| Controller worst hold slack at the slow corner with a 5% derate | at least 0 | 0.3201 | ns | typical | 0.3201 | 0.3201 | met |
| Controller worst setup slack at the fast corner with a 5% derate | at least 0 | 0 | ns | typical | 0 | 0 | met |
| Controller worst hold slack at the fast corner with a 5% derate | at least 0 | 0.1031 | ns | typical | 0.1031 | 0.1031 | met |
| Regulation yield within 25 mV in 2000 model draws, 0.45 V range, 1.08 V (model) | at least 99 | 100 | % | slow vset=0.45 | 100 | 100 | met on the schematic (stretch) |
| Efficiency at 20 uA in the 0.45 V range (extracted core) | at least 60 | 52.771 | % | typical iload=2e-05 vset=0.45 | 52.771 | 52.771 | missed on the schematic (stretch) |
| Comparator offset referred to VOUT, mean +/- 3 sigma of 40 fixed-seed samples, each range (schematic transistors) | at least -8, at most 8 | 5.4761 | mV | typical vset=0.6, 3sigma of 40 samples | -4.4445 | 5.4761 | met on the schematic |
| Divider ratio error referred to VOUT against the designed tap 58/85, mean +/- 3 sigma of 40 fixed-seed samples, 0.45 V range (schematic transistors) | at least -2.7, at most 2.7 | 1.2842 | mV | typical vset=0.45, 3sigma of 40 samples | -1.1168 | 1.2842 | met on the schematic |
| Divider ratio error referred to VOUT against the designed tap 43/85, mean +/- 3 sigma of 40 fixed-seed samples, 0.60 V range (schematic transistors) | at least -3.6, at most 3.6 | 2.583 | mV | typical vset=0.6, 3sigma of 40 samples | -2.3981 | 2.583 | met on the schematic |
| Non-overlap at the switch gates, last gate of one phase off to first gate of the other on, both ranges, 0 C and 85 C (extracted drivers and stage) | at least 1, at most 5 | 1.729 | ns | typical temp=0 | 1.729 | 2.2139 | met on the schematic |
| Efficiency at 20 uA at the fast corner, both ranges, overhead target (extracted core) | at least 46 | 40.163 | % | fast iload=2e-05 vset=0.6 | 40.163 | 41.881 | missed on the schematic |
| Efficiency at 20 uA at typical, 0.45 V range, overhead target (extracted core) | at least 56 | 52.771 | % | typical iload=2e-05 vset=0.45 | 52.771 | 52.771 | missed on the schematic |
| Quiescent input power, sink off, chain idle, overhead target (transistors) | at most 3.5 | 4.6114 | uW | typical vset=0.6 | 3.2948 | 4.6114 | missed on the schematic |
| Gain 1/3: mean output error \|mean - 0.30 V\| at 1 and 20 uA, 10 us from an initialised state (extracted core) | at most 25 | 4.2698 | mV | typical ctrl_gates=0 iload=1e-06 vset=0.3 | 2.5937 | 4.2698 | met on the schematic |
| Gain 1/3: output ripple, peak to peak, at 20 uA (extracted core) | at most 40 | 18.667 | mV | typical ctrl_gates=0 iload=2e-05 vset=0.3 | 18.667 | 18.667 | met on the schematic |
| Gain 1/3: undershoot for a 1 to 20 uA step in 10 ns (extracted core) | at most 60 | 10.321 | mV | typical il2=2e-05 vset=0.3 | 10.321 | 10.321 | met on the schematic |
| Gain 1/3: recovery into 0.30 V +/- 25 mV after a 1 to 20 uA step in 10 ns (extracted core) | at most 2 | 0 | us | typical il2=2e-05 vset=0.3 | 0 | 0 | met on the schematic |
| Gain 1/3: start-up at 20 uA, VIN ramped from 0 in 1 us, to within 25 mV of 0.30 V (extracted core) | at most 20 | 2.6057 | us | typical iload=2e-05 vset=0.3 | 2.6057 | 2.6057 | met on the schematic |
| Gain 1/3: \|model - transistors\| mean output at 10 uA, model parameters from block runs at typical | at most 10 | 0.23245 | mV | typical iload=1e-05 vset=0.3 | 0.23245 | 0.23245 | met on the schematic |
| Gain 1/3: S9B's peak VGS and VGD in the start-up run (extracted core; design review D1) | at most 1.35 | 0.9317 | V | typical iload=2e-05 vset=0.3 | 0.9317 | 0.9317 | met on the schematic |

The `model` bench (same run) gives the comparator 0.083-0.375 pJ a decision (0.148 pJ at
typical). `make model-eff` on db082d7 (outside CI, since CI's agreement needs no controller
power run) gives the controller 1.29-2.67 uW idle (1.65 uW at typical, 2.01 before the
saturating counter) and the model's efficiency at 20 uA within 2 points of the reg bench's at
every corner and range: 52.06 against 52.90% at typical, 0.45 V, 40.35 against 42.10% at
fast, 0.45 V (the widest gap, 1.74 points), 39.62 against 40.30% at fast, 0.60 V. Offsets are
untrimmed. `reg` prints the comparator's decisions
per microsecond: 10 at 40 uA, 7.3-10 at 20 uA, 3.8-5 at 1 uA (CI run of d34d0b1). With sparse
sampling the ripple at 20 uA reaches 40.02 mV at fast, 0.45 V, above the 34.81 mV at 40 uA
that the ripple row holds
(`doc/design_review.rst`, E5). The project's rows at slow and fast are in `docs/corners.md`.

## Sign-off

`signoff` is a tool the project needs: it is installed on this kind of machine (`signoff help`),
and the project neither contains nor changes it.
It runs every bench of each configuration in `signoff/` at the locked corners and holds each
figure to the locked limits (`signoff/dasher_step.limits.toml`, an equal copy of the lock).
Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, the list of unmet rows and parts not built
yet, which CI prints.

| configuration | kind | what it holds |
|---|---|---|
| `signoff/dasher_step.toml` | models | the locked rows; the project's rows `comp_offset_vout`, `divider_ratio_045`, `divider_ratio_060`, `nonoverlap` at typical, and the overhead targets `efficiency_fast_target`, `efficiency_typical_target`, `quiescent_target` on the runs of the locked rows; the third range's rows `third_mean_output`, `third_ripple`, `third_undershoot`, `third_recovery`, `third_startup`, `third_s9_stress` and `third_model_agreement` at typical (its efficiency row runs in `make corners-third`); the command benches `model` and `yield` (`model/bench.py`), `ctrl_tb` (`tests/ctrl/run.sh`) and `ctrl_flow` (`flow/ctrl/run.sh`); the faults `divider_mux_gate`, `divider_tap_unit`, `ctrl_pgood_count`, `ctrl_cmpclk_phase` and `ctrl_grant_run` |
| `signoff/ds_power_stage.toml` | analog | DRC, LVS and extraction of the drawn stage; rows `pump_current` (at least 48 uA at slow in the 0.60 V range), `pump_current_third` (at least 25 uA at slow in the gain 1/3 connection) and `s9_stress` (S9B's peak VGS and VGD at most 1.35 V, every corner; `benches/boot.sp`); the layout fault `boot_on_b1` |
| `signoff/ds_drivers.toml` | analog | DRC, LVS and extraction of the drawn drivers; row `ground_lead` (at least 0.25 ns); the layout fault `g8_final_half_width` |

Each drawn block's configuration also lists the other drawn block with its layout, since its
row's bench loads it and signoff counts a row whose bench loads an undrawn cell as met on the
schematic only; both layouts are therefore checked twice (about 30 s each).

The project's rows run at typical in CI; `make corners` runs them at slow and fast
(`benches/corners.toml`). The project's row `efficiency_5ua` (40% at typical, 25% at slow
and fast) runs in `make corners` only: it is still missed, and its two gate-level runs at
typical took about 1,200 s of CPU that CI's budget does not hold. Which controller each
converter run simulates:

| run | controller | why |
|---|---|---|
| `reg` at 5 and 20 uA (and 10 uA at 0.30 V, outside CI), `quiescent` | gate level (`build/ctrl/ds_ctrl.spice`) | the efficiency and quiescent rows count its supply current |
| `reg` at 1 and 40 uA (1 and 20 uA at 0.30 V, the row setting `ctrl_gates = 0`), `step`, `startup`, `main`, the model's converter run | `rtl/ds_ctrl.sv` through d_cosim (`benches/top_cosim.inc`) | only VOUT is judged; a run takes about a third of the CPU time of a gate-level one (reg at 40 uA 207-367 s against 723-1070 s at 20 uA in the CI run of dc47373) |

The model's `agree` and `yield` runs leave out the block runs that their figures do not use:
`agree` (the mean output) needs neither the mismatch samples nor the controller's power run,
`yield` needs no power run.

`reg.sp` picks the top level by its load (`ctrl_gates`), and every converter run prints which
it took. The gate-level netlist carries an estimated wire load on each net (1 fF and 0.5 fF a
cell input, as the routed controller's extraction gives), and the benches drive CLK with a
clock buffer's 0.2 ns edges through 100 ohm. The bench's sink holds its reference device's
drain at VOUT with a servo, so it draws its labelled current within 0.8%
(`model/decks/load.sp`); the signed-off design's plain mirror drew 7-35% more.

## Stability and start-up

The IP has no linear feedback amplifier and no self-biased block. The loop is a sampled
bang-bang loop: each clock cycle the comparator decides, and a `below` grants one pump of a
fixed stage. Its stability is the absence of double pumping, which the divider's compensation
ensures (FB follows VOUT within one cycle: block bench `fbstep`), and the ripple and mean-output
rows show at every corner. Start-up needs no bias to start: the stage, the drivers and the
comparator run from VIN as soon as the controller leaves reset, and the row `startup` shows
the output entering its window from a 1.08 V ramp at 40 uA.

## Set-up and commands

The machine kind's image brings ngspice, Yosys, Verilator, Icarus, OpenROAD, KLayout, Magic,
Netgen and signoff; `bash tools/setup.sh` installs the rest, as `.ci/run` does: make and g++
from Debian, and the project's own Python environment `.venv/` (made from Debian's python3)
with pinned pytest, numpy, matplotlib, gdstk, the klayout module and psutil. Every command of
the project runs `.venv/bin/python`, whatever python3 comes first on PATH. The controller's
OpenROAD run sets its own terminal settings and does not depend on the caller's TERM
(docs/failures.md).

- Build everything (sizing tables, controller, layouts): `make`
- The tests (pytest on the measurement code, the model and the bench structure): `make test`
- Every whole-converter bench at the typical corner, side by side: `make typical`
- The block benches at three corners, for design work: `make blocks`
- The controller's bench and reset test: `make ctrl-tb`; its OpenROAD run: `make ctrl-flow`
- The yield in both ranges at every corner, outside CI: `make yield-all`; in the third range:
  `make yield-third`
- The third range's rows at slow and fast: `make corners-third` (`benches/third.toml`); its
  crossings: `make crossings-third` (both outside CI, recorded in `docs/corners.md` and
  `docs/crossings.md`)
- The project's rows at slow and fast: `make corners`; the efficiency at 2-40 uA, typical and
  fast, on transistors: `make eff-curve`; the model's efficiency beside the transistors':
  `make model-eff` (all outside CI, `benches/corners.toml`)
- The controller's power cell by cell at typical: `make ctrl-cells`
- Load sweeps at slow and fast, both ranges, outside CI: the reg deck at ten loads from 1 to
  40 uA with the RTL controller, `make load-sweep` (40 runs of about 4 minutes; mean, ripple,
  double pumps and pumps in a row); the model at 1-40 uA in 0.5 uA steps under the post-pump
  rule, `make model-sweep` (a `sweep.txt` a run). The model alone on a saved parameter table
  under a rule (postpump, longrun, none): `.venv/bin/python model/bench.py table FILE LOAD_UA RULE`
- The time of each run of a signoff run folder, summed by bench (the CPU table below):
  `.venv/bin/python tools/cpu_table.py build/signoff/dasher_step`
- The datasheet's curves from the last `signoff run`, `make eff-curve` and `make model-eff`:
  `make plots`
- The layouts alone: `make layout`; their pictures for `docs/`: `make layout-png`
- The crossings, outside CI: `make crossings` (`docs/crossings.md`)

`.ci/run` installs what the project uses (`tools/setup.sh`), builds everything from source (`make`), runs
`make test`, then `signoff run` on each configuration in `signoff/`, prints `signoff/pending`
and the CPU time of the runs.

CI time: 2789 s (46 min) for the clean-clone `.ci/run` of d34d0b1 on this machine's 8 cores,
exit 0, with the machine otherwise idle. CI prints the CPU time of each step: 29 s for `make`,
18,986 s for `signoff/dasher_step.toml`, 276 s and 228 s for the drawn blocks, 19,519 s in all.
That is over the 12,000 core-seconds aimed at (about 163 minutes on a 2-core machine, over
CI's 120), and stands open in `signoff/pending` as `ci_time`. A second clean-clone run, of
2b51430 (since d34d0b1 only documents, the pending list's text and a plotting mode changed),
exited 0 with the same table in 2,588 s and 18,201 core-seconds. The third range's runs in CI
(`reg` at 1 and 20 uA, `step`, `startup` and the model's agreement at 0.30 V, all with the RTL
controller) take 1,220 s of it; its gate-level efficiency run (946 s in the clean-clone CI of
e1efb32) runs in `make corners-third` instead. The rest is the two ranges' runs, slower than
in the CI run of 7dc413a (14,495 s then): `startup` at 0.45 and 0.60 V took 2,201 s against
1,631 s and `comp` 978 s against 615 s, while the six gate-level reg runs at 20 uA took
821-1212 s against 933-1365 s. Their netlists grew (the drivers' decode, the divider's third
gate and its decode, S9's idle bootstrap), and run times of the same deck on this kind of
machine move by 10-25% between runs; no run here splits the two, so a total read once is no
more precise than that. The time of each run of the CI run of d34d0b1, from `tools/cpu_table.py` on its
`build/signoff/dasher_step` (a run's wall time, with at most eight runs at once on eight
cores; the total reads 0.2% above CI's CPU line for that configuration):

| runs of | runs | seconds | largest run, s | share |
|---|---|---|---|---|
| spec/reg | 20 | 9208 | 1212 | 48% |
| spec/startup | 7 | 2576 | 419 | 14% |
| spec/model | 7 | 1719 | 287 | 9% |
| spec/main | 6 | 1544 | 334 | 8% |
| spec/quiescent | 2 | 1325 | 693 | 7% |
| spec/step | 7 | 1149 | 192 | 6% |
| spec/comp | 120 | 978 | 13 | 5% |
| spec/deadtime | 2 | 221 | 113 | 1% |
| spec/yield | 1 | 170 | 170 | 1% |
| spec/ctrl_flow | 1 | 56 | 56 | 0% |
| faults | 90 | 50 | 9 | 0% |
| spec/divider | 80 | 25 | 0 | 0% |
| cells | 4 | 10 | 9 | 0% |
| spec/ctrl_tb | 1 | 1 | 1 | 0% |
| all | 348 | 19031 | | |

The eight runs with the gate-level controller (`reg` at 20 uA, `quiescent`) take 7,242 s,
38%. The runs with the RTL controller (`reg` at 1 and 40 uA and at 0.30 V, `main`, `startup`,
`step`) take 8,559 s, and the model's converter runs are inside its 1,719 s. At reltol 1e-3 the RTL runs
took about half as long, but a different one of them stopped with "timestep too small" at
each try, with the d_cosim bridge's delay at 1 ps (CI run of 2cc595a) and at 10 ps
(`docs/failures.md`), so every run stays at 1e-4. The gate-level runs are bounded by the
controller's transistors: per time point they cost about three times an RTL run (43,536 points
in 1000 s against 40,477 in 311 s, typical, 0.45 V, CI run of 205572e), and a 5 ns step cap in
place of 1 ns stopped both gate-level runs tried at a CLK edge (fast, 20 uA). A charge tolerance of
1e-13 in ngspice's truncation-error estimate (its default 1e-14) took 42% off a 2 us copy of a
gate-level run and 28% off an RTL one, but stopped 5 of the 33 converter runs that had finished
at the three corners with "timestep too small", and 10 of 44 with a 2 ns step cap as well
(`docs/failures.md`).

## Layout of the repository

- `cells/` blocks (hand-written SPICE), `layout/` the gdstk scripts of the drawn blocks,
  `rtl/` the controller, `benches/` ngspice decks (sign-off benches, `blk_*` block benches,
  the includes they share, and the block and crossing configurations), `sizing/` the
  sizing-table scripts, `tools/dsmeas.py` the waveform measurements (with `tests/`),
  `signoff/` the sign-off configurations, `mk/` make rules, `model/` the model and its command
  bench with its decks, `flow/ctrl/` the controller's OpenROAD run, `tests/ctrl/` the
  controller's benches, `tools/plots.py` the datasheet's curves, `doc/design_review.rst` the
  review table, `docs/` the datasheet, design notes, failures, crossings and pictures.
