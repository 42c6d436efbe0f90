# Dasher-Step datasheet

Dasher-Step is a step-down switched-capacitor converter for IHP SG13G2. It supplies
near-threshold logic from a harvested 1.08-1.32 V rail and holds 0.45 V (gain 1/2) or 0.60 V
(gain 2/3) at loads from 1 to 40 uA, from 0 to 85 C. A series-parallel power stage with two
14 pF flying capacitors and an 805 pF output capacitor pumps one charge packet for each clock
cycle in which a clocked comparator finds the divided output below a 0.30 V reference. Between
pumps the stage rests in its second phase, and only the comparator, the divider and the
controller draw power.

## Light-load sampling

The controller drives the comparator's clock. While the load needs a pump every few cycles,
every cycle is sampled. After eight `above` decisions in a row the controller holds the
comparator's clock high, and so the comparator in reset with its latch holding `above`, for
three cycles of every four. The first `below` that a sample finds returns to every cycle at
once. The longest run of `above` at 40 uA is six cycles (reg, fast, 0.45 V), so full load is
always sampled every cycle; at lighter loads three skipped cycles hide at most 3 I T / COUT of
droop (7 mV at 20 uA). The clock is held only in whole low phases of CLK: the skip is latched while CLK is
high. `reg` prints the comparator's decisions per microsecond.

All figures below come from the sign-off run named in the table's heading, on the extracted
power stage and drivers with the other blocks at transistor level, unless the source column
says model or schematic. Offsets are untrimmed.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN | supply | 1.08-1.32 V | input rail; also supplies the drivers, comparator, controller and divider mux |
| VSS | supply | 0 V | ground and substrate |
| VOUT | output | 0.45 or 0.60 V | regulated output; COUT is on chip |
| VREF | input | 0.30 V | reference; drives a gate through an rhigh network only |
| CLK | input | 0/VIN, 10 MHz | clock; the comparator samples at its falling edge |
| RST_N | input | 0/VIN | active-low reset; the stage parks in its second phase |
| RANGE | input | static 0/VIN | 0: gain 1/2, 0.45 V; 1: gain 2/3, 0.60 V |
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

Clean-clone `.ci/run` of commit 8c101f9 (2026-12-23, exit 0, SIGNOFF PASS). "Extracted" is
the drawn power stage and drivers with the other blocks at transistor level; "schematic" is a
block bench on schematic transistors; "model" is `model/` on that corner's block runs. Each
range is given as 0.45 V / 0.60 V where the two differ.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| mean output error, \|mean - setpoint\| | 1, 20, 40 uA, 10 us | | 3.7 / 2.3 (20 uA) | 10.1 | mV | extracted, row `mean_output` |
| output ripple, peak to peak | 40 uA | 15.6 | 22.9 / 21.9 | 29.2 | mV | extracted, row `ripple` |
| efficiency | 20 uA, all input power | 41.2 | 50.9 / 52.6 | 57.1 | % | extracted, row `efficiency` |
| quiescent input power | sink off, chain idle, typical | | 5.26 / 6.51 | | uW | extracted, row `quiescent` |
| undershoot | 1 to 40 uA in 10 ns | 10.7 | | 33.5 | mV | extracted, row `undershoot` |
| recovery into +/- 25 mV | same step | | 0 | 0 | us | extracted, row `recovery` |
| start-up into +/- 25 mV | 1.08 V ramp, 40 uA | 2.36 | | 4.26 | us | extracted, row `startup` |
| comparator offset, mean +/- 3 sigma | slow, 1.08 V, 0 C, 40 samples | -2.79 | | 2.16 | mV | schematic, row `comparator_offset` |
| comparator offset at VOUT, mean +/- 3 sigma | every corner, 40 samples | -5.27 | | 6.70 | mV | schematic, row `comp_offset_vout` |
| divider ratio error at VOUT, mean +/- 3 sigma | every corner, 40 samples | -1.22 / -2.56 | | 1.76 / 3.33 | mV | schematic, rows `divider_ratio_045`, `divider_ratio_060` |
| non-overlap at the switch gates | 0 C and 85 C | 1.32 | | 3.11 | ns | extracted, row `nonoverlap` |
| mean output error, RTL controller in the loop | 20 uA, every corner | 0.90 | | 8.31 | mV | extracted, row `main_every_corner` |
| model against transistors, mean output | 20 uA | 0.11 | | 1.69 | mV | model and extracted, row `model_agreement` |
| regulation yield within 25 mV | 2000 draws at 1, 20, 40 uA, slow, 0.45 V | | 100 | | % | model, row `yield_model` |
| output impedance of the pumping stage | 10 MHz | 801 / 1422 | 880 / 1562 | 887 / 1921 | ohm | model bench |
| capacitance at VOUT, stage parked | | 791 / 804 | 836 / 845 | 880 / 884 | pF | model bench |
| comparator energy a decision | 1 mV overdrive | 0.214 | 0.355 | 0.572 | pJ | model bench (`blk_comp_delay`) |
| comparator noise at VOUT (estimate) | `.noise`, 1 kHz to 1/(2 t_decision) | 912 / 1207 | | 950 / 1259 | uV rms | model bench |
| drivers and non-overlap energy a pump | | 0.40 / 0.52 | 0.52 / 0.67 | 0.73 / 0.91 | pJ | model bench |
| controller power, idle | PGOOD high | 0.64 | 0.97 | 2.47 | uW | model bench |
| controller energy a pump | grant, count, clearing cycle | 0.44 | 0.58 | 0.83 | pJ | model bench |
| divider current from VOUT | | 0.14 / 0.19 | 0.19 / 0.25 | 0.28 / 0.38 | uA | model bench |
| controller setup / hold slack | 10 MHz, 5% derate, slow | | 9.39 / 0.458 | | ns | OpenROAD run, rows `ctrl_setup_slow`, `ctrl_hold_slow` |
| controller setup / hold slack | 10 MHz, 5% derate, fast | | 9.76 / 0.159 | | ns | OpenROAD run, rows `ctrl_setup_fast`, `ctrl_hold_fast` |

The typical column is the typical corner where a row holds every corner. Where a row gives one
corner only (quiescent, comparator offset, yield), that figure stands in its column. The
comparator's energy and the controller's figures do not depend on the range.

## Curves

The curves are drawn by `tools/plots.py` (`make plots`) from the same sign-off run: the rows'
figures in `spec/values.csv`, the start-up and load-step waveforms of the runs, and the model's
parameter tables.

![Mean output error against load](mean_output.png)

![Efficiency against load](efficiency.png)

The efficiency lines are the model's, from the block runs at each corner; the dots are the
extracted core at 20 uA. The model counts the stage's input charge, the drivers, the
comparator, the controller, the static input current, and the divider and leakage currents
drawn from VOUT. At typical it reads 4.3 points (0.45 V) and 3.2 points (0.60 V) below the
extracted core, a gap not yet explained.

![Start-up at 40 uA](startup.png)

![Load step from 1 to 40 uA](step.png)

![Drawn power stage](layout_ds_power_stage.png)

![Drawn drivers](layout_ds_drivers.png)

## Model

`model/` describes the converter cycle by cycle from block figures: the charge packet of one pump
from the parked state at VOUT held 10 mV either side of the setpoint, its two phases' shares and
times, the capacitance at VOUT, the divider's ratio and the comparator's offset, energy and noise,
and the controller's power. `model/bench.py` makes every block run at the sign-off corner and
range, with its own mismatch samples (10 comparator offsets, 40 divider ratios, seeds from 1001),
and runs the whole converter at 20 uA for 3.3 us to compare the mean output over whole pump
cycles. The comparator's noise is an estimate: the integrated input-referred `.noise` of the
comparator at its balanced point with CLK at mid-rail, from 1 kHz to half the inverse of its
decision time. The yield draws offsets and ratios from the block runs' spreads and comparator
noise at every cycle.

The draws in both ranges at every corner (`make yield-all`, run on commit 8c101f9 outside
CI) all give 100% within 25 mV at 1, 20 and 40 uA. The worst draws' errors are -9.9 / -8.5 mV
(typical), -12.3 / -10.9 mV (slow) and +5.4 / +8.3 mV (fast), at 0.45 V / 0.60 V. The offset
spreads come from 10 samples, so their sigmas are known only to about 25%.

## Open items

These figures stand in `signoff/pending` with their reasons:
- The comparator takes 0.21-0.57 pJ a decision against its 0.15 pJ budget, the price of the
  24u/0.67u input pair that holds the offset rows.
- Each decision kicks FB by 14-22 mV peak to peak against a 0.5 mV budget. The kick is alike on
  both inputs, and what is left at the decision is in the offset rows, which are met.
- The CI run takes 26,407 core-seconds against the 12,000 aimed at, since PGOOD's logic makes
  every transistor-level converter run about 2.7 times as long.

The stretch row for efficiency at typical, 0.45 V, 20 uA is missed (50.9% against 60%). The
model's efficiency reads below the extracted core's and is not yet explained.
