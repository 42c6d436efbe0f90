// Cycle-level reference of ds_ctrl, kept as counts rather than the RTL's flops. A cycle runs
// from a clk falling edge, where the comparator decides, to the rising edge where its grant is
// decided. The bench calls rise() at every clk rising edge with the decision then held, fall()
// at every falling edge, and set_reset() whenever it moves rst_n.
module ctrl_model;

  localparam int SYNC_EDGES = 2;     // rising edges after release before decisions count
  localparam int PG_RUN = 8;         // `below` decisions in a row that clear pgood

  bit in_reset = 1'b1;
  int edges_since_release = 0;
  bit running = 1'b0;                // decisions count from this rising edge on
  bit clk_high = 1'b0;

  // power good
  bit started = 1'b0;                // an `above` decision seen since reset
  int below_count = 0;               // `below` decisions in a row, up to PG_RUN
  bit pgood = 1'b0;                  // as from the rising edge

  // the cycle that ended at the last rising edge
  bit grant = 1'b0;                  // one gclk pulse in the clk-high phase after the decision

  // Asserting reset clears the state at once; a gclk pulse under way completes.
  task automatic set_reset(input bit asserted);
    in_reset = asserted;
    edges_since_release = 0;
    if (asserted) begin
      running = 1'b0;
      started = 1'b0;
      below_count = 0;
      pgood = 1'b0;
    end
  endtask

  task automatic rise(input bit below);
    clk_high = 1'b1;
    running = !in_reset && edges_since_release >= SYNC_EDGES;
    grant = running && below;
    if (running) begin
      if (below) begin
        if (below_count < PG_RUN) below_count++;
      end else begin
        started = 1'b1;
        below_count = 0;
      end
    end
    pgood = started && below_count < PG_RUN;
    if (!in_reset && edges_since_release < SYNC_EDGES) edges_since_release++;
  endtask

  task automatic fall();
    clk_high = 1'b0;
  endtask

  // outputs as the pins show them
  function automatic bit gclk();
    return grant && clk_high;
  endfunction

  function automatic bit cmpclk();
    return clk_high;
  endfunction

  // pgood once the comparator has decided `below` in the clk-low phase: an `above` clears the
  // count at once, so a pgood held low by the count rises before the next edge
  function automatic bit pgood_decided(input bit below);
    return started && (!below || below_count < PG_RUN);
  endfunction

endmodule
