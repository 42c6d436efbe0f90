# Failures met on ds_ctrl (grant path), with cause and fix

- **vlnggen wrote a hidden `.so`.** `ngspice vlnggen` names its library after the last argument
  ending in `.v`; the sources are `.sv`, so the base name was empty and the output was
  `build/ctrl/vl/.so` (and the object folder `_obj_dir`). Fix: mk/ctrl.mk builds in a fresh
  folder, requires exactly one `*.so` there and copies it to `build/ctrl/ds_ctrl_cosim.so`.
- **`.csparam` inside `.control` voided the run** ("no such command available"). It is a
  netlist card: moved before `.control`.
- **31 sample errors from a wrong grid step.** The deck assumed `linearize` used a 20 ps step;
  it uses the `tran` step. Fix: the step is read back as `time[1] - time[0]`.
- **30 GCLK edges against 29 expected.** The transient ran past the CLK rise at 6150 ns while
  BELOW stayed high after the pattern, so cycle 60's grant was a correct extra pulse. Fix: the
  run stops at 6120 ns.
- **Figures lost after `linearize`.** `linearize` makes a new current plot, so vectors of the
  transient plot (power, edge count) were no longer found. Fix: powers are printed before it and
  the edge count is carried in a variable.
- **60 s for 6.2 us of five cells.** A 0.1 ns `tran` step forced at least 62 000 points with the
  sparse solver. Fix: 0.5 ns step and `klu` (22 s at typical, same powers within 0.5%).
