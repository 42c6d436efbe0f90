current_design ds_ctrl

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
# CLK and RST_N come from the chip's pins, BELOW from the comparator's NOR latch. The loads
# are the wire estimates of ds_top plus the gates behind them.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports below]
set_load 0.025 [get_ports gclk]
set_load 0.025 [get_ports pgood]
# 20 fF of wire and the comparator's clock input
set_load 0.035 [get_ports cmpclk]

# comparator decision
# BELOW moves only after a CLK falling edge that CMPCLK follows, and has settled 5 ns later; in
# a skipped cycle it does not move.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports below]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports below]

# asynchronous reset
# RST_N has no clock. It clears the synchroniser, whose output `run` then clears and later
# releases the decision state, a path timed against the clocks like any other, so only the
# assertion needs a bound: every register must clear within a tenth of a cycle.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# power-good flag
# The pin and whatever reads it get a fifth of the cycle.
set_output_delay -clock clk -max 20.0 [get_ports pgood]
set_output_delay -clock clk -min 0.0 [get_ports pgood]

# GCLK is the clock of the non-overlap generator and CMPCLK that of the comparator, so no data
# is timed against either here. Both are clk gated inside: the timer follows clk through the
# kit's clock gate and the two OR gates (the comparator clock's and the synchroniser's).
