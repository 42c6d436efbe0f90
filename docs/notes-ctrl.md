# ds_ctrl, grant path (first step): notes

## What is built
- `rtl/ds_ctrl.sv`: module `ds_ctrl (input clk, input rst_n, input below, output gclk)`.
  Reset synchroniser of two flops (asynchronous clear on rst_n low, release on the second clk
  rise), grant = below AND run, and the clock gate `ds_clkgate` (same file): under
  `SYNTHESIS` the kit cell `sg13g2_lgcp_1` (Liberty `clock_gating_integrated_cell :
  "latch_posedge"`, `GCLK = CLK * int_GATE`, latch open while CLK low), otherwise an
  `always_latch` transparent while clk is low and an AND. No PGOOD (third step).
- `rtl/ds_ctrl_cosim.sv`: wrapper for d_cosim, `input [2:0] din = {below, rst_n, clk}`,
  `output [0:0] dout = gclk`. The d_cosim shim gives the first entry of the instance's input
  list to the vector's MSB, so a deck lists `[below rst_n clk]`.
- `rtl/ds_ctrl_synth.tcl` (Yosys, `yosys -c`): read_liberty -lib (typical Liberty), read_slang
  -DSYNTHESIS, synth -flatten, dfflibmap, abc, hilomap to sg13g2_tiehi/tielo, check -assert,
  write_json.
- `rtl/yosys_spice.py`: JSON to `.subckt ds_ctrl VIN VSS CLK RST_N BELOW GCLK`; each instance in
  the port order of the kit's `sg13g2_stdcell.spice`, VDD/VSS on VIN/VSS, no kit .subckt copied.
  It stops on a non-kit cell, a missing or unknown pin, a constant bit, a multi-driven or
  undriven net, an output without a driver cell, or a port list that is not the module's.
- `mk/ctrl.mk`: `make ctrl` (in `all`) builds `build/ctrl/ds_ctrl.spice` and
  `build/ctrl/ds_ctrl_cosim.so` (vlnggen in a fresh folder, output copied to the fixed name;
  Verilator lint -Wall first). Flags: vlnggen's own `-fpic`, Verilator's `-Os`; no -march.
- Benches `benches/blk_ctrl_gate.sp` (gate netlist at transistor level) and
  `benches/blk_ctrl_cosim.sp` (same stimulus through adc_bridge, d_cosim, dac_bridge and a real
  sg13g2_buf_1 on VIN). Private config `build/dev/ctrl.toml` (`[[cell]] ds_ctrl` with
  `schematic = "build/ctrl/ds_ctrl.spice"`, both benches). `$ROOT` in the cosim deck's
  `simulation="$ROOT/build/ctrl/ds_ctrl_cosim.so"` was seen substituted in run.sp as the
  absolute project root (`/work/main/build/ctrl/ds_ctrl_cosim.so`); it loaded and ran.

## Cells after synthesis (typical Liberty areas)
| cell | count | area um2 | why |
|---|---|---|---|
| sg13g2_dfrbpq_1 | 2 | 98.0 | reset synchroniser; dfflibmap's smallest async-clear flop (Q only) |
| sg13g2_lgcp_1 | 1 | 27.2 | glitch-free clock gate, latch open while CLK low |
| sg13g2_and2_1 | 1 | 9.1 | grant = below AND run |
| sg13g2_tiehi | 1 | 7.3 | D = 1 of the first synchroniser flop, no ideal source |
Total 141.5 um2, five cells.

## Benches run (signoff sim build/dev/ctrl.toml BENCH --corner C)
Stimulus: CLK 10 MHz, 1 ns edges through 100 ohm; RST_N low for 3 cycles (released 320 ns);
BELOW 3 ns after each CLK fall through 100 ohm, 60-cycle pattern (4 in reset, 16 mixed, 20 at 0,
20 at 1); 29 grants expected. GCLK load: sg13g2_buf_1 (own supply) + 5 fF wire estimate.
Power at the VIN pin (behind 10 ohm / 100 pF), averaged over 18 whole cycles.

| bench | corner | gate_errors | grant_pulses | gclk_delay_ns | pidle_uw (BELOW=0) | pgrant_uw (BELOW=1) |
|---|---|---|---|---|---|---|
| blk_ctrl_gate | typical | 0 | 29 | 0.219 | 0.610 | 0.888 |
| blk_ctrl_gate | slow | 0 | 29 | 0.365 | 0.395 | 0.595 |
| blk_ctrl_gate | fast | 0 | 29 | 0.141 | 1.485 | 1.971 |
| blk_ctrl_cosim | typical | 0 | 29 | 0.355 | - | - |
| blk_ctrl_cosim | slow | 0 | 29 | 0.388 | - | - |
| blk_ctrl_cosim | fast | 0 | 29 | 0.338 | - | - |

Both benches agree on every grant (same 29 pulses, no sample error, no extra edge). The cosim
delay (bridges 10 ps, d_cosim 1 ps, dac edges 50 ps, then sg13g2_buf_1) is 0.02-0.2 ns longer
than the gate-level lgcp's; it does not follow the corner. Run times: gate bench about 22 s at
typical (0.5 ns step, klu), cosim bench about 2 s.

One extra ngspice run by hand (not a bench): the fast run's deck with CLK held low gave 0.097 uW
of leakage at 85 C, 1.32 V. So fast idle is mostly dynamic: its effective switched capacitance
(about 80 fF) is about twice that of typical (42 fF) and slow (34 fF), likely crowbar current in
the cells' clock inverters on the 1 ns input edges at ff and 1.32 V (not split further).

## Open
- Fast corner: 1.97 uW with every cycle granted, at the 2 uW controller budget (the budget is at
  typical, where it is 0.89 uW). The third step's counter and second gate add to this.
- The d_cosim path has no corner-dependent delay; only the gate bench times the lgcp.
- Not run: Icarus reset test, ctrl_tb, ORFS flow (later steps); mismatch samples (logic only).
- The Yosys map uses the typical Liberty only; no timing check was run (setup/hold of the gate
  latch against `below` and `run` is covered only by these transistor runs at three corners).
