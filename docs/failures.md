# Design failures

Each design failure met on the way, with its cause and fix. Block sections follow the lead's.

## Power stage, top level and whole-converter benches

- **NMOS VOUT-side switches near threshold (architecture risk 1).** An sg13_lv_nmos with
  VGS = 0.48 V and VSB = 0.60 V (S3-S5 in the 0.60 V range at ss, 1.08 V, 0 C) has 25.7 kohm per
  10 um (build/tables/ron_nmos.txt); S3 alone would need about 250 um for 1 kohm, and its gate
  charge would cost several uW at 20 uA. Fix: S3, S4, S5 are transmission gates; the PMOS half
  (n-well at VIN, 5.5 kohm per 10 um at VSG 0.60 V) switches only in the 0.60 V range
  (ds_drivers decodes RANGE), the NMOS half serves the 0.45 V range. blk_pump: 77 uA at slow,
  0.60 V range, pumping every cycle (need > 48 uA).
- **Bottom plate at -341 mV during start-up.** startup, typical, 0.45 V: B1 fell to -341 mV at
  the first pumps (VOUT near 0). Cause: the "ground switch at most a third of S5/S6/S9" rule was
  sized for regulation, where S5/S6 are weak; at start-up every switch has full VIN drive, so
  the ratio is one of widths (S7 8 um against S5n 16 um). Fix: S5n, S6 8 um (their slow-corner
  time constant is still 12.5 ns), S7, S8 28 um, the G7/G8 driver finals scaled to the new load.
- **Load-sense currents not found.** `i(xload.vsnk)`: a voltage source inside a subcircuit is
  named `v.xload.vsnk` in ngspice. Fix: `i(v.xload.vsnk)`.
- **`.ic` on a subcircuit port.** `v(xdut.xcmp.below)` does not exist (BELOW is the top net
  `xdut.below`); ngspice ignores it with a warning, which voids a sign-off run. Fix: the port's
  net name.
- **step bench: undefined parameter.** The initial-VOUT expression used `iload`, which the step
  bench (PWL load) did not define. Fix: `.param iload=1u`, the load before the step.
- **Window opened 17 mV low at 40 uA.** With VOUT initialised at vset, the 3 reset cycles (no
  pumping) drained 12 pC from COUT before the window. Fix: VOUT starts at
  vset + iload * 0.3 us / 700 pF.
- **'Timestep too small' with the sense source beside the decoupling capacitor.** Whole-converter
  runs stopped at a repeatable instant (e.g. 4.907 us, startup, typical, 0.60 V, trouble with node
  "vrail"), unchanged by itl4, gmin or a smaller maximum step; removing either the 100 pF off-chip
  decoupling or the 0 V sense source between it and the VIN pin cleared it. Fix: the sense source moved ahead of the 10 ohm source resistance, where it measures the
  same input power over whole pump cycles (the decoupling current averages out); the failing
  run then finished (22 us).
