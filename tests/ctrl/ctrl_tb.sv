`timescale 1ns / 1ps

module ctrl_tb;

  `include "ctrl_timing.svh"

  localparam int RANDOM_CYCLES = 6000;
  localparam int MAX_REPORTS = 20;   // failures printed in full; the rest are only counted
  localparam int MAX_SKIPPED = 3;    // clk-low phases skipped in a row at most

  logic clk = 1'b0;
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

  ctrl_model model ();

  int failures = 0;
  int checks = 0;
  string sequence_name = "start";

  task automatic check(input string what, input logic got, input logic expected);
    checks++;
    if (got !== expected) begin
      failures++;
      if (failures <= MAX_REPORTS)
        $display("FAIL %0d ns [%s] %s = %b, expected %b", $time, sequence_name, what, got,
                 expected);
    end
  endtask

  // gclk pulses and comparator evaluations (cmpclk falling edges) since the last cycle check
  int gclk_pulses = 0;
  int evaluations = 0;
  always @(posedge gclk) gclk_pulses++;
  always @(negedge cmpclk) evaluations++;

  // cmpclk's high and low times: a low time is exactly half a clk period and a high time at
  // least that, so a short pulse or glitch of either sense fails
  time cmpclk_rose = 0;
  time cmpclk_fell = 0;
  bit  cmpclk_timed = 1'b0;
  int  cmpclk_pulses_timed = 0;
  always @(posedge cmpclk) begin
    if (cmpclk_timed) check("cmpclk low time is half a clk period", $time - cmpclk_fell == T_HIGH,
                            1'b1);
    cmpclk_rose = $time;
  end
  always @(negedge cmpclk) begin
    if (cmpclk_timed) begin
      check("cmpclk high time is at least half a clk period", $time - cmpclk_rose >= T_HIGH,
            1'b1);
      cmpclk_pulses_timed++;
    end
    cmpclk_fell = $time;
  end

  // The comparator: it evaluates while cmpclk is low and its latch sets `below` T_DECIDE after
  // cmpclk falls; in a cycle where cmpclk stays high it holds the last decision.
  logic decision = 1'b0;
  always @(negedge cmpclk) begin
    #(T_DECIDE);
    below = decision;
  end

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

  // skip bookkeeping across cycles
  int skipped_in_row = 0;
  int skipped_total = 0;
  int sparse_entries = 0;

  // One clk period from a rising edge. The decision taken at this edge is the `below` already
  // held; `next` is what the comparator decides if it evaluates in this cycle's low phase. A
  // rst_n change lands reset_at after the rising edge (negative: none).
  task automatic cycle(input logic next, input longint reset_at = -1,
                       input logic reset_value = 1'b0);
    time t0;
    bit  skipped, reset_at_fall, running_at_rise;
    t0 = $time;
    clk = 1'b1;
    model.rise(below);
    running_at_rise = model.running;
    decision = next;

    advance(t0, T_HIGH / 2, reset_at, reset_value);
    check("gclk (clk high)", gclk, model.grant);
    check("pgood (clk high)", pgood, model.pgood);
    check("cmpclk (clk high)", cmpclk, 1'b1);

    advance(t0, T_HIGH, reset_at, reset_value);
    reset_at_fall = model.in_reset;
    clk = 1'b0;
    model.fall();
    skipped = model.skip_low;

    advance(t0, T_HIGH + T_HIGH / 2, reset_at, reset_value);
    check("gclk (clk low)", gclk, 1'b0);
    check("pgood (clk low)", pgood, model.pgood);
    check("cmpclk (clk low) high when skipped", cmpclk, skipped);

    advance(t0, T_CLK - 1ns, reset_at, reset_value);
    check("one gclk pulse per grant, none without", gclk_pulses == int'(model.grant), 1'b1);
    check("one evaluation per sampled cycle, none in a skipped one",
          evaluations == int'(!skipped), 1'b1);
    gclk_pulses = 0;
    evaluations = 0;

    // rules checked apart from the model's skip plan
    if (skipped) begin
      if (skipped_in_row == 0) sparse_entries++;
      skipped_in_row++;
      skipped_total++;
      check("at most three cycles skipped in a row", skipped_in_row <= MAX_SKIPPED, 1'b1);
      check("nothing skipped in reset", reset_at_fall, 1'b0);
      check("nothing skipped before run", running_at_rise, 1'b1);
    end else begin
      skipped_in_row = 0;
    end

    advance(t0, T_CLK, reset_at, reset_value);
  endtask

  task automatic repeat_decision(input int count, input logic value);
    repeat (count) cycle(value);
  endtask

  // `count` cycles whose rising edges see `above`, the first of them the first `above` after a
  // `below`; the comparator decides `last_next` in the last one. The low phase after the edge
  // that sees the k-th `above` in a row is skipped three times in four from k = ABOVE_RUN on.
  task automatic above_run(input int count, input logic last_next = 1'b0);
    for (int k = 1; k <= count; k++) begin
      cycle(k == count ? last_next : 1'b0);
      if (k >= model.ABOVE_RUN)
        check("sparse pattern from the ABOVE_RUN-th above", model.skip_low,
              (k - model.ABOVE_RUN) % 4 != 3);
      else
        check("every cycle sampled before the ABOVE_RUN-th above", model.skip_low, 1'b0);
    end
  endtask

  // in sparse sampling, and the low phase just past was sampled: the next one is skipped
  function automatic bit sparse_sampled();
    return model.above_streak >= model.ABOVE_RUN && !model.skip_low;
  endfunction

  // random run
  integer seed = 20251;
  int burst_left = 0;
  logic burst_value = 1'b0;
  int pgood_drops = 0;
  int random_resets = 0;
  int grants = 0;

  // Decisions come in bursts of 1 to 40 equal values, so runs of PG_RUN - 1 and PG_RUN `below`
  // and long runs of `above` occur.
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
    decision = 1'b1;
    #(T_CLK - 1ns);
    repeat (2) begin
      cycle(1'b0);
      cycle(1'b1);
    end
    // from here every cmpclk level is timed
    cmpclk_timed = 1'b1;
    repeat_decision(12, 1'b0);
    check("nothing skipped in reset after a long run of above", skipped_total == 0, 1'b1);

    // release in the clk-low phase; the first two edges after it take no decision
    sequence_name = "release, first above";
    cycle(1'b0, T_HIGH + 20ns, 1'b1);
    repeat_decision(3, 1'b0);
    check("pgood high after the first above", pgood, 1'b1);

    sequence_name = "first below";
    cycle(1'b1);
    repeat_decision(3, 1'b0);

    sequence_name = "PG_RUN - 1 below";
    repeat_decision(model.PG_RUN - 1, 1'b1);
    cycle(1'b0);
    check("pgood high after PG_RUN - 1 below", pgood, 1'b1);
    cycle(1'b0);

    sequence_name = "PG_RUN below";
    repeat_decision(model.PG_RUN - 1, 1'b1);
    cycle(1'b1);
    check("pgood high before the PG_RUN-th below is seen", pgood, 1'b1);
    cycle(1'b1);
    check("pgood low at the PG_RUN-th below", pgood, 1'b0);
    repeat_decision(3, 1'b1);
    cycle(1'b0);
    cycle(1'b0);
    check("pgood high after above", pgood, 1'b1);

    // Each cycle's `next` is seen at the following rising edge.
    sequence_name = "ABOVE_RUN - 1 above";
    cycle(1'b1);
    cycle(1'b0);
    above_run(model.ABOVE_RUN - 1, 1'b1);
    cycle(1'b0);
    check("every cycle sampled after ABOVE_RUN - 1 above", skipped_total == 0, 1'b1);

    sequence_name = "sparse sampling";
    above_run(model.ABOVE_RUN + 4 * 6 + 2);
    check("sparse sampling reached", skipped_total > 0, 1'b1);

    // The comparator decides `below` in the next sampled cycle: from the edge that sees it
    // every cycle is sampled again, and skipping starts again only at the ABOVE_RUN-th
    // `above` after it.
    sequence_name = "below in sparse sampling";
    do cycle(1'b1); while (model.skip_low);
    cycle(1'b0);
    check("below seen after the skipped cycles", model.grant, 1'b1);
    check("sampled again at once after a below", model.skip_low, 1'b0);
    above_run(model.ABOVE_RUN + 6);

    sequence_name = "reset in a skipped cycle";
    while (!sparse_sampled()) cycle(1'b0);
    cycle(1'b0, T_HIGH + 10ns, 1'b0);
    check("reset landed in a skipped cycle", model.skip_low, 1'b1);
    check("pgood low in reset", pgood, 1'b0);
    repeat_decision(3, 1'b0);
    cycle(1'b0, T_HIGH + 30ns, 1'b1);
    repeat_decision(model.ABOVE_RUN + 12, 1'b0);
    check("sparse sampling again after reset", model.skip_planned || sparse_sampled(), 1'b1);

    sequence_name = "reset in a clk-high phase of sparse sampling";
    while (!sparse_sampled()) cycle(1'b0);
    cycle(1'b0, 20ns, 1'b0);
    check("reset in the high phase clears the skip", model.skip_low, 1'b0);
    repeat_decision(2, 1'b0);
    cycle(1'b0, T_HIGH / 2 + 5ns, 1'b1);
    repeat_decision(12, 1'b0);

    sequence_name = "reset in a count";
    repeat_decision(5, 1'b1);
    cycle(1'b1, T_HIGH + 20ns, 1'b0);
    repeat_decision(2, 1'b1);
    cycle(1'b1, T_HIGH + 30ns, 1'b1);
    repeat_decision(12, 1'b1);
    repeat_decision(2, 1'b0);
    repeat_decision(model.PG_RUN - 1, 1'b1);
    repeat_decision(2, 1'b0);
    check("pgood high after reset, above and PG_RUN - 1 below", pgood, 1'b1);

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
    check("random run samples sparsely", sparse_entries > 10, 1'b1);
    check("cmpclk pulses timed", cmpclk_pulses_timed > 1000, 1'b1);
    $display("random run: %0d cycles, %0d grants, %0d pgood drops, %0d resets", RANDOM_CYCLES,
             grants, pgood_drops, random_resets);
    $display("skipped cycles: %0d in %0d runs; cmpclk pulses timed: %0d", skipped_total,
             sparse_entries, cmpclk_pulses_timed);

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
