# Notes: sizing tables, ds_nonoverlap, ds_drivers

## Built
- `sizing/` (Python 3, ngspice run directly with the kit's `.spiceinit`, PDK=ihp-sg13g2,
  `.lib cornerMOSlv.lib mos_tt|ss|ff` at 27/0/85 C): `make tables` (mk/sizing.mk, in `all`)
  writes build/tables/ in about 15 s on one core; each row is numbered and keyed, e.g.
  `build/tables/ron_nmos.txt: ss VGS=0.48 VSB=0.60`.
  - `gmid.txt`: sg13_lv_nmos/pmos, L = 0.13/0.5/1.0 um, |VDS| = VDD/2: ID/W and gm/ID against
    |VGS| (50 mV steps), three corners (no ft column yet).
  - `ron_nmos.txt`: R·W (ohm·um) at VDS = 20 mV, L = 0.13, VGS 0.45..1.32 (30 mV) × VSB 0..0.6.
  - `ron_pmos.txt`: VSG 0.45..1.32 with the body at the source, and with gate at 0, source at VSG,
    n-well at the corner's VIN (rows up to VIN).
  - `inv_delay.txt`: inverter Wp = 2·Wn, Wn 0.3..8 um: FO4 delay and edges, and delay/edges into a
    fixed 100 fF. `cgate.txt`: gate charge per um over a full swing (fF/um), NMOS and PMOS, with
    source/drain at the rail or at VOUT (tt: 1.69 NMOS, 1.44 PMOS; 1.40 / 1.10 at VOUT).
- `cells/ds_nonoverlap.spice` (`VIN VSS GCLK PHI1 PHI2`): cross-coupled NOR2 pair, each with a
  four-stage tap whose rising edge is slowed by a starved pull-down (short switch in series with a
  W 0.15 / L 5 um NMOS, gate at VIN) into a 3 fF MOS capacitor; falling edges fast, so PHI turns
  off ~0.3-0.6 ns after GCLK and turns on only after the non-overlap. Parked: GCLK low gives
  PHI2 = 1 (GCLKB forces N1 = 0; no second stable state). 46 devices, no static path.
- `cells/ds_drivers.spice` (`VIN VSS PHI1 PHI2 RANGE G1 G2 G3 G4 G5 G6 G7 G8 G9 G3B G4B G5B`):
  every path NAND2 (decode, tied to VIN where nothing decodes) then one inverter (G3, G4, G5, G6,
  G7, G8, G9) or two (G1, G2, G3B, G4B, G5B). The late phase-2 gates (G5, G5B, G6, G9) start from
  PHI2D, PHI2 through an edge-selective delay (starved NMOS W 0.15 / L 2 um, gate at VIN), so the
  ground switches' gates G7/G8 rise first while turn-off is hardly delayed. Final stages sized for
  ~0.5 ns edges at ss from `inv_delay.txt` (C100 rows): 0.3/0.6 um for 19-28 fF (G1-G7, G9),
  0.4/0.8 for G8 (32 fF) and G5B (40 fF), 0.6/1.2 for G3B/G4B (58 fF). Assumed loads (as in
  ds_power_stage): S1, S2 PMOS 16u; S3n, S4n 16u; S3p, S4p 48u; S5n 16u; S5p 32u; S6 16u; S7 8u;
  S8 16u; S9 10u, plus 5 fF of wire per gate line (estimate). 75 devices.
- `benches/blk_deadtime.sp`, `benches/blk_edges.sp`: ds_nonoverlap + ds_drivers, the switch
  gates as real sg13_lv devices of the sizes above on fixed rails (VIN, VOUT 0.45/0.60 V, VOUT/2,
  VSS; not ds_power_stage), 5 fF wire per gate, VIN through 10 ohm + 100 pF with the current taken
  at the pin, GCLK through 100 ohm with 1 ns edges, one pump from the parked state. Both ranges in
  one deck (`alterparam range=1`, figures suffixed `_r0`, `_r1`). Timing at 50% of VIN.
- `mk/drivers.mk`: `make blk-drivers` writes build/drivers.toml and runs both benches at the three
  corners (`--out build/signoff/drv_<bench>_<corner>`); about 4 min, not in `all`.

## Figures (signoff sim, schematic; r0 = RANGE 0 / 0.45 V, r1 = RANGE 1 / 0.60 V)

| figure | typical r0 / r1 | slow r0 / r1 | fast r0 / r1 | target |
|---|---|---|---|---|
| non-overlap, last phase-1 gate off -> first phase-2 gate on (ns) | 1.42 / 1.43 | 2.24 / 2.26 | 1.34 / 1.36 | 1..5 |
| non-overlap, last phase-2 gate off -> first phase-1 gate on (ns) | 1.45 / 1.39 | 2.32 / 2.23 | 1.34 / 1.31 | 1..5 |
| non-overlap at PHI1/PHI2 (ns) | 1.54-1.57 | 2.46-2.48 | 1.42-1.44 | |
| G7/G8 lead over G5, G6, G9, G5B (ns) | 0.61 / 0.60 | 0.89 / 0.88 | 0.50 / 0.49 | ~0.5 |
| spread of phase-1 turn-on (ns) | 0.055 / 0.057 | 0.081 / 0.083 | 0.050 / 0.051 | equal |
| spread of late phase-2 turn-on (ns) | 0.000 / 0.092 | 0.001 / 0.151 | 0.000 / 0.072 | equal |
| GCLK rise -> phase-1 gates on (ns) | 2.24 / 2.24 | 3.56 / 3.56 | 1.92 / 1.93 | |
| worst 10-90% gate edge (ns) | 0.30 / 0.30 | 0.43 / 0.43 | 0.25 / 0.25 | <= 2 at slow |
| energy per pump from VIN, switch gates included (pJ) | 0.41 / 0.59 | 0.31 / 0.45 | 0.60 / 0.82 | < ~0.8 |
| same at 1.5 MHz pump rate (uW) | 0.62 / 0.89 | 0.46 / 0.68 | 0.89 / 1.23 | <= 1.2 (typical) |
| static power, parked (nW) | 6.3 / 5.9 | 0.58 / 0.54 | 141 / 138 | |

Benches: blk_deadtime (nonoverlap_p1_to_p2_rX_ns, nonoverlap_p2_to_p1_rX_ns,
nonoverlap_phi_fall1/2_rX_ns, ground_lead_rX_ns, phase1_on_skew_rX_ns,
phase2_late_on_skew_rX_ns, gclk_rise_to_phase1_on_rX_ns, gclk_fall_to_phase2_on_rX_ns) and
blk_edges (rise_/fall_<gate>_rX_ns for each gate that switches in that range, edge_max_rX_ns,
energy_per_pump_rX_pj, static_power_rX_nw, drive_power_1p5mhz_rX_uw), each at typical, slow and
fast. A split run (nonoverlap on its own supply, fast, r0) put 0.16 pJ of the 0.60 pJ and 56 nW of
the 141 nW leakage in ds_nonoverlap.

## Open
- Not run: mismatch samples on the taps; a VIN ramp from 0 (the latch has one stable state with
  GCLK low, but the ramp is unchecked); the benches with ds_power_stage itself (moving T/B nodes,
  gate-drain coupling) or in the whole converter; the 5 fF wire estimate on PHI1/PHI2 named in
  ds_nonoverlap is not in the benches.
- Non-overlap is taken at 50% of VIN; at the switches' own thresholds (e.g. S3n conducts only
  above VOUT + VT) the margin is larger, not measured.
- Fast corner: 0.82 pJ per pump in the 0.60 V range (1.23 uW at 1.5 MHz), just over the typical
  budget's 0.8 pJ; leakage 0.14 uW at ff/85 C (typical 6 nW). Longer-L or stacked off devices in the
  parked-state paths would cut the leakage; half of the energy above the switch gates' own charge
  is the non-overlap cell's capacitance.
- Lead at slow is 0.89 ns (0.5 target "about"): it costs nothing but turn-on time of S5/S6/S9.
- gm/ID table has no ft column; the sizing tables are not yet cited by the other blocks' comments
  here, only by ds_drivers/ds_nonoverlap.
- No layout, no datasheet plots yet.
