# Dasher-Step

Dasher-Step is a step-down switched-capacitor converter IP on IHP SG13G2 for the near-threshold
logic of a battery-less biosensor tag. From a harvested 1.08-1.32 V rail it holds 0.45 V (gain
1/2, RANGE = 0) or 0.60 V (gain 2/3, RANGE = 1) within 25 mV at 1-40 uA, 0-85 C, with a 0.30 V
reference and a 10 MHz clock. The power stage is the reconfigurable series-parallel stage of
nine sg13_lv switches, two cap_cmim flying capacitors (14 pF each) and a 700 pF cap_cmim output
capacitor that takes part in every charge transfer; a clocked comparator and a pulse-skipping
controller grant one pump per clock cycle when the output is low.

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
| ds_power_stage | `cells/ds_power_stage.spice` | S1-S9 (S3, S4, S5 transmission gates), CF1, CF2, COUT, estimated wire and bottom-plate capacitance |
| ds_drivers | `cells/ds_drivers.spice` | RANGE decode and tapered drivers; ground switches S7/S8 close first |
| ds_nonoverlap | `cells/ds_nonoverlap.spice` | cross-coupled NOR non-overlap generator, parked in phi2 |
| ds_comparator | `cells/ds_comparator.spice` | PMOS-input StrongARM latch with a NOR SR latch |
| ds_divider | `cells/ds_divider.spice` | compensated rhigh divider, one tap a range, tap mux |
| ds_ctrl | `rtl/ds_ctrl.sv` | reset synchroniser and grant through an sg13g2_lgcp_1 clock gate; Yosys maps it to sg13g2_stdcell SPICE, Verilator builds it for d_cosim |
| ds_top | `cells/ds_top.spice` | the only parent level |

Sizes come from tables that `make tables` sweeps from the kit's models (`sizing/`, into
`build/tables/`); each device's comment gives its reason. The design follows the adaptive
switched-capacitor regulator of "Front End of a 900 MHz RFID for Biological Sensing" (R. Ahmed,
PhD dissertation, Oklahoma State University, 2015), chapters III and IV.

## Results

RESULTS_TABLE

## Sign-off

`signoff` is a tool the project needs: it is installed on this kind of machine
(`/usr/local/bin/signoff`, `signoff help`), and the project neither contains nor changes it.
It runs every bench of `signoff/dasher_step.toml` at the locked corners and holds each figure to
the locked limits (`signoff/dasher_step.limits.toml`, an equal copy of the lock). Its last line is
the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, the list of unmet rows and parts not built yet, which CI prints.

## Commands

- Whole converter at the typical corner (every whole-converter bench through signoff):
  `make && make typical`
- The tests (pytest on the measurement code, the bench structure checks):
  `make test`

`.ci/run` installs what the project uses, builds everything from source (`make`), runs
`make test`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

CI_TIME

## Layout of the repository

- `cells/` blocks (hand-written SPICE), `rtl/` the controller, `benches/` ngspice decks
  (sign-off benches and `blk_*` block benches), `sizing/` the sizing-table scripts,
  `tools/dsmeas.py` the waveform measurements (with `tests/`), `signoff/` the sign-off
  configuration, `mk/` make rules, `docs/` review table, failures and block notes.
