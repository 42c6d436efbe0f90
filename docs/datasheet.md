# Dasher-Step datasheet

Dasher-Step is a step-down switched-capacitor converter for IHP SG13G2. It supplies
near-threshold logic from a harvested 1.08-1.32 V rail and holds 0.45 V (gain 1/2) or 0.60 V
(gain 2/3) at loads from 1 to 40 uA, from 0 to 85 C. A series-parallel power stage with two
14 pF flying capacitors and an 805 pF output capacitor pumps one charge packet for each clock
cycle in which a clocked comparator finds the divided output below a 0.30 V reference. Between
pumps the stage rests in its second phase, and only the comparator, the divider and the
controller draw power.

## Sampling

The comparator decides in every clock cycle, and a decision of `below` grants one pump in the
next CLK-high phase. No cycle is skipped: the cells that would count the skipped cycles cost
about as much as the decisions they save (`docs/rules.md`), and a sample after skipped cycles
can find VOUT so far below the trip that two pumps follow each other. Sampled every cycle,
VOUT is at most one cycle's droop below the trip when a pump is granted, so at fast a pump is
never followed by a second one from 1 to 40 uA in either range (`docs/load_sweep.md`). At
slow, from 25-30 uA, the small packets sometimes need two pumps in a row; the ripple there
stays within 18.6 mV. `reg` prints the pumps that follow a pump in the next cycle
(`double_pumps`).

## The third range

With RANGE1 RANGE0 = 10 the stage runs at gain 1/3: phi1 puts CF1, CF2 and COUT in series
across VIN, phi2 puts them in parallel, and the open-circuit output is VIN/3 (0.40 V at
1.20 V). FB is VOUT itself, so the loop holds VOUT at the comparator's trip at VREF, 0.30 V,
for 1-20 uA. S9 then joins B1 and T2 at 0.6-1.0 V, where neither half of it has drive, so the
stage adds S9B, an NMOS whose gate a 0.22 pF capacitor lifts to T2 plus about 0.8 VIN in phi1;
S9B's VGS and VGD peak at 1.13 V at fast (1.32 V input) on the stage's own bench. The other
two ranges do not use it.

| parameter | condition | typical | slow | fast | unit | source |
|---|---|---|---|---|---|---|
| mean output error | 1 uA / 20 uA | 4.27 / 2.59 | 2.61 / 0.14 | 5.71 / 1.77 | mV | extracted, row `third_mean_output` |
| output ripple, peak to peak | 20 uA | 18.67 | 14.52 | 22.50 | mV | extracted, row `third_ripple` |
| efficiency | 10 uA, all input power | 30.09 | 31.25 | 23.49 | % | extracted, row `third_efficiency` (45%, missed) |
| undershoot | 1 to 20 uA in 10 ns | 10.32 | 17.80 | 12.39 | mV | extracted, row `third_undershoot` |
| start-up into +/- 25 mV | 1.08 V ramp, 20 uA | 2.61 | 2.51 | 2.75 | us | extracted, row `third_startup` |
| S9B's peak VGS, VGD | start-up, 20 uA | 0.932 | 0.922 | 0.937 | V | extracted, row `third_s9_stress` |
| pumping current | VOUT held at 0.275 V, every cycle | 79.0 | 48.2 | 114.4 | uA | extracted stage, `benches/boot.sp` (row `pump_current_third` at slow) |
| model against transistors, mean output | 10 uA | 0.23 | | | mV | model, row `third_model_agreement` |
| regulation yield within 25 mV | 2000 draws at 1 and 20 uA | 100 | 100 | 100 | % | model, `make yield-third` |

Typical: the clean-clone CI run of d34d0b1 (efficiency: that of e1efb32, the same netlists;
`signoff sim` on 77efa8d gave every typical figure the same); slow and fast: `make corners-third` and `make yield-third` (docs/corners.md); pumping current:
`signoff run signoff/ds_power_stage.toml` on 27cbe88. These runs used the controller and
comparator of 5b1cb2e; at 10 uA that controller drew 2.1 uW and the comparator 1.35 uW of the
9.97 uW input at typical. The third range was not rerun with the present controller (0.78 uW
idle) and comparator (0.101 pJ a decision); the range's efficiency target is listed in
`signoff/pending`.

![The third range: start-up at 20 uA and a 1 to 20 uA step](third_range.png)

The curves: typical from the clean-clone CI run of d34d0b1, slow and fast from `make
corners-third` on ce2feb6 (the same devices and wiring: af3d791 added two net names to the
stage's layout; the typical figures of 77efa8d and d34d0b1 agree to every printed digit), drawn
by `make plots-third`. The dashed lines
are 0.30 V +/- 25 mV.

All figures below come from the sign-off run named in the table's heading, on the extracted
power stage and drivers with the other blocks at transistor level, unless the source column
says model or schematic. Offsets are untrimmed.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN | supply | 1.08-1.32 V | input rail; also supplies the drivers, comparator, controller and divider mux |
| VSS | supply | 0 V | ground and substrate |
| VOUT | output | 0.45, 0.60 or 0.30 V | regulated output; COUT is on chip |
| VREF | input | 0.30 V | reference; drives a gate through an rhigh network only |
| CLK | input | 0/VIN, 10 MHz, 0.2 ns edges | clock; the comparator samples at its falling edge. The figures assume a clock buffer's 0.2 ns edges: with 1 ns edges the controller's clock inverters draw about 0.7 uW more at fast, and the efficiency at fast, 0.60 V, 20 uA read 39.10% against 40.07% (`reg`, `signoff sim`, the controller before the saturating counter) |
| RST_N | input | 0/VIN | active-low reset; the stage parks in its second phase |
| RANGE1, RANGE0 | input | static 0/VIN | 00 (and 11): gain 1/2, 0.45 V; 01: gain 2/3, 0.60 V; 10: gain 1/3, 0.30 V, 1-20 uA |
| PGOOD | output | 0/VIN | high at the first `above` decision after reset, low after 8 `below` decisions in a row (the longest run in regulation at 40 uA is 3) |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| input voltage VIN | 1.08 | 1.20 | 1.32 | V |
| temperature | 0 | 27 | 85 | C |
| load current | 1 | | 40 | uA |
| clock frequency | | 10 | | MHz |
| reference VREF | | 0.30 | | V |

The corners of the run are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and
capacitors at their worst case) and fast (ff, 1.32 V, 85 C).

## Electrical characteristics

Clean-clone `.ci/run` of commit d34d0b1 (2026-12-25, exit 0, SIGNOFF OPEN: see the README).
Rows that name another run come from it.
"Extracted" is the drawn power stage and drivers with the other blocks at transistor level;
"schematic" is a block bench on schematic transistors; "model" is `model/` on that corner's
block runs. The project's rows ran at typical in that run; `docs/corners.md` gives them at slow
and fast. Each range is given as 0.45 V / 0.60 V where the two differ. CLK has 0.2 ns edges.

| parameter | condition | min | max | unit | source |
|---|---|---|---|---|---|
| mean output error, \|mean - setpoint\| | 1, 20, 40 uA, 10 us, every corner | 0.25 | 9.43 | mV | extracted, row `mean_output` |
| output ripple, peak to peak | 40 uA, every corner | 14.8 | 34.8 | mV | extracted, row `ripple` |
| output ripple, peak to peak | 20 uA, fast, 0.45 V | | 40.0 | mV | extracted, `reg` (no row; sparse sampling) |
| efficiency | 20 uA, all input power, every corner | 40.16 (fast, 0.60 V) | 57.67 | % | extracted, row `efficiency` |
| efficiency | 20 uA, typical | 52.77 / 52.96 | | % | extracted |
| efficiency | 5 uA, typical | 36.91 / 38.42 | | % | extracted, `signoff sim` on 389b904 (row `efficiency_5ua`, `make corners`, missed) |
| quiescent input power | sink off, chain idle, typical | 3.29 / 4.61 | | uW | extracted, row `quiescent` |
| undershoot | 1 to 40 uA in 10 ns, every corner | 7.3 | 26.2 | mV | extracted, row `undershoot` |
| recovery into +/- 25 mV | same step | 0 | 0.52 | us | extracted, row `recovery` |
| start-up into +/- 25 mV | 1.08 V ramp, 40 uA | 2.16 | 3.66 | us | extracted, row `startup` |
| comparator offset, mean +/- 3 sigma | slow, 1.08 V, 0 C, 40 samples | -2.07 | 2.48 | mV | schematic, row `comparator_offset` |
| comparator offset at VOUT, mean +/- 3 sigma | typical, 40 samples | -4.44 | 5.48 | mV | schematic, row `comp_offset_vout` |
| divider ratio error at VOUT, mean +/- 3 sigma | typical, 40 samples | -1.12 / -2.40 | 1.28 / 2.58 | mV | schematic, rows `divider_ratio_045`, `divider_ratio_060` |
| non-overlap at the switch gates | typical, 0 C and 85 C | 1.73 | 2.21 | ns | extracted, row `nonoverlap` |
| mean output error, RTL controller in the loop | 20 uA, every corner | 0.48 | 8.04 | mV | extracted, row `main_every_corner` |
| model against transistors, mean output | 20 uA, every corner | 0.21 | 3.62 | mV | model, row `model_agreement` |
| regulation yield within 25 mV | 2000 draws at 1, 20, 40 uA, slow, 0.45 V | 100 | | % | model, row `yield_model` |
| comparator energy a decision | 1 mV overdrive, slow / typical / fast | 0.083 | 0.375 | pJ | model bench (`blk_comp_delay`), 0.148 at typical |
| controller power, idle | skipping, slow / typical / fast | 1.29 | 2.67 | uW | `make model-eff` on db082d7, 1.65 at typical |
| controller setup / hold slack | 10 MHz, 5% derate, slow | 0 / 0.320 | | ns | OpenROAD run (setup: the latches' time borrowing) |
| controller setup / hold slack | 10 MHz, 5% derate, fast | 0 / 0.103 | | ns | OpenROAD run |

## Curves

The curves below come from the clean-clone CI run of 205572e (mean output, start-up, load
step, and the model's efficiency lines from its model tables) and from `make eff-curve` on
fb2f8c5, whose netlists are those of 205572e (the efficiency points: the extracted core with
the gate-level controller at 2, 5, 10, 20 and 40 uA, typical and fast), drawn by
`tools/plots.py` (`make plots`). `make eff-curve` on 08fede2 (the same netlists) ran whole
again: at fast, 5 uA it gave 25.604 / 22.470% as on fb2f8c5, and at 20 uA the CI run's
52.895% (typical, 0.45 V) and 42.098 / 40.298% (fast). At 2 uA in the 0.45 V range the 10 us window holds no whole
pump cycle at typical or fast, so those two points are not drawn. Efficiency at 5 uA at fast:
25.60% (0.45 V) and 22.47% (0.60 V).

![Mean output error against load](mean_output.png)

![Efficiency against load](efficiency.png)

![Start-up at 40 uA](startup.png)

![Load step from 1 to 40 uA](step.png)

![Drawn power stage](layout_ds_power_stage.png)

![Drawn drivers](layout_ds_drivers.png)

## Model

`model/` describes the converter cycle by cycle from block figures: the charge packet of one pump
from the parked state at VOUT held 10 mV either side of the setpoint, its two phases' shares and
times, the capacitance at VOUT, the divider's ratio and the comparator's offset, energy and noise,
and the controller's power. `model/bench.py` makes every block run at the sign-off corner and
range and runs the whole converter at 20 uA for 6.3 us to compare the mean output over whole
pump cycles (`agree`, without the controller's power run and the mismatch samples, which
the mean output does not use); for the yield it makes its own mismatch samples (10 comparator
offsets, 40 divider ratios, seeds from 1001) and for the efficiency (`make model-eff`) the
controller's power run. The comparator's noise is an estimate: the integrated input-referred `.noise` of the
comparator at its balanced point with CLK at mid-rail, from 1 kHz to half the inverse of its
decision time. The yield draws offsets and ratios from the block runs' spreads and comparator
noise at every cycle.

The draws in both ranges at every corner (`make yield-all`, run on commit 8c101f9 outside
CI) all give 100% within 25 mV at 1, 20 and 40 uA. The worst draws' errors are -9.9 / -8.5 mV
(typical), -12.3 / -10.9 mV (slow) and +5.4 / +8.3 mV (fast), at 0.45 V / 0.60 V. The offset
spreads come from 10 samples, so their sigmas are known only to about 25%.

## Open items

`signoff/pending` lists every figure that is not met, with its reason. In short: quiescent
power at 0.60 V (3.98 against 3.5 uW), the controller's idle power (0.78 against 0.75 uW) and
its power at 20 uA (1.09 against 0.6 uW at typical), the comparator's energy at typical
(0.101 against 0.10 pJ), pumps that follow a pump at slow from 25 uA, efficiency at 5 uA at
fast, 0.60 V (22.85 against 25%), the third range's efficiency at 10 uA (45%), COUT's leakage
(3.4 uA at ff, 85 C, 0.60 V), the divider's kickback, CI's time, and the crossings, which
were not rerun on this design.
