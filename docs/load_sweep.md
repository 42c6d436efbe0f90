# Load sweep

Every load from 1 to 40 uA is regulated with single pumps at fast, where the packets are
largest: no pump follows another in the next cycle, and the ripple stays within 34.81 mV
(0.45 V) and 25.81 mV (0.60 V). At slow, where the packets are smallest, the ripple stays
within 18.6 mV, but from 25 uA (0.60 V) and 30 uA (0.45 V) a pump is sometimes followed by a
second one in the next cycle: the slow stage's phase-1 half-step is then smaller than one
cycle's droop plus the distance below the trip at which the first pump was granted. At 40 uA
the slow stage pumps 4.3 and 5.7 times a microsecond, so it is near full load; that case stays
listed (`single_pumps_slow` in `signoff/pending`).

The controller samples every cycle, so no sample follows skipped cycles. VOUT is therefore at
most one cycle's droop below the trip when a pump is granted, and at fast the phase-1
half-step that the next decision sees (about 14 mV at 0.45 V) is larger than that droop at
every load up to 40 uA (4.5 mV a cycle at 40 uA). The controller that skipped three cycles in
four after eight `above` decisions gave 43.1 mV of ripple at fast, 0.45 V, 25 uA (`signoff sim`
of reg on its commit 5b1cb2e); it is not part of the design any more (`docs/rules.md`).

## The model, in 0.5 uA steps

`make model-sweep` runs the model with the controller's rule at every load from 1 to 40 uA in
0.5 uA steps, 4000 cycles a load, on block runs at the corner (3f41c39, with the comparator
before fdccf67; typical from the same bench at typical):

| corner | range | largest ripple | at | pumps following a pump, all loads | first load with one |
|---|---|---|---|---|---|
| typical | 0.45 V | 22.87 mV | 40 uA | 0 | none |
| typical | 0.60 V | 17.44 mV | 39 uA | 0 | none |
| slow | 0.45 V | 19.09 mV | 34 uA | 14,509 | 24.5 uA |
| slow | 0.60 V | 13.84 mV | 38 uA | 22,158 | 22.5 uA |
| fast | 0.45 V | 31.69 mV | 38.5 uA | 0 | none |
| fast | 0.60 V | 24.33 mV | 38.5 uA | 0 | none |

The model's worst load at fast, 38.5 uA in both ranges, is where CI checks the transistors:
rows `ripple_sweep_worst` (at most 40 mV) and `single_pump_sweep_worst` (no pump in the cycle
after a pump) in `signoff/dasher_step.toml`.

## Transistors

`make load-sweep` runs the reg bench with the RTL controller through d_cosim at 1, 2, 5, 10,
15, 20, 25, 30, 35 and 40 uA at slow and fast in both ranges. The table below is the output of
`tools/sweep_table.py` on the runs of `make load-sweep` on 5c9d224 (the controller of 3f41c39
and the comparator before fdccf67). "Double pumps" counts the pumps in the 10 us window that
start in the cycle right after another pump.

| corner | range | load, uA | mean error, mV | ripple, mV | pumps a us | decisions a us | double pumps | most pumps in a row |
|---|---|---|---|---|---|---|---|---|
| fast | 0.45 V | 1 | 5.32 | 30.06 | under two cycles in 10 us | 10.0 | 0 | 1 |
| fast | 0.45 V | 2 | 2.94 | 30.07 | under two cycles in 10 us | 10.0 | 0 | 1 |
| fast | 0.45 V | 5 | 3.69 | 30.57 | 0.238 | 10.0 | 0 | 1 |
| fast | 0.45 V | 10 | 3.66 | 30.98 | 0.429 | 10.0 | 0 | 1 |
| fast | 0.45 V | 15 | 3.45 | 31.94 | 0.615 | 10.0 | 0 | 1 |
| fast | 0.45 V | 20 | 2.90 | 32.74 | 0.795 | 10.0 | 0 | 1 |
| fast | 0.45 V | 25 | 1.77 | 33.40 | 0.978 | 10.0 | 0 | 1 |
| fast | 0.45 V | 30 | 1.15 | 34.10 | 1.159 | 10.0 | 0 | 1 |
| fast | 0.45 V | 35 | 0.14 | 34.14 | 1.341 | 10.0 | 0 | 1 |
| fast | 0.45 V | 40 | 0.46 | 34.81 | 1.519 | 10.0 | 0 | 1 |
| fast | 0.60 V | 1 | 4.80 | 22.22 | 0.260 | 10.0 | 0 | 1 |
| fast | 0.60 V | 2 | 4.59 | 21.96 | 0.308 | 10.0 | 0 | 1 |
| fast | 0.60 V | 5 | 4.55 | 22.60 | 0.462 | 10.0 | 0 | 1 |
| fast | 0.60 V | 10 | 3.72 | 23.33 | 0.714 | 10.0 | 0 | 1 |
| fast | 0.60 V | 15 | 3.18 | 23.72 | 0.972 | 10.0 | 0 | 1 |
| fast | 0.60 V | 20 | 2.44 | 24.48 | 1.231 | 10.0 | 0 | 1 |
| fast | 0.60 V | 25 | 1.58 | 25.15 | 1.477 | 10.0 | 0 | 1 |
| fast | 0.60 V | 30 | 0.61 | 25.81 | 1.728 | 10.0 | 0 | 1 |
| fast | 0.60 V | 35 | 1.14 | 24.73 | 2.000 | 10.0 | 0 | 1 |
| fast | 0.60 V | 40 | 0.95 | 24.22 | 2.222 | 10.0 | 0 | 1 |
| slow | 0.45 V | 1 | 3.26 | 12.31 | under two cycles in 10 us | 10.0 | 0 | 1 |
| slow | 0.45 V | 2 | 3.60 | 12.49 | 0.227 | 10.0 | 0 | 1 |
| slow | 0.45 V | 5 | 4.33 | 13.01 | 0.526 | 10.0 | 0 | 1 |
| slow | 0.45 V | 10 | 5.31 | 13.21 | 1.034 | 10.0 | 0 | 1 |
| slow | 0.45 V | 15 | 6.25 | 13.32 | 1.529 | 10.0 | 0 | 1 |
| slow | 0.45 V | 20 | 8.04 | 13.80 | 2.000 | 10.0 | 0 | 1 |
| slow | 0.45 V | 25 | 8.16 | 13.48 | 2.500 | 10.0 | 0 | 1 |
| slow | 0.45 V | 30 | 7.63 | 17.17 | 3.333 | 10.0 | 15 | 2 |
| slow | 0.45 V | 35 | 8.62 | 15.34 | 3.750 | 10.0 | 11 | 2 |
| slow | 0.45 V | 40 | 9.43 | 18.58 | 4.286 | 10.0 | 17 | 2 |
| slow | 0.60 V | 1 | 2.31 | 8.51 | 0.192 | 10.0 | 0 | 1 |
| slow | 0.60 V | 2 | 2.34 | 8.71 | 0.339 | 10.0 | 0 | 1 |
| slow | 0.60 V | 5 | 2.91 | 8.77 | 0.769 | 10.0 | 0 | 1 |
| slow | 0.60 V | 10 | 3.75 | 9.87 | 1.493 | 10.0 | 0 | 1 |
| slow | 0.60 V | 15 | 4.64 | 10.08 | 2.206 | 10.0 | 0 | 1 |
| slow | 0.60 V | 20 | 5.53 | 10.99 | 2.903 | 10.0 | 0 | 1 |
| slow | 0.60 V | 25 | 6.05 | 13.57 | 3.611 | 10.0 | 5 | 2 |
| slow | 0.60 V | 30 | 6.06 | 13.29 | 4.333 | 10.0 | 13 | 2 |
| slow | 0.60 V | 35 | 7.39 | 13.87 | 5.000 | 10.0 | 25 | 2 |
| slow | 0.60 V | 40 | 7.56 | 14.81 | 5.714 | 10.0 | 28 | 2 |
