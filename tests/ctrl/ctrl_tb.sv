`timescale 1ns / 1ps

module ctrl_tb;

  `include "ctrl_timing.svh"

  localparam int RANDOM_CYCLES = 10000;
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
  // least that, so a short pulse or glitch of either sense fails. A gclk pulse lasts the whole
  // clk-high phase, also when reset lands in it.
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
      check("cmpclk high time is at least half a clk period", $time - cmpclk_rose >= T_HIGH,
            1'b1);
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
  // cmpclk falls; in a cycle where cmpclk stays high it holds the last decision, so through
  // the skip after a pump it holds the `below` that granted it.
  logic decision = 1'b0;
  always @(negedge cmpclk) begin
    #(T_DECIDE);
    below = decision;
  end

  // skip bookkeeping, from the outputs alone
  bit granted = 1'b0;                // the last rising edge gave a gclk pulse
  bit low_skipped = 1'b0;            // the last clk-low phase had no evaluation
  bit [4:0] grant_history = '0;      // bit 0 the last cycle
  bit [4:0] skip_history = '0;
  int skipped_in_row = 0;
  int skipped_total = 0;
  int grants = 0;
  bit reset_in_cycle = 1'b0;         // rst_n fell in the cycle under way
  bit skip_timed = 1'b0;             // a pump's skip is being timed
  int skip_due = 0;                  // cycles it must last: the model's s at the pump
  int skip_run = 0;                  // cycles skipped since the pump
  int skips_of[MAX_SKIPPED + 1];     // skips timed in full, by length; 0 for a pump with none
  int back_to_back = 0;              // grants at two rising edges in a row
  int back_to_back_after_one = 0;    // the pair's first pump the first sample after a skip of one
  int masked_below = 0;              // rising edges after a skipped phase with `below` held
  int resets_in_skipped_low = 0;
  int resets_in_high = 0;
  int resets_in_grant = 0;

  task automatic set_reset(input logic value);
    rst_n = value;
    model.set_reset(!value);
    if (!value) begin
      reset_in_cycle = 1'b1;
      skip_timed = 1'b0;
    end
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
  // held; `next` is what the comparator decides if it evaluates in this cycle's low phase. A
  // rst_n change lands reset_at after the rising edge (negative: none).
  task automatic cycle(input logic next, input longint reset_at = -1,
                       input logic reset_value = 1'b0);
    time  t0;
    bit   running_at_rise, in_reset_at_rise;
    logic below_at_rise;
    int   due_at_rise;
    t0 = $time;
    reset_in_cycle = 1'b0;
    clk = 1'b1;
    below_at_rise = below;
    in_reset_at_rise = model.in_reset;
    model.rise(below);
    running_at_rise = model.running;
    due_at_rise = model.s;
    decision = next;

    advance(t0, T_HIGH / 2, reset_at, reset_value);
    check("gclk (clk high)", gclk, model.grant);
    check("pgood (clk high)", pgood, model.pgood);
    check("cmpclk (clk high)", cmpclk, 1'b1);

    advance(t0, T_HIGH, reset_at, reset_value);
    clk = 1'b0;
    model.fall();

    advance(t0, T_HIGH + T_HIGH / 2, reset_at, reset_value);
    check("gclk (clk low)", gclk, 1'b0);
    check("pgood (clk low)", pgood, model.pgood);
    check("cmpclk (clk low) high when skipped", cmpclk, model.skip_low);

    advance(t0, T_CLK - 1ns, reset_at, reset_value);
    check("one gclk pulse per grant, none without", gclk_pulses == int'(model.grant), 1'b1);
    check("one evaluation per sampled cycle, none in a skipped one",
          evaluations == int'(!model.skip_low), 1'b1);
    granted = gclk_pulses > 0;
    low_skipped = evaluations == 0;
    gclk_pulses = 0;
    evaluations = 0;
    grant_history = {grant_history[3:0], granted};
    skip_history = {skip_history[3:0], low_skipped};

    // rules checked on the outputs, apart from the model
    if (granted) grants++;
    if (skip_history[1]) begin
      check("no grant after a skipped clk-low phase", granted, 1'b0);
      if (below_at_rise === 1'b1) masked_below++;
    end
    if (grant_history[1:0] == 2'b11) begin
      back_to_back++;
      check("back-to-back pumps only at k = 0", model.k == 0, 1'b1);
      if (skip_history[4:2] == 3'b010) back_to_back_after_one++;
    end

    if (low_skipped) begin
      skipped_in_row++;
      skipped_total++;
      check("at most three cycles skipped in a row", skipped_in_row <= MAX_SKIPPED, 1'b1);
      check("nothing skipped from the first rising edge in reset on", in_reset_at_rise, 1'b0);
      check("nothing skipped before run", running_at_rise, 1'b1);
    end else begin
      skipped_in_row = 0;
    end

    // every skip follows a pump and lasts exactly the s cycles set at it
    if (granted && !reset_in_cycle) begin
      skip_timed = 1'b1;
      skip_due = due_at_rise;
      skip_run = 0;
    end
    if (skip_timed) begin
      if (low_skipped) begin
        skip_run++;
      end else begin
        check("a skip ends after the s cycles set at its pump", skip_run == skip_due, 1'b1);
        if (skip_run <= MAX_SKIPPED) skips_of[skip_run]++;
        skip_timed = 1'b0;
      end
    end else if (low_skipped && !reset_in_cycle) begin
      check("a skip follows a pump", 1'b0, 1'b1);
    end

    if (reset_in_cycle && !in_reset_at_rise) begin
      if (reset_at < T_HIGH) resets_in_high++;
      if (reset_at < T_HIGH && granted) resets_in_grant++;
      if (reset_at >= T_HIGH && model.skip_low) resets_in_skipped_low++;
    end

    advance(t0, T_CLK, reset_at, reset_value);
  endtask

  task automatic repeat_decision(input int count, input logic value);
    repeat (count) cycle(value);
  endtask

  // Cycles deciding `value` until a clk-low phase is sampled: the next rising edge sees it.
  task automatic decide(input logic value);
    do cycle(value); while (model.skip_low);
  endtask

  // A pump, then `above` from its first sample on, as at light load; returns once the first
  // sample after the skip has been seen.
  task automatic light_pump();
    decide(1'b1);
    decide(1'b0);
    decide(1'b0);
  endtask

  // Cycles driven from strings, a character a cycle: the comparator's decision if the cycle's
  // low phase is sampled, and what the outputs must show: a grant at the rising edge, a skipped
  // low phase, pgood high.
  task automatic expect_cycles(input string nexts, input string expected_grants,
                               input string expected_skips, input string expected_pgoods);
    for (int i = 0; i < nexts.len(); i++) begin
      cycle(nexts[i] == "1");
      check($sformatf("grant in cycle %0d", i + 1), granted, expected_grants[i] == "1");
      check($sformatf("skip in cycle %0d", i + 1), low_skipped, expected_skips[i] == "1");
      check($sformatf("pgood in cycle %0d", i + 1), pgood, expected_pgoods[i] == "1");
    end
  endtask

  // random run
  integer seed = 20251;
  int burst_left = 0;
  logic burst_value = 1'b0;
  int pgood_drops = 0;
  int random_resets = 0;

  // Bursts of equal decisions alternate. An `above` burst lasts 1 to 40 cycles; a `below` burst
  // mostly one or two (light load: k climbs) and one time in four 1 to 40 (heavy load: k falls
  // to 0, pumps back to back, pgood drops).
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

  int skips_before[MAX_SKIPPED + 1];
  int back_to_back_before, back_to_back_after_one_before, masked_below_before;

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
    // from here every cmpclk and gclk level is timed
    outputs_timed = 1'b1;
    repeat_decision(12, 1'b1);
    check("no grant in reset after a run of below", grants == 0, 1'b1);
    check("nothing skipped in reset after a run of below", skipped_total == 0, 1'b1);
    check("pgood low in reset", pgood, 1'b0);

    // Release in the clk-low phase with `below` decided every cycle: the synchroniser's two
    // edges neither grant nor skip, then k = 0 pumps every cycle. The first `above` raises pgood
    // and k.
    sequence_name = "release, below, first above";
    cycle(1'b1, T_HIGH + 20ns, 1'b1);
    expect_cycles("11111000", "00111100", "00000000", "00000011");
    check("k = 1 after the first above", model.k == 1, 1'b1);

    // One pump each time the output falls to the trip: the first sample after each skip reads
    // `above`, so each pump skips one cycle more, up to three.
    sequence_name = "light load: k climbs to 3";
    decide(1'b1);
    expect_cycles("10011100111100", "10001000010000", "10001100011100", "11111111111111");
    check("k = 3 under light load", model.k == 3, 1'b1);
    light_pump();
    check("k stays 3", model.k == 3, 1'b1);

    // A long run of `below` from k = 3, as a step from 1 to 40 uA: the skips end on time
    // (3, 3, 2, 1, then none) with the latch holding `below` through each, and pgood falls at
    // the 8th `below` decision in a row, not at the 8th cycle.
    sequence_name = "heavy load from k = 3";
    decide(1'b1);
    expect_cycles("11111111111111111", "10001000100101111", "11101110110100000",
                  "11111111111111110");
    check("k = 0 under heavy load", model.k == 0, 1'b1);
    expect_cycles("00", "10", "00", "01");
    check("an above clears the count and raises k", model.k == 1, 1'b1);

    // k = 1: a pump skips one cycle; the first sample after it reads `below` and lowers k to
    // 0, but its pump still skips one (the k before); the first sample after that pumps with
    // no skip, so the next cycle may pump again.
    sequence_name = "back-to-back pumps after a skip of one";
    decide(1'b1);
    expect_cycles("11111000", "10101100", "10100000", "11111111");
    check("k = 1 after the back-to-back pumps and an above", model.k == 1, 1'b1);

    sequence_name = "PG_RUN - 1 below";
    repeat (model.PG_RUN - 1) decide(1'b1);
    decide(1'b0);
    check("pgood high after PG_RUN - 1 below", pgood, 1'b1);
    cycle(1'b0);
    check("pgood high after above", pgood, 1'b1);

    sequence_name = "PG_RUN below";
    repeat (model.PG_RUN) decide(1'b1);
    check("pgood high before the PG_RUN-th below is seen", pgood, 1'b1);
    cycle(1'b1);
    check("pgood low at the PG_RUN-th below", pgood, 1'b0);
    decide(1'b1);
    decide(1'b0);
    cycle(1'b0);
    check("pgood high after above", pgood, 1'b1);

    // A skip planned at a rising edge keeps cmpclk high through the whole low phase after it,
    // also when reset lands in that phase or in the high phase before; the first rising edge in
    // reset ends it.
    sequence_name = "reset in a skipped low phase";
    while (model.k < 3) light_pump();
    decide(1'b1);
    cycle(1'b1);
    check("pump with a skip of three", model.grant && model.s == 3, 1'b1);
    cycle(1'b1, T_HIGH + 10ns, 1'b0);
    check("reset landed in a skipped low phase", low_skipped, 1'b1);
    check("pgood low in reset", pgood, 1'b0);
    cycle(1'b1);
    check("sampled from the first edge in reset", low_skipped, 1'b0);
    repeat_decision(2, 1'b1);
    cycle(1'b1, T_HIGH + 30ns, 1'b1);
    expect_cycles("1110", "0011", "0000", "0000");
    check("k = 0 after reset", model.k == 0, 1'b1);

    sequence_name = "reset in a clk-high phase of a skip";
    cycle(1'b0);
    while (model.k < 3) light_pump();
    decide(1'b1);
    cycle(1'b1);
    cycle(1'b1, 20ns, 1'b0);
    check("no grant in a skipped cycle that reset lands in", granted, 1'b0);
    check("the planned skip holds the low phase after the reset", low_skipped, 1'b1);
    cycle(1'b1);
    check("sampled from the first edge in reset", low_skipped, 1'b0);
    cycle(1'b1);
    cycle(1'b1, T_HIGH / 2 + 5ns, 1'b1);
    repeat_decision(4, 1'b0);

    // the gclk pulse completes; pgood clears at once
    sequence_name = "reset in a grant pulse";
    while (model.k < 3) light_pump();
    decide(1'b1);
    cycle(1'b1, 10ns, 1'b0);
    check("the grant's pulse completes", granted, 1'b1);
    check("pgood low in reset", pgood, 1'b0);
    check("the grant's skip holds the low phase after the reset", low_skipped, 1'b1);
    cycle(1'b1);
    check("sampled from the first edge in reset", low_skipped, 1'b0);
    repeat_decision(2, 1'b1);
    cycle(1'b1, T_HIGH / 2 + 5ns, 1'b1);
    repeat_decision(6, 1'b1);
    check("pgood low after reset and only below", pgood, 1'b0);
    repeat_decision(3, 1'b0);

    sequence_name = "reset in a count";
    repeat (5) decide(1'b1);
    cycle(1'b1, T_HIGH + 20ns, 1'b0);
    repeat_decision(2, 1'b1);
    cycle(1'b1, T_HIGH + 30ns, 1'b1);
    repeat_decision(12, 1'b1);
    decide(1'b0);
    cycle(1'b0);
    repeat (model.PG_RUN - 1) decide(1'b1);
    decide(1'b0);
    check("pgood high after reset, above and PG_RUN - 1 below", pgood, 1'b1);
    cycle(1'b0);

    check("directed: skips of 1, 2 and 3", skips_of[1] > 0 && skips_of[2] > 0 && skips_of[3] > 0,
          1'b1);
    check("directed: back-to-back pumps after a skip of one", back_to_back_after_one > 0, 1'b1);
    check("directed: grants masked with below held", masked_below > 0, 1'b1);
    check("directed: resets in a skipped low phase, a high phase and a grant pulse",
          resets_in_skipped_low > 0 && resets_in_high > 0 && resets_in_grant > 0, 1'b1);

    sequence_name = "random";
    foreach (skips_of[n]) skips_before[n] = skips_of[n];
    back_to_back_before = back_to_back;
    back_to_back_after_one_before = back_to_back_after_one;
    masked_below_before = masked_below;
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
    end

    // the random run must reach what it is there for
    check("random run drops pgood", pgood_drops > 0, 1'b1);
    check("random run resets", random_resets > 0, 1'b1);
    for (int n = 1; n <= MAX_SKIPPED; n++)
      check($sformatf("random run skips %0d", n), skips_of[n] > skips_before[n], 1'b1);
    check("random run pumps back to back at k = 0", back_to_back > back_to_back_before, 1'b1);
    check("random run pumps back to back after a skip of one",
          back_to_back_after_one > back_to_back_after_one_before, 1'b1);
    check("random run masks grants with below held", masked_below > masked_below_before, 1'b1);
    check("cmpclk pulses timed", cmpclk_pulses_timed > 1000, 1'b1);
    $display("random run: %0d cycles, %0d pgood drops, %0d resets", RANDOM_CYCLES, pgood_drops,
             random_resets);
    $display("whole run: %0d grants, %0d back to back (%0d after a skip of one)", grants,
             back_to_back, back_to_back_after_one);
    $display("skips of 0/1/2/3 cycles: %0d/%0d/%0d/%0d; %0d grants masked with below held",
             skips_of[0], skips_of[1], skips_of[2], skips_of[3], masked_below);
    $display("resets in a skipped low phase %0d, in a high phase %0d, in a grant pulse %0d",
             resets_in_skipped_low, resets_in_high, resets_in_grant);
    $display("skipped cycles: %0d; cmpclk pulses timed: %0d", skipped_total,
             cmpclk_pulses_timed);

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
