# Crossings

The sign-off corners pair slow transistors with low supply and cold, and fast ones with high
supply and hot. These runs take the other crossings that the specification's ranges allow, once
and outside CI, on the drawn core (extracted ds_power_stage and ds_drivers, the other blocks as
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

Command: `signoff sim benches/crossings.toml reg --corner slow_cold_high,fast_hot_low,fast_cold_high,slow_hot_low,slow_fast_passives,fast_slow_passives --at vset=0.45,0.6 --at iload=1e-6,4e-5`,
run on the cells of commit a366b29, before the two changes below (the non-overlap mend and
the divider's compensation trim, which move only the switch-gate timing by a fraction of a
nanosecond and FB's step response by a few percent).
Limits: mean error 25 mV, ripple 40 mV (at 40 uA), lowest bottom plate -250 mV.

| crossing | load (uA) | range (V) | mean error (mV) | ripple (mV) | lowest bottom plate (mV) |
|---|---|---|---|---|---|
| slow_cold_high | 1 | 0.45 | 0.75 | 27.71 | -33.7 |
| slow_cold_high | 1 | 0.6 | 2.49 | 19.80 | -60.9 |
| slow_cold_high | 40 | 0.45 | 4.38 | 29.52 | -33.7 |
| slow_cold_high | 40 | 0.6 | 3.87 | 22.46 | -61.1 |
| fast_hot_low | 1 | 0.45 | 4.28 | 13.89 | -35.9 |
| fast_hot_low | 1 | 0.6 | 2.64 | 9.91 | -46.5 |
| fast_hot_low | 40 | 0.45 | 8.09 | 19.74 | -36.2 |
| fast_hot_low | 40 | 0.6 | 6.78 | 14.61 | -46.7 |
| fast_cold_high | 1 | 0.45 | 3.10 | 29.88 | -39.3 |
| fast_cold_high | 1 | 0.6 | 3.87 | 21.70 | -59.5 |
| fast_cold_high | 40 | 0.45 | 2.22 | 31.80 | -39.2 |
| fast_cold_high | 40 | 0.6 | 0.65 | 22.58 | -59.6 |
| slow_hot_low | 1 | 0.45 | 4.55 | 12.61 | -34.3 |
| slow_hot_low | 1 | 0.6 | 2.78 | 8.76 | -49.8 |
| slow_hot_low | 40 | 0.45 | 9.56 | 19.33 | -38.5 |
| slow_hot_low | 40 | 0.6 | 7.35 | 15.88 | -50.2 |
| slow_fast_passives | 1 | 0.45 | 3.67 | 13.60 | -36.9 |
| slow_fast_passives | 1 | 0.6 | 2.07 | 9.80 | -54.8 |
| slow_fast_passives | 40 | 0.45 | 8.72 | 18.24 | -55.4 |
| slow_fast_passives | 40 | 0.6 | 7.02 | 15.87 | -56.3 |
| fast_slow_passives | 1 | 0.45 | 0.00 | 26.25 | -37.9 |
| fast_slow_passives | 1 | 0.6 | 1.50 | 18.93 | -57.4 |
| fast_slow_passives | 40 | 0.45 | 5.29 | 25.59 | -37.8 |
| fast_slow_passives | 40 | 0.6 | 4.90 | 20.98 | -59.4 |

Every figure is far from its limit: the worst mean error is 9.56 mV (slow_hot_low, 40 uA,
0.45 V), the worst ripple at 40 uA 31.8 mV (fast_cold_high, 0.45 V), the lowest bottom plate
-61.1 mV. No case came within 2 mV of a row's limit, so none is kept as a row.

## Block benches

Command: `signoff sim benches/crossings.toml compdelay fbstep deadtime edges ctrl_gate pump divider --corner slow_cold_high,fast_hot_low,fast_cold_high,slow_hot_low,slow_fast_passives,fast_slow_passives`,
on the cells of commit 321e600 (the design signed off in the README). Pairs of figures are
the 0.45 V and 0.60 V ranges; the divider and pump figures are nominal.

| crossing | comparator delay, 1 mV (ns) | energy (pJ) | FB step at once, 0.45 / 0.60 V tap (%) | non-overlap (ns) | ground lead (ns) | worst gate edge (ns) | drive energy a pump (pJ) | controller errors | pump current, 0.60 V (uA) | divider error at VOUT (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 5.85 | 0.418 | 98.9 / 97.8 | 1.72-1.73 | 0.78-0.84 | 0.32 | 0.61-0.78 | 0 | 173.8 | 0.04 |
| fast_hot_low | 7.79 | 0.319 | 101.0 / 100.2 | 2.10-2.11 | 0.86-0.92 | 0.39 | 0.45-0.58 | 0 | 97.4 | 0.16 |
| fast_cold_high | 4.99 | 0.519 | 100.4 / 100.2 | 1.32-1.33 | 0.53-0.57 | 0.24 | 0.69-0.86 | 0 | 210.8 | 0.42 |
| slow_hot_low | 9.62 | 0.237 | 100.2 / 98.6 | 3.09-3.11 | 1.38-1.49 | 0.51 | 0.40-0.52 | 0 | 81.3 | 0.02 |
| slow_fast_passives | 8.56 | 0.215 | 102.3 / 102.6 | 2.75-2.77 | 1.19-1.30 | 0.50 | 0.40-0.52 | 0 | 91.7 | -0.01 |
| fast_slow_passives | 6.03 | 0.571 | 97.8 / 95.5 | 1.82-1.83 | 0.64-0.69 | 0.28 | 0.75-0.92 | 0 | 171.0 | 0.93 |

## What the crossings found

- The first run of `deadtime` at fast_cold_high, on the cells of commit a366b29, gave 0.91 ns
  between the last phase-1 gate off and the first phase-2 gate on, under the 1 ns that keeps
  partly-on switches from overlapping. ds_nonoverlap was mended (6 um starving devices, 0.7 um
  tap capacitors: 1.32 ns here, 3.11 ns at slow_hot_low against the 5 ns bound) and the case is
  kept as the row `nonoverlap` of `signoff/dasher_step.toml` (1-5 ns at 0 C and 85 C at every
  corner, which includes this crossing and slow_hot_low). `docs/failures.md` has the details.
- The comparator decides 1 mV in 9.62 ns at slow_hot_low, within its 10 ns budget by 0.38 ns;
  the loop has half a clock period (50 ns) from the sample to the charge step, so this is
  listed here and in the design review, not mended.
- FB follows 95.5% of a VOUT step at once at the 0.60 V tap with fast transistors and slow
  passives, the least of all crossings; the ripple at that crossing is 21.0 mV at 40 uA.
