# CI's time

CI (`.ci/run`) builds everything, runs `make test` and then `signoff run` whole on each
configuration in `signoff/`. Its simulation should stay within 12,000 core-seconds, so that a
2-core machine finishes within CI's 120 minutes. CI prints the CPU time (user and system, every
child process counted) of `make` and of each configuration; `tools/cpu_table.py` sums the
runs of a signoff run folder by bench, from each run's log times (a run's wall time, which is
its CPU time only while no more runs than cores share the machine).

## Runs

| clean-clone `.ci/run` of | exit | wall | CPU, `dasher_step` | CPU, drawn blocks | CPU in all | machine |
|---|---|---|---|---|---|---|
| 7dc413a | 0 | | 14,495 s | | | idle |
| d34d0b1 | 0 | 2,789 s | 18,986 s | 276 + 228 s | 19,519 s | idle |
| 2b51430 (documents only since d34d0b1) | 0 | 2,588 s | | | 18,201 s | idle |
| 5b1cb2e | 0 | 2,199 s | | | 15,307 s | idle |
| 6ca56bf | 1 | | 38,089 s | not run | | loaded: a gate-level run hit signoff's 30-minute time-out (`docs/failures.md`) |
| FINAL_COMMIT | FINAL_EXIT | FINAL_WALL | FINAL_DS | FINAL_BLOCKS | FINAL_TOTAL | idle |

FINAL_TEXT

## Cuts

Each cut was measured on the same deck before and after, both runs at once on the same
machine (copies of the signoff decks of the CI run of 6ca56bf, run by ngspice directly, CPU
from `time`; the machine was loaded, so the seconds read high against an idle run, but both
sides of a pair alike).

| cut | deck | before | after | figures |
|---|---|---|---|---|
| start-up runs end at 7 us in place of 10 us (`benches/startup.sp`) | startup, slow, 0.60 V | 1,005 s | 734 s (-27%) | settle 3.657 us, lowest bottom plate -67.5 mV and S9B's stress the same to every printed digit |
| COUT's fingers merged (`tools/merge_fingers.py`); the PMOS COUT adopted with it | reg, typical, 0.45 V, 40 uA (RTL controller) | 710 s (NMOS COUT, 48 devices) | 629 s (PMOS COUT merged, 0.89 times) | the design changed with it (`docs/design-notes.md`); Magic's unmerged netlist of the PMOS COUT took about four times as long (the stage's pump run: 7 min 45 s against 1 min 55 s) |
| gate-level runs at trtol 7 (ngspice's default) in place of 1 | reg, 20 uA, typical 0.45 V / fast 0.60 V | 1,197 / 1,249 s | 801 / 833 s (-33%) | efficiency 59.057 against 59.044% and 46.787 against 46.787%, mean and ripple within 0.005 mV; but slow, 0.45 V stopped at 0.607 us ("timestep too small"): not kept |
TRTOL3_ROW
| the third range's typical runs to `make corners-third` | | | | not made: the third range's rows are the project's own at typical in CI, and the cuts above were measured first |

Tried before and not kept (`docs/failures.md`): reltol 1e-3 (about half the time of an RTL
run, but a different run stopped with "timestep too small" at each try), a 5 ns step cap (both
gate-level runs tried stopped at a CLK edge), and a charge tolerance of 1e-13 in ngspice's
truncation-error estimate (42% off a 2 us copy of a gate-level run, but 5 of 33 converter runs
stopped with "timestep too small", 10 of 44 with a 2 ns step cap as well). The gate-level runs
cost about three times an RTL run a time point (43,536 points in 1000 s against 40,477 in
311 s, typical, 0.45 V, CI run of 205572e).

## The time of each bench

The CI run of d34d0b1 (before the cuts), from `tools/cpu_table.py` on its
`build/signoff/dasher_step`:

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

FINAL_TABLE
