# Sampling rules side by side

The controller decides whether a cycle is sampled. Three rules were built and run on the same
stage, drivers, divider and comparator (the comparator of 5b1cb2e, 0.148 pJ a decision at
typical and 0.375 pJ at fast):

| rule | what is skipped | controller | idle, typical / fast | a pump, typical / fast |
|---|---|---|---|---|
| none (kept) | nothing | 294 transistors (3f41c39) | 0.78 / 1.28 uW | 0.28 / 0.38 pJ |
| postpump | 0-3 cycles after each pump, k set by the first sample after the skip | 572 transistors (22a12e3) | 0.99 / 1.83 uW | 1.56 / 2.13 pJ |
| longrun | after eight `above` in a row, three cycles in four until a `below` | 482 transistors (5b1cb2e) | 1.65 / 2.67 uW while skipping, 2.38 / 3.61 uW while sampling every cycle | 0.06 / 0.08 pJ |

The controller figures come from `model/decks/ctrl.sp` on each netlist (ngspice on the
gate-level netlist, the deck's idle window and its window of a pump every nine cycles; for
longrun the deck of 5b1cb2e, whose windows are idle while skipping, sampling every cycle, and
always `below`). A pump of the postpump controller includes the clocking of its three skipped
cycles and of the first sample after them.

## Efficiency

Transistor runs are the reg bench with the gate-level controller on the extracted stage and
drivers. The rule none is `signoff sim benches/corners.toml curve` on 3f41c39 (all twelve
points). Where no transistor run of a rule exists, the table gives an estimate in italics:
the none run's input power, plus the comparator's energy times the difference in decisions a
microsecond, plus the difference in the controllers' power at that pump rate (idle plus
energy a pump; for longrun the sampling and skipping power weighted by the share of cycles
sampled). The decision and pump rates come from the model (`model/bench.py table` on the
parameter tables of `make model-sweep`, every rule on the same table). Where both exist the
estimate reads 0.6 points high for postpump and 2.9 points high for longrun (typical, 0.45 V,
20 uA).

| load | corner | range | decisions a us, none / postpump / longrun | none | postpump | longrun |
|---|---|---|---|---|---|---|
| 2 uA | typical | 0.45 V | 10 / 9.6 / 3.3 | no whole pump cycle in 10 us | | |
| 2 uA | typical | 0.60 V | 10 / 9.3 / 3.8 | 27.26% | *25.0%* | *27.1%* |
| 5 uA | typical | 0.45 V | 10 / 9.1 / 4.4 | 41.38% | *38.1%* | 36.91% (1) |
| 5 uA | typical | 0.60 V | 10 / 8.6 / 5.2 | 41.68% | *38.7%* | 38.42% (1) |
| 20 uA | typical | 0.45 V | 10 / 6.5 / 7.0 | 57.86% | 52.96% (2) | 52.77% (3) |
| 20 uA | typical | 0.60 V | 10 / 5.1 / 10 | 57.32% | *53.3%* | 52.96% (3) |
| 2 uA | fast | 0.45 V | 10 / 9.6 / 3.3 | no whole pump cycle in 10 us | | |
| 2 uA | fast | 0.60 V | 10 / 9.1 / 4.2 | 11.85% | *11.1%* | *12.6%* |
| 5 uA | fast | 0.45 V | 10 / 9.3 / 3.9 | 25.07% | *23.5%* | 25.60% (4) |
| 5 uA | fast | 0.60 V | 10 / 8.7 / 5.2 | 22.85% | *21.6%* | 22.47% (4) |
| 20 uA | fast | 0.45 V | 10 / 7.5 / 7.3 | 45.43% | *43.2%* | 41.88% (3) |
| 20 uA | fast | 0.60 V | 10 / 6.4 / 8.9 | 43.13% | 40.64% (2) | 40.16% (3) |

(1) `signoff sim` of reg on 389b904. (2) `signoff sim` of reg on 22a12e3. (3) Clean-clone CI
run of d34d0b1. (4) `make eff-curve` on fb2f8c5.

## Which rule was kept, and why

Sampling every cycle is kept. At 20 uA it is the most efficient rule at both corners and in
both ranges, by 3-5 points, since neither skipping controller skips much there while both pay
for their counters in every cycle or every pump. At 5 uA it beats postpump everywhere and
longrun at typical; at fast, light load, where the comparator of 5b1cb2e takes 0.375 pJ a
decision, longrun's skipping saves about as much as its controller costs (25.60 against
25.07% at 0.45 V, 22.47 against 22.85% at 0.60 V). A comparator whose charge is bounded at
fast shrinks what a skip can save, and with it the one case where skipping comes close. No
rule skips a cycle, so none can let VOUT fall further below the trip before a sample, which is
what gave two pumps back to back at fast, 0.45 V, 20-40 uA (`docs/load_sweep.md`).
