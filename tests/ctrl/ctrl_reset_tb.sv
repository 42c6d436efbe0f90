`timescale 1ns / 1ps

// Compiled once with the RTL and once with the gate netlist: both define module ds_ctrl.
module ctrl_reset_tb;

  `include "ctrl_timing.svh"

  localparam int RESET_CYCLES = 4;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic below = 1'bx;
  wire  gclk, pgood, cmpclk;

  ds_ctrl dut (
      .clk   (clk),
      .rst_n (rst_n),
      .below (below),
      .gclk  (gclk),
      .pgood (pgood),
      .cmpclk(cmpclk)
  );

  bit gclk_unknown = 1'b0;
  bit pgood_unknown = 1'b0;
  bit cmpclk_unknown = 1'b0;

  task automatic clock_cycle(input bit sample);
    clk = 1'b1;
    #(T_HIGH / 2);
    if (sample) sample_outputs();
    #(T_HIGH / 2);
    clk = 1'b0;
    #(T_HIGH / 2);
    if (sample) sample_outputs();
    #(T_HIGH / 2);
  endtask

  task automatic sample_outputs();
    if ($isunknown(gclk)) gclk_unknown = 1'b1;
    if ($isunknown(pgood)) pgood_unknown = 1'b1;
    if ($isunknown(cmpclk)) cmpclk_unknown = 1'b1;
  endtask

  initial begin
    #(T_CLK);

    // reset with the clock running and the decision unknown
    rst_n = 1'b0;
    #(T_HIGH);
    repeat (RESET_CYCLES) clock_cycle(1'b0);
    repeat (2) clock_cycle(1'b1);

    // Release in a clk-low phase. The synchroniser's two edges after it take no decision, so
    // the outputs stay known although `below` is still unknown.
    clk = 1'b1;
    #(T_HIGH);
    clk = 1'b0;
    #(T_HIGH / 2);
    rst_n = 1'b1;
    #(T_HIGH / 2);
    repeat (2) clock_cycle(1'b1);

    $display("gclk %0s, pgood %0s, cmpclk %0s", gclk_unknown ? "unknown" : "known",
             pgood_unknown ? "unknown" : "known", cmpclk_unknown ? "unknown" : "known");
    $display("unknown = %0d", gclk_unknown + pgood_unknown + cmpclk_unknown);
    $finish;
  end

endmodule
