# Crossings

The sign-off corners pair slow transistors with low supply and cold, and fast ones with high
supply and hot. These runs take the other crossings that the specification's ranges allow,
outside CI, on the drawn core (extracted ds_power_stage and ds_drivers, the other blocks as
schematic). `benches/crossings.toml` defines the corners and `make crossings` runs them.

| crossing | process | VIN (V) | temperature (C) | rhigh | MIM |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.32 | 0 | wcs | bcs |
| fast_hot_low | ff | 1.08 | 85 | bcs | wcs |
| fast_cold_high | ff | 1.32 | 0 | bcs | wcs |
| slow_hot_low | ss | 1.08 | 85 | wcs | bcs |
| slow_fast_passives | ss | 1.08 | 0 | bcs | wcs |
| fast_slow_passives | ff | 1.32 | 85 | wcs | bcs |

## Whole converter

Command: `signoff sim benches/crossings.toml reg --corner slow_cold_high,fast_hot_low,fast_cold_high,slow_hot_low,slow_fast_passives,fast_slow_passives --at vset=0.45,0.6 --at iload=1e-6,2e-5,4e-5`
(the first step of `make crossings`), run on 6ede81a with `-j 6` (2026-12-24): the extracted
stage and drivers, the saturating-counter controller. The 20 uA runs use the gate-level
controller, whose supply current counts in the efficiency; the 1 and 40 uA runs the RTL one.
Limits: mean error 25 mV, ripple 40 mV at 40 uA, efficiency 40% at 20 uA, lowest bottom
plate -250 mV. The efficiency column is blank where the row does not read it.

| crossing | load (uA) | range (V) | mean error (mV) | ripple (mV) | efficiency (%) | lowest bottom plate (mV) |
|---|---|---|---|---|---|---|
| slow_cold_high | 1 | 0.45 | 2.81 | 27.64 |  | -33.6 |
| slow_cold_high | 1 | 0.6 | 4.26 | 19.91 |  | -60.9 |
| slow_cold_high | 20 | 0.45 | 3.14 | 38.02 | 49.73 | -33.5 |
| slow_cold_high | 20 | 0.6 | 0.67 | 22.80 | 50.07 | -60.9 |
| slow_cold_high | 40 | 0.45 | 1.98 | 32.52 |  | -33.7 |
| slow_cold_high | 40 | 0.6 | 2.36 | 22.24 |  | -61.0 |
| fast_hot_low | 1 | 0.45 | 3.11 | 13.69 |  | -35.9 |
| fast_hot_low | 1 | 0.6 | 2.93 | 10.90 |  | -46.2 |
| fast_hot_low | 20 | 0.45 | 6.22 | 16.07 | 51.38 | -35.9 |
| fast_hot_low | 20 | 0.6 | 4.91 | 11.75 | 48.94 | -46.2 |
| fast_hot_low | 40 | 0.45 | 6.81 | 22.71 |  | -36.2 |
| fast_hot_low | 40 | 0.6 | 5.92 | 14.33 |  | -46.4 |
| fast_cold_high | 1 | 0.45 | 4.99 | 29.88 |  | -39.2 |
| fast_cold_high | 1 | 0.6 | 3.68 | 22.42 |  | -59.4 |
| fast_cold_high | 20 | 0.45 | 0.71 | 39.72 | 46.80 | -39.0 |
| fast_cold_high | 20 | 0.6 | 2.02 | 30.74 | 45.87 | -59.4 |
| fast_cold_high | 40 | 0.45 | 0.03 | 33.77 |  | -39.1 |
| fast_cold_high | 40 | 0.6 | 0.44 | 25.41 |  | -59.5 |
| slow_hot_low | 1 | 0.45 | 3.22 | 12.77 |  | -34.3 |
| slow_hot_low | 1 | 0.6 | 2.25 | 8.90 |  | -49.8 |
| slow_hot_low | 20 | 0.45 | 7.20 | 13.73 | 56.69 | -34.2 |
| slow_hot_low | 20 | 0.6 | 5.65 | 11.18 | 57.47 | -49.9 |
| slow_hot_low | 40 | 0.45 | 8.91 | 19.89 |  | -39.0 |
| slow_hot_low | 40 | 0.6 | 7.20 | 15.10 |  | -50.2 |
| slow_fast_passives | 1 | 0.45 | 2.98 | 13.79 |  | -36.8 |
| slow_fast_passives | 1 | 0.6 | 2.36 | 9.99 |  | -54.7 |
| slow_fast_passives | 20 | 0.45 | 6.50 | 14.53 | 58.40 | -36.9 |
| slow_fast_passives | 20 | 0.6 | 4.33 | 11.59 | 59.38 | -54.9 |
| slow_fast_passives | 40 | 0.45 | 9.54 | 15.69 |  | -37.0 |
| slow_fast_passives | 40 | 0.6 | 6.27 | 16.08 |  | -56.3 |
| fast_slow_passives | 1 | 0.45 | 2.49 | 26.30 |  | -37.9 |
| fast_slow_passives | 1 | 0.6 | 2.03 | 20.24 |  | -57.6 |
| fast_slow_passives | 20 | 0.45 | 3.65 | 35.20 | 41.26 | -37.8 |
| fast_slow_passives | 20 | 0.6 | 0.45 | 21.93 | 39.35 | -58.1 |
| fast_slow_passives | 40 | 0.45 | 3.56 | 31.25 |  | -37.9 |
| fast_slow_passives | 40 | 0.6 | 2.85 | 23.73 |  | -59.0 |

Found:

- **Efficiency at fast_slow_passives (ff, 1.32 V, 85 C, high rhigh, low MIM), 20 uA:
  39.35% in the 0.60 V range, under the 40% of the efficiency row, and 41.26% in the 0.45 V
  range, within 2 points of it.** It is the crossing that W2 found (39.18% before the
  saturating counter). Low MIM capacitance makes each charge packet smaller, so the stage
  pumps more often (1.48 pumps a microsecond against 1.11 at fast_cold_high) and the
  controller, drivers and COUT's leakage at ff and 85 C weigh more against the 12 uW
  delivered. Not mended; listed as `crossings` in signoff/pending. The cut that would mend it
  is the overhead cut's own (controller idle power and COUT leakage, both listed).
- **Ripple at 20 uA within 2 mV of 40 mV at fast_cold_high, 0.45 V: 39.72 mV** (38.02 mV at
  slow_cold_high). The ripple row holds at 40 uA, where the worst crossing reads 33.77 mV;
  at 20 uA the skipped cycles' droop adds to the packet (W4). Listed with W4.
- Every mean error is within 9.54 mV (slow_fast_passives, 40 uA, 0.45 V) and every bottom
  plate at -61.0 mV or above (slow_cold_high, 40 uA, 0.60 V).

## Block benches

Command: `signoff sim benches/crossings.toml compdelay fbstep deadtime edges ctrl_gate pump divider --corner slow_cold_high,fast_hot_low,fast_cold_high,slow_hot_low,slow_fast_passives,fast_slow_passives`
(the second step of `make crossings`), on 6ede81a with `-j 8` (2026-12-24). Pairs of figures
are the 0.45 V and 0.60 V ranges; non-overlap is the span over both directions and both
ranges; the controller's figures are its gate-level netlist's (ctrl_gate: supply power idle and
while granting, and its errors against the expected grants, samples, CMPCLK falls and PGOOD);
the divider and pump figures are nominal.

| crossing | comparator delay, 1 mV (ns) | comparator energy (pJ) | FB step at once, 0.45 / 0.60 V tap (%) | non-overlap (ns) | ground lead (ns) | worst gate edge (ns) | controller idle / granting (uW) | controller errors | pump current, 0.60 V (uA) | divider error at VOUT (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 6.00 | 0.159 | 98.5 / 97.6 | 1.72-1.92 | 0.78-0.84 | 0.32 | 1.94 / 3.25 | 0 | 173.9 | 0.04 |
| fast_hot_low | 7.40 | 0.178 | 100.1 / 99.3 | 2.10-2.32 | 0.86-0.92 | 0.33 | 1.72 / 2.64 | 0 | 97.4 | 0.16 |
| fast_cold_high | 4.97 | 0.276 | 99.9 / 99.4 | 1.33-1.45 | 0.53-0.57 | 0.22 | 2.12 / 3.48 | 0 | 210.8 | 0.42 |
| slow_hot_low | 9.54 | 0.097 | 98.6 / 97.6 | 3.10-3.48 | 1.39-1.49 | 0.51 | 1.30 / 2.18 | 0 | 81.3 | 0.02 |
| slow_fast_passives | 8.73 | 0.083 | 101.0 / 101.4 | 2.76-3.16 | 1.20-1.30 | 0.50 | 1.29 / 2.18 | 0 | 91.6 | -0.01 |
| fast_slow_passives | 5.92 | 0.374 | 97.0 / 93.6 | 1.82-1.95 | 0.65-0.69 | 0.25 | 2.67 / 4.06 | 0 | 171.0 | 0.93 |

Every block figure holds its budget at every crossing. The least margins: the comparator
decides 1 mV in 9.54 ns at slow_hot_low (10 ns budget); the non-overlap is 1.33 ns at
fast_cold_high (1 ns); FB follows 93.6% of a VOUT step at once at the 0.60 V tap at
fast_slow_passives (97.0% at the 0.45 V tap), the crossing whose efficiency misses above.

## The third range

Command: `make crossings-third`, that is `signoff sim benches/crossings.toml reg --corner
slow_cold_high,fast_hot_low,fast_cold_high,slow_hot_low,slow_fast_passives,fast_slow_passives
--at vset=0.3 --at iload=1e-6,2e-5 --at ctrl_gates=0`, on bf791db (2026-12-25): gain 1/3, the
RTL controller, since only VOUT is judged (the third range's efficiency row is at 10 uA; the
efficiency column here leaves out the controller's supply current and is no row's). Limits:
mean error 25 mV, ripple 40 mV at 20 uA, S9B's stress 1.35 V.

| crossing | load (uA) | mean error (mV) | ripple (mV) | efficiency, RTL controller (%) | S9B's peak VGS, VGD (V) | lowest bottom plate (mV) |
|---|---|---|---|---|---|---|
| slow_cold_high | 1 | 6.61 | 12.45 | | 1.053 | -23.5 |
| slow_cold_high | 20 | 2.62 | 23.30 | 40.99 | 1.055 | -23.7 |
| fast_hot_low | 1 | 2.05 | 5.36 | | 0.893 | -28.3 |
| fast_hot_low | 20 | 0.40 | 11.86 | 39.01 | 0.894 | -28.5 |
| fast_cold_high | 1 | 6.53 | 12.95 | | 1.090 | -30.0 |
| fast_cold_high | 20 | 2.58 | 22.70 | 38.34 | 1.091 | -30.3 |
| slow_hot_low | 1 | 2.31 | 5.57 | | 0.896 | -23.3 |
| slow_hot_low | 20 | 0.30 | 14.06 | 41.35 | 0.896 | -23.5 |
| slow_fast_passives | 1 | 2.84 | 6.07 | | 0.948 | -23.8 |
| slow_fast_passives | 20 | 0.38 | 14.46 | 44.49 | 0.949 | -24.1 |
| fast_slow_passives | 1 | 4.61 | 11.50 | | 1.042 | -29.9 |
| fast_slow_passives | 20 | 1.52 | 20.47 | 33.69 | 1.043 | -30.1 |

Every figure holds its limit with more than 2 mV to spare; the largest mean error is 6.61 mV
(slow_cold_high, 1 uA), the largest ripple 23.30 mV, the largest stress 1.091 V.

## What the crossings found

On 6ede81a (the tables above): the efficiency at fast_slow_passives, 20 uA (39.35% at 0.60 V,
41.26% at 0.45 V) and the ripple at 20 uA at fast_cold_high, 0.45 V (39.72 mV), both listed;
the comparator's 9.54 ns at slow_hot_low (0.46 ns of margin) and FB's 93.6% at once at
fast_slow_passives, 0.60 V tap, both within their budgets. The earlier runs found:

- The first run of `deadtime` at fast_cold_high, on the cells of commit a366b29, gave 0.91 ns
  between the last phase-1 gate off and the first phase-2 gate on, under the 1 ns that keeps
  partly-on switches from overlapping. ds_nonoverlap was mended (6 um starving devices, 0.7 um
  tap capacitors: 1.32 ns here, 3.11 ns at slow_hot_low against the 5 ns bound) and the case is
  kept as the row `nonoverlap` of `signoff/dasher_step.toml` (1-5 ns at 0 C and 85 C at every
  corner, which includes this crossing and slow_hot_low). `docs/failures.md` has the details.
- The comparator decided 1 mV in 9.62 ns at slow_hot_low, within its 10 ns budget by 0.38 ns;
  the loop has half a clock period (50 ns) from the sample to the charge step, so this is
  listed here and in the design review, not mended.
- FB followed 95.5% of a VOUT step at once at the 0.60 V tap with fast transistors and slow
  passives, the least of all crossings; the ripple at that crossing was 21.0 mV at 40 uA.
