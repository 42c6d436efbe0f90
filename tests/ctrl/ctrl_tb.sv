`timescale 1ns / 1ps

module ctrl_tb;

  `include "ctrl_timing.svh"

  localparam int RANDOM_CYCLES = 4000;
  localparam int MAX_REPORTS = 20;   // failures printed in full; the rest are only counted

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic below = 1'bx;
  wire  gclk, pgood;

  ds_ctrl dut (
      .clk  (clk),
      .rst_n(rst_n),
      .below(below),
      .gclk (gclk),
      .pgood(pgood)
  );

  ctrl_model model ();

  int failures = 0;
  int checks = 0;
  string sequence_name = "start";

  // gclk pulses seen since the last pulse check
  int gclk_pulses = 0;
  always @(posedge gclk) gclk_pulses++;

  task automatic check(input string what, input logic got, input logic expected);
    checks++;
    if (got !== expected) begin
      failures++;
      if (failures <= MAX_REPORTS)
        $display("FAIL %0d ns [%s] %s = %b, expected %b", $time, sequence_name, what, got,
                 expected);
    end
  endtask

  task automatic set_reset(input logic value);
    rst_n = value;
    model.set_reset(!value);
  endtask

  // Advance to `offset` after the cycle's rising edge t0, moving rst_n on the way if its change
  // (reset_at after t0; negative for none) falls in between.
  task automatic advance(input time t0, input time offset, input longint reset_at,
                         input logic reset_value);
    if (reset_at >= 0 && t0 + reset_at >= $time && t0 + reset_at < t0 + offset) begin
      #(t0 + reset_at - $time);
      set_reset(reset_value);
    end
    #(t0 + offset - $time);
  endtask

  // One clk period from a rising edge. The decision taken at this edge is the `below` already
  // held; `next` is presented T_DECIDE after the falling edge. A rst_n change lands reset_at
  // after the rising edge (negative: none).
  task automatic cycle(input logic next, input longint reset_at = -1,
                       input logic reset_value = 1'b0);
    time t0;
    t0 = $time;
    clk = 1'b1;
    model.decide(below);

    advance(t0, T_HIGH / 2, reset_at, reset_value);
    check("gclk (clk high)", gclk, model.grant);
    check("pgood (clk high)", pgood, model.pgood);

    advance(t0, T_HIGH, reset_at, reset_value);
    clk = 1'b0;

    advance(t0, T_HIGH + T_DECIDE, reset_at, reset_value);
    below = next;

    advance(t0, T_HIGH + T_HIGH / 2, reset_at, reset_value);
    check("gclk (clk low)", gclk, 1'b0);
    check("pgood (clk low)", pgood, model.pgood);

    advance(t0, T_CLK - 1ns, reset_at, reset_value);
    check("one gclk pulse per grant, none without", gclk_pulses == int'(model.grant), 1'b1);
    gclk_pulses = 0;

    advance(t0, T_CLK, reset_at, reset_value);
  endtask

  task automatic repeat_decision(input int count, input logic value);
    repeat (count) cycle(value);
  endtask

  // random run
  integer seed = 20251;
  int burst_left = 0;
  logic burst_value = 1'b0;
  int pgood_drops = 0;
  int random_resets = 0;
  int grants = 0;

  // Decisions come in bursts of 1 to 40 equal values, so runs of 31 and 32 `below` occur.
  function automatic logic next_random_decision();
    if (burst_left == 0) begin
      burst_left  = 1 + $unsigned($random(seed)) % 40;
      burst_value = $random(seed);
    end
    burst_left--;
    return burst_value;
  endfunction

  // reset offsets inside a cycle, clear of the rising edges
  function automatic longint random_offset();
    return (1 + $unsigned($random(seed)) % 98) * 1ns;
  endfunction

  initial begin
    // rst_n falls from unknown, so the reset flops see an edge
    sequence_name = "reset";
    #1ns;
    set_reset(1'b0);
    below = 1'b1;
    #(T_CLK - 1ns);
    repeat (2) begin
      cycle(1'b0);
      cycle(1'b1);
    end

    // release in the clk-low phase; the first two edges after it take no decision
    sequence_name = "release, first above";
    cycle(1'b0, T_HIGH + 20ns, 1'b1);
    repeat_decision(5, 1'b0);
    check("pgood high after the first above", pgood, 1'b1);

    sequence_name = "first below";
    cycle(1'b1);
    repeat_decision(3, 1'b0);

    sequence_name = "31 below";
    repeat_decision(31, 1'b1);
    cycle(1'b0);
    check("pgood high after 31 below", pgood, 1'b1);
    cycle(1'b0);

    sequence_name = "32 below";
    repeat_decision(32, 1'b1);
    cycle(1'b1);
    check("pgood low after 32 below", pgood, 1'b0);
    repeat_decision(3, 1'b1);
    repeat_decision(2, 1'b0);
    check("pgood high after above", pgood, 1'b1);

    sequence_name = "reset in a count";
    repeat_decision(20, 1'b1);
    cycle(1'b1, T_HIGH + 20ns, 1'b0);
    repeat_decision(2, 1'b1);
    cycle(1'b1, T_HIGH + 30ns, 1'b1);
    repeat_decision(40, 1'b1);
    repeat_decision(2, 1'b0);
    repeat_decision(31, 1'b1);
    repeat_decision(2, 1'b0);
    check("pgood high after reset, above and 31 below", pgood, 1'b1);

    // a grant's gclk pulse completes; pgood clears at once
    sequence_name = "reset in a grant pulse";
    repeat_decision(3, 1'b1);
    cycle(1'b1, 10ns, 1'b0);
    repeat_decision(3, 1'b1);
    cycle(1'b1, T_HIGH / 2 + 5ns, 1'b1);
    repeat_decision(6, 1'b1);
    check("pgood low after reset and only below", pgood, 1'b0);
    repeat_decision(3, 1'b0);

    sequence_name = "random";
    repeat (RANDOM_CYCLES) begin
      logic pgood_before;
      pgood_before = model.pgood;
      if (rst_n && $unsigned($random(seed)) % 256 == 0) begin
        random_resets++;
        cycle(next_random_decision(), random_offset(), 1'b0);
      end else if (!rst_n && $unsigned($random(seed)) % 3 == 0) begin
        cycle(next_random_decision(), random_offset(), 1'b1);
      end else begin
        cycle(next_random_decision());
      end
      if (pgood_before && !model.pgood && rst_n) pgood_drops++;
      if (model.grant) grants++;
    end

    // the random run must reach what it is there for
    check("random run drops pgood", pgood_drops > 0, 1'b1);
    check("random run resets", random_resets > 0, 1'b1);
    check("random run grants", grants > 0, 1'b1);
    $display("random run: %0d cycles, %0d grants, %0d pgood drops, %0d resets", RANDOM_CYCLES,
             grants, pgood_drops, random_resets);

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
