# The project's rows at the slow and fast corners

CI runs the project's own rows at the typical corner only. `make corners` runs them at the slow
and fast corners of `signoff/dasher_step.limits.toml` (`benches/corners.toml`). This page records
what that run printed on commit da91f03 (2026-12-24; its blocks are those of 1729ca7), from `signoff sim` with
`-j 6`. The mismatch and non-overlap runs used the target's earlier commands, which gave every
bench `--at vset=0.45,0.60` and `--at temp=0,85`; the 0.45 V divider row was then also held
against the 0.60 V tap and "missed" there (3.33 mV against 2.7 mV), so the target now lets each
row run at its own range. The figures below are each row at its own range.

## This design: the every-cycle controller and the comparator with a decision detector

The comparator's rows on the cell of fdccf67, 40 samples each (`signoff sim benches/corners.toml
comp --corner slow` and `--corner fast`, every sample run), and the 5 uA rows with the
every-cycle controller of 3f41c39 and the comparator before fdccf67 (`signoff sim
benches/corners.toml curve` on 3f41c39, `docs/rules.md`). The divider and non-overlap rows were
not rerun: neither block changed.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| `comp_offset_vout`, 0.45 V | +/- 8 mV | CI run | -3.24 / +3.47 | -5.49 / +5.04 | met |
| `comp_offset_vout`, 0.60 V | +/- 8 mV | CI run | -4.54 / +5.04 | -7.02 / +7.12 | met |
| `efficiency_5ua_typical` / `efficiency_5ua`, 0.45 V | 40% typical, 25% slow and fast | 41.38 | not run | 25.07 | met |
| `efficiency_5ua_typical` / `efficiency_5ua`, 0.60 V | 40% typical, 25% slow and fast | 41.68 | not run | 22.85 | missed at fast |

The offset at FB at slow, the locked row, is -2.21 / +2.37 mV (0.45 V) and -2.29 / +2.55 mV
(0.60 V) in the same slow run, against +/-10 mV. The comparator's charge at fast (0.137 against
0.375 pJ a decision) is not in the 5 uA figures above; it would take about 2.4 uW off the fast
runs' input.

## Earlier runs

| row | limit | slow | fast | status |
|---|---|---|---|---|
| `comp_offset_vout`, mean +/- 3 sigma of 40 samples, 0.45 V | +/- 8 mV | -3.32 / +3.67 | -4.41 / +3.61 | met |
| `comp_offset_vout`, 0.60 V | +/- 8 mV | -4.25 / +4.72 | -4.27 / +6.23 | met |
| `divider_ratio_045`, mean +/- 3 sigma of 40 samples | +/- 2.7 mV | -1.22 / +1.19 | -0.63 / +1.76 | met |
| `divider_ratio_060`, mean +/- 3 sigma of 40 samples | +/- 3.6 mV | -2.56 / +2.43 | -1.61 / +3.33 | met |
| `nonoverlap`, 0 C and 85 C, both ranges | 1-5 ns | 2.76-3.11 | 1.33-1.83 | met |
| `efficiency_5ua`, 0.45 V | at least 25% | 40.87 | 24.49 | missed at fast |
| `efficiency_5ua`, 0.60 V | at least 25% | 41.96 | 21.91 | missed at fast |

The table above is the run on da91f03. On the present controller (saturating above counter,
commit 389b904) the 5 uA rows read:

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| `efficiency_5ua_typical` / `efficiency_5ua`, 0.45 V | 40% typical, 25% slow and fast | 36.91 | 42.43 | 25.60 | missed at typical |
| `efficiency_5ua_typical` / `efficiency_5ua`, 0.60 V | 40% typical, 25% slow and fast | 38.42 | 42.89 | 22.47 | missed at typical and fast |

Typical: `signoff sim` of reg on 389b904. Fast: `make eff-curve` on fb2f8c5 (the netlists of
the CI run of 205572e). Slow: `signoff sim benches/corners.toml reg --corner slow --at
iload=5e-6` on 6ede81a (same netlists), 5.15 and 6.48 uW in, 6.1 and 7.4 decisions a
microsecond.

Since commit 2cc595a `make corners` also runs `efficiency_5ua` at typical (row
`efficiency_5ua_typical`, at least 40%), which CI ran before and no longer does. On the
present controller (saturating above counter, commit 389b904) `signoff sim` of reg at typical,
5 uA gave 36.91% at 0.45 V and 38.42% at 0.60 V, missed; the slow and fast figures above are
from the controller before it. A run of `make corners` on 93ab511 was stopped after its
mismatch runs, whose extremes are those of the table above (comparator -4.41 to +6.23 mV,
divider -1.22 to +1.76 and -2.56 to +3.33 mV; the comparator and divider did not change), and
before its non-overlap and 5 uA runs. `make eff-curve` on fb2f8c5 (the netlists of the CI
run of 205572e) gave efficiency at 5 uA at fast of 25.60% (0.45 V, met) and 22.47% (0.60 V,
missed against 25%), and at typical 36.91 / 38.42%; slow followed on 6ede81a (42.43 / 42.89%,
met).

The fast corner's 0.60 V comparator offset (+6.23 mV of 8) is the least margin; the divider's
0.60 V tap at fast uses 3.33 of its 3.6 mV. The four runs at 5 uA use the gate-level controller.
A first attempt ran them at the lowest priority beside a CI run, and three hit signoff's
30-minute time-out; all four were rerun during the CI run's last minutes and after it, with the
target's present command (`--at iload=5e-6` only) and `-j 3`. At fast the efficiency is 24.49%
at 0.45 V (two whole pump cycles, 10.7 uW in, 4.6 decisions a microsecond) and 21.91% at 0.60 V
(14.9 uW in), under the 25% row: at ff and 85 C the controller idles at 3.1 uW, and COUT leaks
0.9 uA at 0.45 V and 3.2 uA at 0.60 V, against 2.25 and 3.0 uW delivered. Both stay in
`signoff/pending` (`corners`, `efficiency_5ua`).

## The third range (gain 1/3, 0.30 V)

`make corners-third` (`benches/third.toml`) ran on ce2feb6 (77efa8d's netlists; ce2feb6 adds
the start-up rows' reason to `benches/third.toml`) at slow and fast; the typical column is `signoff sim signoff/dasher_step.toml` of the same benches on 77efa8d,
the runs that CI makes. Mean output and ripple take the RTL controller, efficiency the gates.
The make target exits non-zero, since `third_efficiency` is missed; every run gave its figures.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| `third_mean_output`, 1 uA | at most 25 mV | 4.27 | 2.61 | 5.71 | met |
| `third_mean_output`, 20 uA | at most 25 mV | 2.59 | 0.14 | 1.77 | met |
| `third_ripple`, 20 uA | at most 40 mV | 18.67 | 14.52 | 22.50 | met |
| `third_efficiency`, 10 uA | at least 45% | 30.09 | 31.25 | 23.49 | missed |
| `third_undershoot`, 1 to 20 uA | at most 60 mV | 10.32 | 17.80 | 12.39 | met |
| `third_recovery` | at most 2 us | 0 | 0 | 0 | met |
| `third_startup`, 20 uA | at most 20 us | 2.61 | 2.51 | 2.75 | met |
| `third_s9_stress`, start-up | at most 1.35 V | 0.932 | 0.922 | 0.937 | met |

S9B's stress in the regulation runs (`reg`, not a row) peaks at 0.978 V at typical, 0.910 V at
slow and 1.084 V at fast. At 10 uA the input is 9.97 / 9.59 / 13.72 uW (typical, slow, fast)
for 3.0 uW out, with 9.1 / 10 / 7.3 comparator decisions a microsecond; the same typical run
with the RTL controller reads 38.27% (7.83 uW in).

`make yield-third` (the model's 2000 draws at 1 and 20 uA, 0.30 V) on the same netlists, with
the model's bench taking the divider's sigma as 0 at gain 1/3 (the commit after ce2feb6; the
first try stopped, since all 40 divider samples read a ratio of exactly 1): 100%
within 25 mV at typical, slow and fast; worst draws +5.68, +4.64 and +5.01 mV. At gain 1/3 FB
is VOUT through the mux gate, so the divider's mismatch does not enter (its sigma is 0 in the
model); the comparator's offset sigma is 0.76 / 0.73 / 0.92 mV from 10 samples.
