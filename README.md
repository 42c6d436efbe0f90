# Dasher-Step

Dasher-Step is a step-down switched-capacitor converter IP on IHP SG13G2 for the near-threshold
logic of a battery-less biosensor tag. From a harvested 1.08-1.32 V rail it holds 0.45 V (gain
1/2, RANGE = 0) or 0.60 V (gain 2/3, RANGE = 1) within 25 mV at 1-40 uA, 0-85 C, with a 0.30 V
reference and a 10 MHz clock. The power stage is the reconfigurable series-parallel stage of
nine sg13_lv switches, two cap_cmim flying capacitors (14 pF each) and an 805 pF output
capacitor (cap_cmim over sg13_lv_nmos gate capacitance) that takes part in every charge
transfer; a clocked comparator and a pulse-skipping controller grant one pump per clock cycle
when the output is low. At light load the controller samples sparsely: after eight `above`
decisions in a row it holds the comparator in reset for three cycles of every four, until a
sample finds the output low.

```
 VIN ──┬──────────────┬───────────────┬──────────────┐
       │              │               │              │
 CLK ─►│ ds_ctrl ──gclk──► ds_nonoverlap ─φ1,φ2──► ds_drivers ─G1..G9,G3B..G5B─► ds_power_stage ─► VOUT
RST_N─►│ (SV → sg13g2 ▲  │ cmpclk                    ▲ RANGE                        CF1, CF2, COUT
       │   cells)     │  ▼ below                     │                              │
RANGE ─┴──────────────┴──── ds_comparator ◄─ fb ── ds_divider ◄── VOUT ─────────────┘
 VREF (0.30 V) ──────────────► (+ input)          (RANGE picks the tap)
```

| block | file | what it is |
|---|---|---|
| ds_power_stage | `cells/ds_power_stage.spice`, `layout/ds_power_stage.py` | S1-S9 (S3, S4, S5 transmission gates), CF1, CF2, COUT as 24 MIM units over MOS gate capacitance; drawn |
| ds_drivers | `cells/ds_drivers.spice`, `layout/ds_drivers.py` | RANGE decode and tapered drivers; ground switches S7/S8 close first; drawn |
| ds_nonoverlap | `cells/ds_nonoverlap.spice` | cross-coupled NOR non-overlap generator, parked in phi2 |
| ds_comparator | `cells/ds_comparator.spice` | PMOS-input StrongARM latch whose tail stops once a side has won, with a NOR SR latch; clocked by CMPCLK |
| ds_divider | `cells/ds_divider.spice` | compensated rhigh divider, one tap a range, tap mux |
| ds_ctrl | `rtl/ds_ctrl.sv` | reset synchroniser, grant through an sg13g2_lgcp_1 clock gate, ripple counters of the `above` and `below` runs, the comparator's clock CMPCLK (CLK OR a skip latched while CLK is high) and PGOOD; Yosys maps it to sg13g2_stdcell SPICE, Verilator builds it for d_cosim, `flow/ctrl/` takes it through the stock OpenROAD flow |
| model | `model/` | the converter cycle by cycle from block runs at the same corner, with its yield (`docs/datasheet.md`) |
| ds_top | `cells/ds_top.spice` | the only parent level |

Sizes come from tables that `make tables` sweeps from the kit's models (`sizing/`, into
`build/tables/`); each device's comment gives its reason, and `docs/design-notes.md` says what
sets each block. The design follows the adaptive switched-capacitor regulator of "Front End of
a 900 MHz RFID for Biological Sensing" (R. Ahmed, PhD dissertation, Oklahoma State University,
2015), chapters III and IV.

![ds_power_stage as drawn](docs/layout_ds_power_stage.png)

## Results

**Status: SIGNOFF PASS for all three configurations.** Every row of the specification is built
and met; the stretch efficiency row is missed (50.9% at typical against 60%) and the stretch
yield row is met (100%). `signoff/pending` holds three figures that stay open: the
comparator's energy and its kick on FB against their budgets, and CI's time (see below). The
datasheet is `docs/datasheet.md`, with its curves drawn from the same run.

The table below is the sign-off run of the clean-clone `.ci/run` of commit 8c101f9
(2026-12-23, finished 17:40 UTC, exit 0), copied from its `build/signoff/dasher_step/spec/table.md`.
ds_power_stage and ds_drivers are drawn, so every whole-converter figure (mean output, ripple,
efficiency, quiescent, load step, start-up, main, the model's agreement run) simulates their
**extracted** netlists (capacitance only) with the other blocks as **schematic** transistors
with junction areas and estimated wire loads; signoff's status says "met on the schematic" for
such a mixed run. The comparator and divider rows are schematic-only, as those blocks stay
schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Mean output error \|mean - setpoint\| at 1, 20, 40 uA, 10 us from an initialised state (extracted core) | at most 25 | 10.139 | mV | slow iload=4e-05 vset=0.45 | 0.83525 | 10.139 | met on the schematic |
| Output ripple peak to peak at 40 uA (extracted core) | at most 40 | 29.152 | mV | fast iload=4e-05 vset=0.45 | 15.595 | 29.152 | met on the schematic |
| Efficiency at 20 uA, all input power counted (extracted core) | at least 40 | 41.16 | % | fast iload=2e-05 vset=0.45 | 41.16 | 57.103 | met on the schematic |
| Quiescent input power, sink off, chain idle (transistors) | at most 8 | 6.513 | uW | typical vset=0.6 | 5.2617 | 6.513 | met on the schematic |
| Undershoot for a 1 to 40 uA load step in 10 ns (transistors) | at most 60 | 33.487 | mV | fast vset=0.45 | 10.702 | 33.487 | met on the schematic |
| Recovery into the window after a 1 to 40 uA load step in 10 ns (transistors) | at most 2 | 0 | us | typical vset=0.45 | 0 | 0 | met on the schematic |
| Start-up from a 1.08 V input ramp into the window at 40 uA (transistors) | at most 20 | 4.2573 | us | slow vset=0.6 | 2.3573 | 4.2573 | met on the schematic |
| Comparator offset, mean +/- 3 sigma of 40 fixed-seed mismatch samples, 1.08 V, 0 C, untrimmed (schematic transistors) | at least -10, at most 10 | -2.7867 | mV | slow, 3sigma of 40 samples | -2.7867 | 2.1644 | met on the schematic |
| Whole converter regulates at 20 uA with the RTL controller co-simulated (transistors) | at most 25 | 3.6832 | mV | typical vset=0.45 | 2.466 | 3.6832 | met on the schematic |
| Whole converter regulates at 20 uA with the RTL controller co-simulated, every corner (transistors) | at most 25 | 8.3127 | mV | slow vset=0.45 | 0.89518 | 8.3127 | met on the schematic |
| \|model - transistors\| mean output at 20 uA, model parameters from block runs at the same corner | at most 10 | 1.6923 | mV | fast vset=0.45 | 0.11036 | 1.6923 | met on the schematic |
| Controller self-checking bench around its reference model: failed checks | at most 0 | 0 | count | typical | 0 | 0 | met |
| Controller reset test in Icarus: outputs unknown after reset | at most 0 | 0 | count | typical | 0 | 0 | met |
| Controller through the kit's stock OpenROAD flow: DRC and routing violations | at most 0 | 0 | count | typical | 0 | 0 | met |
| Controller worst setup slack at the slow corner with a 5% derate | at least 0 | 9.3894 | ns | typical | 9.3894 | 9.3894 | met |
| Controller worst hold slack at the slow corner with a 5% derate | at least 0 | 0.4584 | ns | typical | 0.4584 | 0.4584 | met |
| Controller worst setup slack at the fast corner with a 5% derate | at least 0 | 9.7559 | ns | typical | 9.7559 | 9.7559 | met |
| Controller worst hold slack at the fast corner with a 5% derate | at least 0 | 0.1594 | ns | typical | 0.1594 | 0.1594 | met |
| Regulation yield within 25 mV in 2000 model draws, 0.45 V range, 1.08 V (model) | at least 99 | 100 | % | slow vset=0.45 | 100 | 100 | met on the schematic (stretch) |
| Efficiency at 20 uA in the 0.45 V range (extracted core) | at least 60 | 50.886 | % | typical iload=2e-05 vset=0.45 | 50.886 | 50.886 | missed on the schematic (stretch) |
| Comparator offset referred to VOUT, mean +/- 3 sigma of 40 fixed-seed samples, each range (schematic transistors) | at least -8, at most 8 | 6.6973 | mV | fast vset=0.6, 3sigma of 40 samples | -5.2728 | 6.6973 | met on the schematic |
| Divider ratio error referred to VOUT against the designed tap 58/85, mean +/- 3 sigma of 40 fixed-seed samples, 0.45 V range (schematic transistors) | at least -2.7, at most 2.7 | 1.7589 | mV | fast vset=0.45, 3sigma of 40 samples | -1.2155 | 1.7589 | met on the schematic |
| Divider ratio error referred to VOUT against the designed tap 43/85, mean +/- 3 sigma of 40 fixed-seed samples, 0.60 V range (schematic transistors) | at least -3.6, at most 3.6 | 3.329 | mV | fast vset=0.6, 3sigma of 40 samples | -2.5568 | 3.329 | met on the schematic |
| Non-overlap at the switch gates, last gate of one phase off to first gate of the other on, both ranges, 0 C and 85 C (extracted drivers and stage) | at least 1, at most 5 | 1.3236 | ns | fast temp=0 | 1.3236 | 3.109 | met on the schematic |

The drawn blocks' own configurations in the same run: `signoff/ds_power_stage.toml` ends in
SIGNOFF PASS (DRC zero, LVS match, `pump_current` 77.5 uA at slow against 48 uA) and
`signoff/ds_drivers.toml` ends in SIGNOFF PASS (DRC zero, LVS match, `ground_lead` 0.64-1.29 ns against
0.25 ns, the layout fault caught by LVS). `signoff/dasher_step.toml` catches its three planted
faults: `divider_mux_gate` (row `divider_ratio_045`), `divider_tap_unit` (the 0.60 V tap one
unit high, row `divider_ratio_060`) and `ctrl_pgood_count` (PGOOD falls at the 31st `below`,
row `ctrl_bench`).

The `model` bench prints the block figures at every corner and range (same run): the pumping
stage's output impedance 801-887 ohm (0.45 V) and 1422-1921 ohm (0.60 V), 791-884 pF at VOUT,
comparator 0.214-0.572 pJ a decision, drivers 0.40-0.91 pJ a pump, controller 0.64-2.47 uW
idle and 0.44-0.83 pJ a pump, divider 0.14-0.38 uA. The comparator's noise, 0.91-1.26 mV rms at
VOUT, is an estimate from `.noise`. Offsets are untrimmed.

Efficiency comes from energy meters in the benches (`benches/converter.inc`): a behavioural
current source of 1e12 times the power into 1 F, which the simulator integrates with the
circuit's own method, so the figure does not move with the time step. The crossings outside
the three corners are recorded in `docs/crossings.md` (made before PGOOD's logic was added).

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
| `signoff/dasher_step.toml` | models | the locked rows; the project's rows `comp_offset_vout`, `divider_ratio_045`, `divider_ratio_060`, `nonoverlap`, `efficiency_5ua` at typical, and the overhead targets `efficiency_fast_target`, `efficiency_typical_target`, `quiescent_target` on the runs of the locked rows; the command benches `model` and `yield` (`model/bench.py`), `ctrl_tb` (`tests/ctrl/run.sh`) and `ctrl_flow` (`flow/ctrl/run.sh`); the faults `divider_mux_gate`, `divider_tap_unit`, `ctrl_pgood_count` and `ctrl_skip_phase` |
| `signoff/ds_power_stage.toml` | analog | DRC, LVS and extraction of the drawn stage; row `pump_current` (at least 48 uA at slow in the 0.60 V range) |
| `signoff/ds_drivers.toml` | analog | DRC, LVS and extraction of the drawn drivers; row `ground_lead` (at least 0.25 ns); the layout fault `g8_final_half_width` |

Each drawn block's configuration also lists the other drawn block with its layout, since its
row's bench loads it and signoff counts a row whose bench loads an undrawn cell as met on the
schematic only; both layouts are therefore checked twice (about 30 s each).

The project's rows run at typical in CI; `make corners` runs them at slow and fast
(`benches/corners.toml`). Which controller each converter run simulates:

| run | controller | why |
|---|---|---|
| `reg` at 5 and 20 uA, `quiescent` | gate level (`build/ctrl/ds_ctrl.spice`) | the efficiency and quiescent rows count its supply current |
| `reg` at 1 and 40 uA, `step`, `startup`, `main`, the model's converter run | `rtl/ds_ctrl.sv` through d_cosim (`benches/top_cosim.inc`) | only VOUT is judged; a run takes about a third of the CPU time |

`reg.sp` picks the top level by its load (`ctrl_gates`), and every converter run prints which
it took. The bench's sink holds its reference device's drain at VOUT with a servo, so it draws
its labelled current within 0.8% (`model/decks/load.sp`); the signed-off design's plain mirror
drew 7-35% more.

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
Netgen and signoff; `bash tools/setup.sh` installs the rest (make, g++, pytest, numpy,
matplotlib, gdstk), as `.ci/run` does.

- Build everything (sizing tables, controller, layouts): `make`
- The tests (pytest on the measurement code, the model and the bench structure): `make test`
- Every whole-converter bench at the typical corner, side by side: `make typical`
- The block benches at three corners, for design work: `make blocks`
- The controller's bench and reset test: `make ctrl-tb`; its OpenROAD run: `make ctrl-flow`
- The yield in both ranges at every corner, outside CI: `make yield-all`
- The project's rows at slow and fast: `make corners`; the efficiency at 2-40 uA, typical and
  fast, on transistors: `make eff-curve`; the model's efficiency beside the transistors':
  `make model-eff` (all outside CI, `benches/corners.toml`)
- The datasheet's curves from the last `signoff run` and `make eff-curve`: `make plots`
- The layouts alone: `make layout`; their pictures for `docs/`: `make layout-png`
- The crossings, outside CI: `make crossings` (`docs/crossings.md`)

`.ci/run` installs what the project uses (`tools/setup.sh`), builds everything from source (`make`), runs
`make test`, then `signoff run` on each configuration in `signoff/`, prints `signoff/pending`
and the CPU time of the runs.

CI time: 3506 s (58.4 min) for the clean-clone `.ci/run` above on this machine's 8 cores. CI
prints the CPU time of each step: 28 s for `make`, 26,072 s for `signoff/dasher_step.toml`,
223 s and 84 s for the drawn blocks, 26,407 s in all. That is more than twice the 12,000
core-seconds aimed at, and about 220 minutes on a 2-core machine, over CI's 120. The
whole-converter benches take 20,544 core-seconds of it (reg 12,126, start-up 5,172, step 2,396,
quiescent 850). PGOOD's counter and flag raised the controller from about 100 to 438
transistors, more than the rest of the converter's, and every transistor-level converter run
pays for them at each time step (reg at fast, 0.45 V, 20 uA: 562 s against 210 s of CPU for
about the same 35,000 steps). This stands open in `signoff/pending` as `ci_time`.

## Layout of the repository

- `cells/` blocks (hand-written SPICE), `layout/` the gdstk scripts of the drawn blocks,
  `rtl/` the controller, `benches/` ngspice decks (sign-off benches, `blk_*` block benches,
  the includes they share, and the block and crossing configurations), `sizing/` the
  sizing-table scripts, `tools/dsmeas.py` the waveform measurements (with `tests/`),
  `signoff/` the sign-off configurations, `mk/` make rules, `model/` the model and its command
  bench with its decks, `flow/ctrl/` the controller's OpenROAD run, `tests/ctrl/` the
  controller's benches, `tools/plots.py` the datasheet's curves, `doc/design_review.rst` the
  review table, `docs/` the datasheet, design notes, failures, crossings and pictures.
