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

**Status: SIGNOFF OPEN, not signed off.** @STATUS@

The table below is the sign-off run of @RUN@, copied from its
`build/signoff/dasher_step/spec/table.md`. ds_power_stage and ds_drivers are drawn, so every
whole-converter figure (mean output, ripple, efficiency, quiescent, load step, start-up, main)
simulates their **extracted** netlists (capacitance only) with the other blocks as
**schematic** transistors with junction areas and estimated wire loads; signoff's status says
"met on the schematic" for such a mixed run. The comparator and divider rows are
schematic-only, as those blocks stay schematic. "not measured" rows wait for parts not built
yet (the model, the controller's bench and flow) and stand in `signoff/pending`.

@TABLE@

The drawn blocks' own configurations in the same run: `signoff/ds_power_stage.toml` @PS@ and
`signoff/ds_drivers.toml` @DRV@.

Block benches of the same run (`make blocks`, `build/blocks/all.txt`): @BLOCKS@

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
  (@TYPICAL@)
- The layouts alone: `make layout`; their pictures for `docs/`: `make layout-png`
- The crossings, outside CI: `make crossings` (`docs/crossings.md`)

`.ci/run` installs what the project uses, builds everything from source (`make`), runs
`make test`, then `signoff run` on each configuration in `signoff/`, prints `signoff/pending`
and the CPU time of the runs.

CI time: @CITIME@

## Layout of the repository

- `cells/` blocks (hand-written SPICE), `layout/` the gdstk scripts of the drawn blocks,
  `rtl/` the controller, `benches/` ngspice decks (sign-off benches, `blk_*` block benches,
  the includes they share, and the block and crossing configurations), `sizing/` the
  sizing-table scripts, `tools/dsmeas.py` the waveform measurements (with `tests/`),
  `signoff/` the sign-off configurations, `mk/` make rules, `doc/design_review.rst` the review
  table, `docs/` design notes, failures, crossings and pictures.
