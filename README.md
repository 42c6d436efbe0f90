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

**Status: SIGNOFF OPEN, not signed off.** `.ci/run` is green: every row that the whole converter
can print is printed, and every row not met or not built yet stands in `signoff/pending`.
The rows still open are the project's own comparator-offset row at VOUT (issue 4's case), the
stretch efficiency row, and the rows of parts not built yet (the model, the controller's bench
and flow).

The table below is the sign-off run of the clean-clone `.ci/run` of 2026-12-23 (finished
02:23 UTC), copied from its build/signoff/dasher_step/spec/table.md. Every figure is from the
**schematic** (transistors with junction areas and estimated wire and bottom-plate capacitance);
no layout is drawn yet, so the rows of the extracted core (mean output, ripple, efficiency) are
met on the schematic only. "not measured" rows wait for parts not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Mean output error \|mean - setpoint\| at 1, 20, 40 uA, 10 us from an initialised state (extracted core) | at most 25 | 9.8293 | mV | slow iload=4e-05 vset=0.45 | 0.17351 | 9.8293 | met on the schematic |
| Output ripple peak to peak at 40 uA (extracted core) | at most 40 | 35.064 | mV | fast iload=4e-05 vset=0.45 | 18.136 | 35.064 | met on the schematic |
| Efficiency at 20 uA, all input power counted (extracted core) | at least 40 | 50.463 | % | fast iload=2e-05 vset=0.45 | 50.463 | 64.765 | met on the schematic |
| Quiescent input power, sink off, chain idle (transistors) | at most 8 | 3.5183 | uW | typical vset=0.6 | 3.5012 | 3.5183 | met on the schematic |
| Undershoot for a 1 to 40 uA load step in 10 ns (transistors) | at most 60 | 28.8 | mV | fast vset=0.6 | 8.2879 | 28.8 | met on the schematic |
| Recovery into the window after a 1 to 40 uA load step in 10 ns (transistors) | at most 2 | 0 | us | typical vset=0.45 | 0 | 0 | met on the schematic |
| Start-up from a 1.08 V input ramp into the window at 40 uA (transistors) | at most 20 | 3.9579 | us | slow vset=0.6 | 2.3597 | 3.9579 | met on the schematic |
| Comparator offset, mean +/- 3 sigma of 40 fixed-seed mismatch samples, 1.08 V, 0 C, untrimmed (schematic transistors) | at least -10, at most 10 | -5.2781 | mV | slow, 3sigma of 40 samples | -5.2781 | 3.4397 | met on the schematic |
| Whole converter regulates at 20 uA with the RTL controller co-simulated (transistors) | at most 25 | 2.5485 | mV | typical vset=0.45 | 1.6498 | 2.5485 | met on the schematic |
| Whole converter regulates at 20 uA with the RTL controller co-simulated, every corner (transistors) | at most 25 | 7.781 | mV | slow vset=0.45 | 1.6498 | 7.781 | met on the schematic |
| \|model - transistors\| mean output at 20 uA, model parameters from block runs at the same corner | at most 10 |  | mV |  |  |  | not measured |
| Controller self-checking bench around its reference model: failed checks | at most 0 |  | count |  |  |  | not measured |
| Controller reset test in Icarus: outputs unknown after reset | at most 0 |  | count |  |  |  | not measured |
| Controller through the kit's stock OpenROAD flow: DRC and routing violations | at most 0 |  | count |  |  |  | not measured |
| Controller worst setup slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller worst hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller worst setup slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller worst hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Regulation yield within 25 mV in 2000 model draws, 0.45 V range, 1.08 V (model) | at least 99 |  | % |  |  |  | not measured (stretch) |
| Efficiency at 20 uA in the 0.45 V range (extracted core) | at least 60 | 59.278 | % | typical iload=2e-05 vset=0.45 | 59.278 | 59.278 | missed on the schematic (stretch) |
| Comparator offset referred to VOUT, mean +/- 3 sigma of 40 fixed-seed samples, each range (schematic transistors) | at least -8, at most 8 | -13.377 | mV | typical vset=0.6, 3sigma of 40 samples | -13.377 | 6.1831 | missed on the schematic |

Block benches of the same CI run (`make blocks`, build/blocks/CORNER.txt), typical: non-overlap
1.40-1.57 ns (1.33-1.44 ns fast, 2.23-2.48 ns slow), ground switches leading by 0.63 ns
(0.51 fast, 0.91 slow), comparator 5.2 ns for 1 mV at 0.20 pJ a decision (0.32 pJ at fast;
budget 0.15 pJ: open), controller 0.61 uW idle and 0.87 uW granting every cycle, power stage
141 uA into 0.575 V pumping every cycle in the 0.60 V range (77 uA at slow).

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

CI time: 2030 s (34 min) for the clean-clone `.ci/run` above on this machine's 8 cores: install,
`make` with the block benches and `make test` about 2 min, the sign-off run 1890 s (its
comparator rows take 280 mismatch samples). The whole converter costs about 29 core-seconds per
simulated microsecond with the committed settings (reg at typical, 0.45 V, 20 uA in that run:
295 s on one thread for 10.3 us, with the other seven cores busy), above the architecture's
budget of 15. On a 2-core machine CI would take roughly four times as long, about 2 h 15 min,
past CI's 120 minutes; the 280 comparator mismatch runs are its largest share.

## Layout of the repository

- `cells/` blocks (hand-written SPICE), `rtl/` the controller, `benches/` ngspice decks
  (sign-off benches and `blk_*` block benches), `sizing/` the sizing-table scripts,
  `tools/dsmeas.py` the waveform measurements (with `tests/`), `signoff/` the sign-off
  configuration, `mk/` make rules, `docs/` review table, failures and block notes.
