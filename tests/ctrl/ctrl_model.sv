// Cycle-level reference of ds_ctrl, kept as counts rather than the RTL's state code. A cycle
// runs from a clk falling edge, where the comparator decides unless the cycle is skipped, to the
// rising edge where its grant is decided. The bench calls rise() at every clk rising edge with
// the decision then held, fall() at every falling edge, and set_reset() whenever it moves rst_n.
module ctrl_model;

  localparam int SYNC_EDGES = 2;     // rising edges after release before decisions count
  localparam int PG_RUN = 8;         // `below` decisions in a row that clear pgood
  localparam int K_MAX = 3;          // cycles skipped after a pump at most

  bit in_reset = 1'b1;
  int edges_since_release = 0;
  bit running = 1'b0;

  // skip rule
  int k = 0;                         // cycles to skip after the next pump
  int s = 0;                         // cycles still to skip
  bit first = 1'b1;                  // the next sampled cycle is the first after a skip

  // power good
  bit started = 1'b0;                // an `above` decision seen since reset
  int below_count = 0;               // `below` decisions in a row, up to PG_RUN
  bit pgood = 1'b0;

  // the cycle that ended at the last rising edge
  bit decided = 1'b0;                // it was sampled and its decision counted
  bit grant = 1'b0;                  // one gclk pulse in the clk-high phase after the decision

  bit skip_planned = 1'b0;           // skip the next clk-low phase, as decided at the rising edge
  bit skip_low = 1'b0;               // the clk-low phase under way is skipped

  // Asserting reset clears the state at once, but for the skip count: that clears at the
  // first rising edge in reset, so a skip planned at the edge before keeps cmpclk high through
  // the low phase after it. A gclk pulse under way completes.
  task automatic set_reset(input bit asserted);
    in_reset = asserted;
    edges_since_release = 0;
    if (asserted) begin
      running = 1'b0;
      k = 0;
      first = 1'b1;
      started = 1'b0;
      below_count = 0;
      pgood = 1'b0;
      decided = 1'b0;
    end
  endtask

  task automatic rise(input bit below);
    running = !in_reset && edges_since_release >= SYNC_EDGES;
    decided = 1'b0;
    grant = 1'b0;

    if (!running) begin
      s = 0;
    end else begin
      if (s > 0) begin
        // skipped: no decision, and the grant is masked whatever the latch holds
        s--;
        if (s == 0) first = 1'b1;
      end else begin
        decided = 1'b1;
        if (below) begin
          grant = 1'b1;
          s = k;
          if (first && k > 0) k--;
          first = (s == 0);
          if (below_count < PG_RUN) below_count++;
        end else begin
          if (first) begin
            if (k < K_MAX) k++;
            first = 1'b0;
          end
          started = 1'b1;
          below_count = 0;
        end
      end
      pgood = started && below_count < PG_RUN;
    end

    skip_planned = running && s > 0;

    if (!in_reset && edges_since_release < SYNC_EDGES) edges_since_release++;
  endtask

  task automatic fall();
    skip_low = skip_planned;
  endtask

endmodule
