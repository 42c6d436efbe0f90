# Dasher-Step

Dasher-Step is a step-down switched-capacitor converter IP on IHP SG13G2 for the near-threshold
logic of a battery-less biosensor tag. From a harvested 1.08-1.32 V rail it holds 0.45 V (gain
1/2, RANGE = 0) or 0.60 V (gain 2/3, RANGE = 1) within 25 mV at 1-40 uA, 0-85 C, with a 0.30 V
reference and a 10 MHz clock. The power stage is the reconfigurable series-parallel stage of
nine sg13_lv switches, two cap_cmim flying capacitors (14 pF each) and an 805 pF output
capacitor (cap_cmim over sg13_lv_nmos gate capacitance) that takes part in every charge
transfer; a clocked comparator and a pulse-skipping controller grant one pump per clock cycle
when the output is low.

```
 VIN ──┬──────────────┬───────────────┬──────────────┐
       │              │               │              │
 CLK ─►│ ds_ctrl ──gclk──► ds_nonoverlap ─φ1,φ2──► ds_drivers ─G1..G9,G3B..G5B─► ds_power_stage ─► VOUT
RST_N─►│ (SV → sg13g2 ▲                             ▲ RANGE                        CF1, CF2, COUT
       │   cells)     │ below                        │                              │
RANGE ─┴──────────────┴──── ds_comparator ◄─ fb ── ds_divider ◄── VOUT ─────────────┘
 VREF (0.30 V) ──────────────► (+ input)          (RANGE picks the tap)
```

| block | file | what it is |
|---|---|---|
| ds_power_stage | `cells/ds_power_stage.spice`, `layout/ds_power_stage.py` | S1-S9 (S3, S4, S5 transmission gates), CF1, CF2, COUT as 24 MIM units over MOS gate capacitance; drawn |
| ds_drivers | `cells/ds_drivers.spice`, `layout/ds_drivers.py` | RANGE decode and tapered drivers; ground switches S7/S8 close first; drawn |
| ds_nonoverlap | `cells/ds_nonoverlap.spice` | cross-coupled NOR non-overlap generator, parked in phi2 |
| ds_comparator | `cells/ds_comparator.spice` | PMOS-input StrongARM latch with a NOR SR latch |
| ds_divider | `cells/ds_divider.spice` | compensated rhigh divider, one tap a range, tap mux |
| ds_ctrl | `rtl/ds_ctrl.sv` | reset synchroniser and grant through an sg13g2_lgcp_1 clock gate; Yosys maps it to sg13g2_stdcell SPICE, Verilator builds it for d_cosim |
| ds_top | `cells/ds_top.spice` | the only parent level |

Sizes come from tables that `make tables` sweeps from the kit's models (`sizing/`, into
`build/tables/`); each device's comment gives its reason, and `docs/design-notes.md` says what
sets each block. The design follows the adaptive switched-capacitor regulator of "Front End of
a 900 MHz RFID for Biological Sensing" (R. Ahmed, PhD dissertation, Oklahoma State University,
2015), chapters III and IV.

![ds_power_stage as drawn](docs/layout_ds_power_stage.png)

## Results

**Status: SIGNOFF OPEN, not signed off.** `.ci/run` is green: every row that can be printed is printed and met,
and what stands open is in `signoff/pending`: the rows of the third step (the model's agreement,
the controller's bench, reset test and OpenROAD run) and the parts not built yet. The stretch
efficiency row is missed (53.3% at typical against 60%), and the stretch yield row waits for
the model.

The table below is the sign-off run of the clean-clone `.ci/run` of commit 321e600 (2026-12-23, finished 10:45 UTC, exit 0), copied from its
`build/signoff/dasher_step/spec/table.md`. ds_power_stage and ds_drivers are drawn, so every
whole-converter figure (mean output, ripple, efficiency, quiescent, load step, start-up, main)
simulates their **extracted** netlists (capacitance only) with the other blocks as
**schematic** transistors with junction areas and estimated wire loads; signoff's status says
"met on the schematic" for such a mixed run. The comparator and divider rows are
schematic-only, as those blocks stay schematic. "not measured" rows wait for parts not built
yet (the model, the controller's bench and flow) and stand in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Mean output error \|mean - setpoint\| at 1, 20, 40 uA, 10 us from an initialised state (extracted core) | at most 25 | 10.121 | mV | slow iload=4e-05 vset=0.45 | 0.87217 | 10.121 | met on the schematic |
| Output ripple peak to peak at 40 uA (extracted core) | at most 40 | 29.225 | mV | fast iload=4e-05 vset=0.45 | 15.632 | 29.225 | met on the schematic |
| Efficiency at 20 uA, all input power counted (extracted core) | at least 40 | 43.664 | % | fast iload=2e-05 vset=0.45 | 43.664 | 61.056 | met on the schematic |
| Quiescent input power, sink off, chain idle (transistors) | at most 8 | 6.233 | uW | typical vset=0.6 | 5.0383 | 6.233 | met on the schematic |
| Undershoot for a 1 to 40 uA load step in 10 ns (transistors) | at most 60 | 33.487 | mV | fast vset=0.45 | 10.689 | 33.487 | met on the schematic |
| Recovery into the window after a 1 to 40 uA load step in 10 ns (transistors) | at most 2 | 0 | us | typical vset=0.45 | 0 | 0 | met on the schematic |
| Start-up from a 1.08 V input ramp into the window at 40 uA (transistors) | at most 20 | 4.2573 | us | slow vset=0.6 | 2.3573 | 4.2573 | met on the schematic |
| Comparator offset, mean +/- 3 sigma of 40 fixed-seed mismatch samples, 1.08 V, 0 C, untrimmed (schematic transistors) | at least -10, at most 10 | -2.7867 | mV | slow, 3sigma of 40 samples | -2.7867 | 2.1644 | met on the schematic |
| Whole converter regulates at 20 uA with the RTL controller co-simulated (transistors) | at most 25 | 3.6831 | mV | typical vset=0.45 | 2.4659 | 3.6831 | met on the schematic |
| Whole converter regulates at 20 uA with the RTL controller co-simulated, every corner (transistors) | at most 25 | 8.3124 | mV | slow vset=0.45 | 0.89544 | 8.3124 | met on the schematic |
| \|model - transistors\| mean output at 20 uA, model parameters from block runs at the same corner | at most 10 |  | mV |  |  |  | not measured |
| Controller self-checking bench around its reference model: failed checks | at most 0 |  | count |  |  |  | not measured |
| Controller reset test in Icarus: outputs unknown after reset | at most 0 |  | count |  |  |  | not measured |
| Controller through the kit's stock OpenROAD flow: DRC and routing violations | at most 0 |  | count |  |  |  | not measured |
| Controller worst setup slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller worst hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller worst setup slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller worst hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Regulation yield within 25 mV in 2000 model draws, 0.45 V range, 1.08 V (model) | at least 99 |  | % |  |  |  | not measured (stretch) |
| Efficiency at 20 uA in the 0.45 V range (extracted core) | at least 60 | 53.303 | % | typical iload=2e-05 vset=0.45 | 53.303 | 53.303 | missed on the schematic (stretch) |
| Comparator offset referred to VOUT, mean +/- 3 sigma of 40 fixed-seed samples, each range (schematic transistors) | at least -8, at most 8 | 6.6973 | mV | fast vset=0.6, 3sigma of 40 samples | -5.2728 | 6.6973 | met on the schematic |
| Divider ratio error referred to VOUT against the designed tap 58/85, mean +/- 3 sigma of 40 fixed-seed samples, 0.45 V range (schematic transistors) | at least -2.7, at most 2.7 | 1.7589 | mV | fast vset=0.45, 3sigma of 40 samples | -1.2155 | 1.7589 | met on the schematic |
| Divider ratio error referred to VOUT against the designed tap 43/85, mean +/- 3 sigma of 40 fixed-seed samples, 0.60 V range (schematic transistors) | at least -3.6, at most 3.6 | 3.329 | mV | fast vset=0.6, 3sigma of 40 samples | -2.5568 | 3.329 | met on the schematic |
| Non-overlap at the switch gates, last gate of one phase off to first gate of the other on, both ranges, 0 C and 85 C (extracted drivers and stage) | at least 1, at most 5 | 1.3236 | ns | fast temp=0 | 1.3236 | 3.109 | met on the schematic |

The drawn blocks' own configurations in the same run: `signoff/ds_power_stage.toml` ends in SIGNOFF PASS (DRC zero, LVS match, `pump_current` 77.5 uA at slow against 48 uA) and
`signoff/ds_drivers.toml` ends in SIGNOFF PASS (DRC zero, LVS match, `ground_lead` 0.64-1.29 ns against 0.25 ns, the layout fault caught by LVS); the fault `divider_mux_gate` is caught by `divider_ratio_045` in `signoff/dasher_step.toml`.

Block benches of the same run (`make blocks`, `build/blocks/all.txt`): comparator 6.49 ns for 1 mV at 0.355 pJ a decision (8.64 ns at
slow, 0.572 pJ at fast; budget 0.15 pJ: open), FB follows 99.9% / 99.0% of a VOUT step at once
(0.45 V / 0.60 V tap), non-overlap at the switch gates 1.79-2.01 ns (2.75-3.16 slow, 1.82-1.95
fast), ground switches leading by 0.80/0.87 ns (0.64/0.69 fast, 1.19/1.30 slow), drive energy
0.52/0.67 pJ a pump on the drawn drivers, controller 0.61 uW idle and 0.87 uW granting every
cycle, power stage 142 uA into VOUT held at 0.575 V pumping every cycle (77.5 uA at slow).

Efficiency comes from energy meters in the benches (`benches/converter.inc`): a behavioural
current source of 1e12 times the power into 1 F, which the simulator integrates with the
circuit's own method, so the figure does not move with the time step (typical, 0.60 V, 20 uA:
60.302% with a 1 ns step cap and 60.300% at 0.5 ns, schematic power stage; the trapezoid of the
sampled power gave 60.433% and 60.249%). The crossings outside the three corners are recorded
in `docs/crossings.md`.

## Sign-off

`signoff` is a tool the project needs: it is installed on this kind of machine
(`/usr/local/bin/signoff`, `signoff help`), and the project neither contains nor changes it.
It runs every bench of each configuration in `signoff/` at the locked corners and holds each
figure to the locked limits (`signoff/dasher_step.limits.toml`, an equal copy of the lock).
Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, the list of unmet rows and parts not built
yet, which CI prints.

| configuration | kind | what it holds |
|---|---|---|
| `signoff/dasher_step.toml` | models | the locked rows, the project's rows `comp_offset_vout`, `divider_ratio_045`, `divider_ratio_060`, and the fault `divider_mux_gate` |
| `signoff/ds_power_stage.toml` | analog | DRC, LVS and extraction of the drawn stage; row `pump_current` (at least 48 uA at slow in the 0.60 V range) |
| `signoff/ds_drivers.toml` | analog | DRC, LVS and extraction of the drawn drivers; row `ground_lead` (at least 0.25 ns); the layout fault `g8_final_half_width` |

Each drawn block's configuration also lists the other drawn block with its layout, since its
row's bench loads it and signoff counts a row whose bench loads an undrawn cell as met on the
schematic only; both layouts are therefore checked twice (about 30 s each).

## Commands

- Build everything (sizing tables, controller, layouts, block benches): `make`
- The tests (pytest on the measurement code and the bench structure): `make test`
- Every whole-converter bench at the typical corner, side by side: `make typical`
  (8 min 57 s on 8 cores, 50 core-minutes, 2026-12-23)
- The layouts alone: `make layout`; their pictures for `docs/`: `make layout-png`
- The crossings, outside CI: `make crossings` (`docs/crossings.md`)

`.ci/run` installs what the project uses, builds everything from source (`make`), runs
`make test`, then `signoff run` on each configuration in `signoff/`, prints `signoff/pending`
and the CPU time of the runs.

CI time: 1713 s (28.5 min) for the clean-clone `.ci/run` above on this machine's 8 cores:
install and `make` (with the layouts and the block benches at three corners) about 3 min, the
sign-off of `signoff/dasher_step.toml` 1470 s, the two drawn blocks' configurations about
1 min each. CI prints the CPU time of each step: 853 s for `make`, 11,537 s for
`signoff/dasher_step.toml`, 176 s and 66 s for the drawn blocks, 12,632 s in all, which is about
105 minutes on a 2-core machine. One whole-converter run costs about 24 core-seconds per
simulated microsecond (reg, typical, 0.45 V, 20 uA on the drawn core: 243 s of CPU for 10.3 us
with one other run beside it).

## Layout of the repository

- `cells/` blocks (hand-written SPICE), `layout/` the gdstk scripts of the drawn blocks,
  `rtl/` the controller, `benches/` ngspice decks (sign-off benches, `blk_*` block benches,
  the includes they share, and the block and crossing configurations), `sizing/` the
  sizing-table scripts, `tools/dsmeas.py` the waveform measurements (with `tests/`),
  `signoff/` the sign-off configurations, `mk/` make rules, `doc/design_review.rst` the review
  table, `docs/` design notes, failures, crossings and pictures.
