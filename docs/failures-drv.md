# Design failures: sizing tables, ds_nonoverlap, ds_drivers

- **Non-overlap taps cost a third of the pump's drive energy.** First cut: the delay taps pulled
  down through a long switching NMOS (W 0.3 um, L 2-3 um) into a 9 fF MOS capacitor. Both the long
  gate (0.6 um²) and the capacitor were charged every pump: the cell took 0.19 pJ of 0.53 pJ per
  pump at typical (0.45 V range). Fix: a short switch in series with a starving NMOS whose gate
  sits at VIN (never switches), and a 3 fF MOS capacitor.
- **Crowbar current behind the slow tap nodes.** The starved nodes fall at about 1 V/ns; the
  0.3/0.6 and 0.4/0.8 inverters after them conducted through both devices: the non-overlap cell
  still took 0.25 pJ per pump at fast. Fix: minimum (0.15/0.3) inverters after every slow node,
  PHI buffered through a further minimum stage (G) before the output stage (E), and a minimum
  inverter after the drivers' PHI2 delay node: 0.16 pJ at fast.
- **Non-overlap window shifted by the new tap.** The gate-at-VIN starving device spreads more over
  corners (ratio slow/fast 1.74 against 1.37 for the switching long NMOS), and the minimum
  followers shortened the delay: 1.22 ns at fast with L = 4 um, too close to the 1 ns bar. Fix:
  L = 5 um: 1.31 ns fast, 2.32 ns slow at the switch gates.
- **Ground-switch lead too long.** Drivers' PHI2 delay with a 3 um starving device: 0.76 ns at
  typical. Fix: L = 2 um: 0.50 fast, 0.61 typical, 0.89 slow.
- **`.csparam` inside `.control`.** ngspice: "no such command". It is a netlist line: put it
  before `.control`.
- **One `let` folding 26 values with nested max().** ngspice stopped with "tvprintf failed" (fatal),
  losing the range-1 energy. Fix: fold the maximum one `let` per value.
- **Energy per pump negative.** Sign of the pin ammeter's current (source from the decoupled node
  to the pin). Fix: energy = integral of V(pin)·I(Vpin) without the minus.
- **Corners overwrote each other.** `signoff sim` empties its run folder on every run and refuses a
  second run of the same configuration and bench at once. Fix: `--out` per corner and bench
  (mk/drivers.mk does so).
