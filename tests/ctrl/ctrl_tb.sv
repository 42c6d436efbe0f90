`timescale 1ns / 1ps

module ctrl_tb;

  `include "ctrl_timing.svh"

  localparam int RANDOM_CYCLES = 6000;
  localparam int MAX_REPORTS = 20;   // failures printed in full; the rest are only counted
  localparam time T_BEFORE = T_HIGH + T_DECIDE / 2;  // in the low phase, before the decision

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

  // cmpclk's high and low times are each exactly half a clk period, so a short pulse or glitch
  // of either sense fails. A gclk pulse lasts the whole clk-high phase, also when reset lands
  // in it.
  bit  outputs_timed = 1'b0;
  time cmpclk_rose = 0;
  time cmpclk_fell = 0;
  int  cmpclk_pulses_timed = 0;
  time gclk_rose = 0;
  bit  gclk_high = 1'b0;
  always @(posedge cmpclk) begin
    if (outputs_timed)
      check("cmpclk low time is half a clk period", $time - cmpclk_fell == T_HIGH, 1'b1);
    cmpclk_rose = $time;
  end
  always @(negedge cmpclk) begin
    if (outputs_timed) begin
      check("cmpclk high time is half a clk period", $time - cmpclk_rose == T_HIGH, 1'b1);
      cmpclk_pulses_timed++;
    end
    cmpclk_fell = $time;
  end
  always @(posedge gclk) begin
    gclk_rose = $time;
    gclk_high = gclk === 1'b1;
  end
  always @(negedge gclk) begin
    if (outputs_timed && gclk_high)
      check("gclk high time is half a clk period", $time - gclk_rose == T_HIGH, 1'b1);
    gclk_high = 1'b0;
  end

  // The comparator: it evaluates while cmpclk is low and its latch sets `below` T_DECIDE after
  // cmpclk falls, holding it until the next evaluation.
  logic decision = 1'b0;
  time  decided_at = 0;
  always @(negedge cmpclk) begin
    #(T_DECIDE);
    decided_at = $time;
    below = decision;
  end

  // pgood moves only at a rising edge (the count's eighth pulse, or started), at a decision (an
  // `above` clears the count) or when rst_n falls
  time rose_at = 0;
  time reset_fell_at = 0;
  always @(pgood) begin
    if (outputs_timed)
      check("pgood moves only at a rising edge, a decision or a reset",
            $time == rose_at || $time == decided_at || $time == reset_fell_at, 1'b1);
  end

  // bookkeeping from the outputs and the bench's own inputs
  bit granted = 1'b0;                // the last rising edge gave a gclk pulse
  bit pgood_in_high = 1'b0;          // pgood in the last clk-high phase
  int grants = 0;
  int grants_in_row = 0;             // grants at rising edges in a row: `below` decisions
  int longest_grant_run = 0;
  int back_to_back = 0;              // grants at two rising edges in a row
  int long_runs = 0;                 // runs of grants that reached PG_RUN
  int runs_short_of_pg = 0;          // runs of PG_RUN - 1 grants ended by an above, pgood high
  int pgood_drops = 0;               // pgood fell at a rising edge, not in reset
  int pgood_rises_in_low = 0;        // pgood rose at an `above` decision
  int released_edges = 0;            // rising edges since rst_n last rose, up to 2
  bit reset_in_cycle = 1'b0;         // rst_n fell in the cycle under way
  int resets_in_low = 0;
  int resets_in_high = 0;
  int resets_in_grant = 0;
  int resets_in_count = 0;           // with `below` decisions counted towards PG_RUN

  task automatic set_reset(input logic value);
    if (!value) begin
      reset_fell_at = $time;
      if (rst_n === 1'b1) begin
        reset_in_cycle = 1'b1;
        if (model.running && model.below_count > 0) resets_in_count++;
      end
    end
    released_edges = 0;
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
  // held; `next` is what the comparator decides in this cycle's low phase. A rst_n change lands
  // reset_at after the rising edge (negative: none).
  task automatic cycle(input logic next, input longint reset_at = -1,
                       input logic reset_value = 1'b0);
    time  t0;
    logic below_at_rise;
    bit   may_grant, pgood_at_rise;
    t0 = $time;
    reset_in_cycle = 1'b0;
    pgood_at_rise = pgood === 1'b1;
    rose_at = $time;
    clk = 1'b1;
    below_at_rise = below;
    may_grant = rst_n === 1'b1 && released_edges >= model.SYNC_EDGES;
    if (rst_n === 1'b1 && released_edges < model.SYNC_EDGES) released_edges++;
    model.rise(below);
    decision = next;

    advance(t0, T_HIGH / 2, reset_at, reset_value);
    check("gclk (clk high)", gclk, model.gclk());
    check("pgood (clk high)", pgood, model.pgood);
    check("cmpclk (clk high)", cmpclk, model.cmpclk());
    pgood_in_high = pgood === 1'b1;

    advance(t0, T_HIGH, reset_at, reset_value);
    clk = 1'b0;
    model.fall();

    advance(t0, T_BEFORE, reset_at, reset_value);
    check("gclk (clk low, before the decision)", gclk, model.gclk());
    check("pgood (clk low, before the decision)", pgood, model.pgood);
    check("cmpclk (clk low, before the decision)", cmpclk, model.cmpclk());

    advance(t0, T_HIGH + T_HIGH / 2, reset_at, reset_value);
    check("gclk (clk low, decided)", gclk, model.gclk());
    check("pgood (clk low, decided)", pgood, model.pgood_decided(below));
    check("cmpclk (clk low, decided)", cmpclk, model.cmpclk());

    advance(t0, T_CLK - 1ns, reset_at, reset_value);
    check("one gclk pulse per grant, none without", gclk_pulses == int'(model.grant), 1'b1);
    check("one evaluation in every cycle", evaluations == 1, 1'b1);
    granted = gclk_pulses > 0;
    gclk_pulses = 0;
    evaluations = 0;

    // rules checked on the outputs, apart from the model
    if (granted) begin
      check("a grant only with below held at the edge", below_at_rise, 1'b1);
      check("no grant in reset or at the synchroniser's edges", may_grant, 1'b1);
    end
    if (granted && !reset_in_cycle) begin
      grants++;
      if (grants_in_row > 0) back_to_back++;
      grants_in_row++;
      if (grants_in_row == model.PG_RUN) long_runs++;
      if (grants_in_row > longest_grant_run) longest_grant_run = grants_in_row;
    end else begin
      if (grants_in_row == model.PG_RUN - 1 && pgood === 1'b1 && !reset_in_cycle)
        runs_short_of_pg++;
      grants_in_row = 0;
    end
    if (pgood_at_rise && !pgood_in_high && !reset_in_cycle) pgood_drops++;
    if (!pgood_in_high && pgood === 1'b1) pgood_rises_in_low++;

    if (reset_in_cycle) begin
      if (reset_at >= T_HIGH) resets_in_low++;
      else if (granted) resets_in_grant++;
      else resets_in_high++;
    end

    advance(t0, T_CLK, reset_at, reset_value);
  endtask

  task automatic repeat_decision(input int count, input logic value);
    repeat (count) cycle(value);
  endtask

  // Cycles driven from strings, a character a cycle: the comparator's decision in the cycle's
  // low phase, and what the outputs must show: a grant at the rising edge, pgood in the
  // clk-high phase and at the end of the cycle.
  task automatic expect_cycles(input string nexts, input string expected_grants,
                               input string expected_pgoods_high,
                               input string expected_pgoods_end);
    for (int i = 0; i < nexts.len(); i++) begin
      cycle(nexts[i] == "1");
      check($sformatf("grant in cycle %0d", i + 1), granted, expected_grants[i] == "1");
      check($sformatf("pgood high phase in cycle %0d", i + 1), pgood_in_high,
            expected_pgoods_high[i] == "1");
      check($sformatf("pgood at the end of cycle %0d", i + 1), pgood,
            expected_pgoods_end[i] == "1");
    end
  endtask

  // random run
  integer seed = 20251;
  int burst_left = 0;
  logic burst_value = 1'b0;
  int random_resets = 0;

  // Bursts of equal decisions alternate. An `above` burst lasts 1 to 40 cycles; a `below` burst
  // mostly one or two (light load: one pump a crossing) and one time in four 1 to 40 (heavy
  // load or a step: pumps back to back, pgood drops).
  function automatic logic next_random_decision();
    if (burst_left == 0) begin
      burst_value = !burst_value;
      if (burst_value && $unsigned($random(seed)) % 4 != 0)
        burst_left = 1 + $unsigned($random(seed)) % 2;
      else burst_left = 1 + $unsigned($random(seed)) % 40;
    end
    burst_left--;
    return burst_value;
  endfunction

  // reset offsets inside a cycle, clear of the rising edges
  function automatic longint random_offset();
    return (1 + $unsigned($random(seed)) % 98) * 1ns;
  endfunction

  int drops_before, long_runs_before, back_to_back_before;
  int resets_in_low_before, resets_in_high_before, resets_in_grant_before;
  int resets_in_count_before;

  initial begin
    // rst_n falls from unknown, so the reset flops see an edge
    sequence_name = "reset";
    #1ns;
    set_reset(1'b0);
    decision = 1'b1;
    #(T_CLK - 1ns);
    // edges from unknown levels before the first cycle
    gclk_pulses = 0;
    evaluations = 0;
    repeat (2) begin
      cycle(1'b0);
      cycle(1'b1);
    end
    // from here every cmpclk, gclk and pgood edge is timed
    outputs_timed = 1'b1;
    repeat_decision(12, 1'b1);
    check("no grant in reset after a run of below", grants == 0, 1'b1);
    check("pgood low in reset", pgood, 1'b0);

    // Release in the clk-low phase with `below` decided every cycle: the synchroniser's two
    // edges grant nothing, then a pump every cycle; the first `above` raises pgood at the edge
    // that takes it.
    sequence_name = "release, below, first above";
    cycle(1'b1, T_HIGH + 20ns, 1'b1);
    expect_cycles("11111000", "00111100", "00000011", "00000011");

    // pgood falls at the eighth `below` decision in a row, at the edge that takes it, and rises
    // at the next `above` decision, in the low phase that makes it
    sequence_name = "PG_RUN - 1 below";
    expect_cycles("111111100", "011111110", "111111111", "111111111");
    check("run of PG_RUN - 1 below seen", runs_short_of_pg > 0, 1'b1);
    sequence_name = "PG_RUN below";
    expect_cycles("1111111100", "0111111110", "1111111101", "1111111111");

    // an `above` in the middle of a run clears the count: 5 below, above, 7 below
    sequence_name = "above in a run";
    expect_cycles("1111101111111000", "0111110111111100", "1111111111111111",
                  "1111111111111111");

    // a long run of below, as a load step: a pump every cycle, pgood low from the eighth on,
    // also past the sixteenth
    sequence_name = "long run of below";
    expect_cycles("1111111111111111100", "0111111111111111110", "1111111100000000001",
                  "1111111100000000011");
    check("back-to-back grants in the long run", longest_grant_run >= 17, 1'b1);

    // reset in a low phase, after the decision of below: no grant at the next edge although
    // `below` is held, pgood low at once and the count cleared
    sequence_name = "reset in a low phase";
    repeat_decision(3, 1'b1);
    cycle(1'b1, T_HIGH + 20ns, 1'b0);
    check("pgood low in reset", pgood, 1'b0);
    cycle(1'b1);
    check("no grant at the edge after a reset in a low phase", granted, 1'b0);
    cycle(1'b1, T_HIGH + 30ns, 1'b1);
    expect_cycles("11101", "00110", "00001", "00001");

    // reset in a clk-high phase with `above` held: nothing pulses, pgood low at once
    sequence_name = "reset in a high phase";
    repeat_decision(3, 1'b0);
    cycle(1'b1, 20ns, 1'b0);
    check("no grant in a high phase that reset lands in", granted, 1'b0);
    check("pgood low in reset", pgood, 1'b0);
    repeat_decision(2, 1'b1);
    cycle(1'b1, T_HIGH / 2 + 5ns, 1'b1);
    expect_cycles("1110", "0011", "0000", "0000");

    // reset in a grant pulse: the pulse completes, pgood clears at once; after release, with
    // only `below`, pgood stays low however long the run
    sequence_name = "reset in a grant pulse";
    repeat_decision(3, 1'b0);
    cycle(1'b1);
    cycle(1'b1, 10ns, 1'b0);
    check("the grant's pulse completes", granted, 1'b1);
    check("pgood low in reset", pgood, 1'b0);
    repeat_decision(2, 1'b1);
    cycle(1'b1, T_HIGH / 2 + 5ns, 1'b1);
    repeat_decision(12, 1'b1);
    check("pgood low after reset and only below", pgood, 1'b0);
    repeat_decision(3, 1'b0);
    check("pgood high after the first above", pgood, 1'b1);

    // reset in a count: the count starts again from nothing after release
    sequence_name = "reset in a count";
    repeat_decision(5, 1'b1);
    cycle(1'b1, T_HIGH + 2ns, 1'b0);
    repeat_decision(2, 1'b1);
    cycle(1'b1, T_HIGH + 30ns, 1'b1);
    expect_cycles("1101111111100", "0010111111110", "0001111111101", "0001111111111");

    check("directed: resets in a low phase, a high phase, a grant pulse and a count",
          resets_in_low > 0 && resets_in_high > 0 && resets_in_grant > 0 &&
          resets_in_count > 0, 1'b1);
    check("directed: pgood drops and rises at a decision",
          pgood_drops > 0 && pgood_rises_in_low > 0, 1'b1);

    sequence_name = "random";
    drops_before = pgood_drops;
    long_runs_before = long_runs;
    back_to_back_before = back_to_back;
    resets_in_low_before = resets_in_low;
    resets_in_high_before = resets_in_high;
    resets_in_grant_before = resets_in_grant;
    resets_in_count_before = resets_in_count;
    repeat (RANDOM_CYCLES) begin
      if (rst_n && $unsigned($random(seed)) % 256 == 0) begin
        random_resets++;
        cycle(next_random_decision(), random_offset(), 1'b0);
      end else if (!rst_n && $unsigned($random(seed)) % 3 == 0) begin
        cycle(next_random_decision(), random_offset(), 1'b1);
      end else begin
        cycle(next_random_decision());
      end
    end

    // the random run must reach what it is there for
    check("random run drops pgood", pgood_drops > drops_before, 1'b1);
    check("random run resets", random_resets > 0, 1'b1);
    check("random run reaches runs of PG_RUN below", long_runs > long_runs_before, 1'b1);
    check("random run grants back to back", back_to_back > back_to_back_before, 1'b1);
    check("random run resets in a low phase, a high phase and a count",
          resets_in_low > resets_in_low_before && resets_in_high > resets_in_high_before &&
          resets_in_count > resets_in_count_before, 1'b1);
    check("cmpclk pulses timed", cmpclk_pulses_timed > RANDOM_CYCLES, 1'b1);
    $display("random run: %0d cycles, %0d pgood drops, %0d resets, %0d runs of %0d below",
             RANDOM_CYCLES, pgood_drops - drops_before, random_resets,
             long_runs - long_runs_before, model.PG_RUN);
    $display("resets in the random run: low phase %0d, high phase %0d, grant pulse %0d, count %0d",
             resets_in_low - resets_in_low_before, resets_in_high - resets_in_high_before,
             resets_in_grant - resets_in_grant_before, resets_in_count - resets_in_count_before);
    $display("whole run: %0d grants, %0d back to back, longest run %0d; pgood drops %0d, rises at a decision %0d",
             grants, back_to_back, longest_grant_run, pgood_drops, pgood_rises_in_low);
    $display("cmpclk pulses timed: %0d", cmpclk_pulses_timed);

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
