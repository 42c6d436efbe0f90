// Cycle-level reference of ds_ctrl. The bench calls decide() at every clk rising edge with the
// decision then held, and set_reset() whenever it moves rst_n.
module ctrl_model;

  localparam int SYNC_EDGES = 2;     // rising edges after release before decisions count
  localparam int PGOOD_DROP = 32;    // `below` decisions in a row that clear pgood

  bit in_reset = 1'b1;
  int edges_since_release = 0;
  int below_streak = 0;
  bit pgood = 1'b0;
  bit grant = 1'b0;                  // one gclk pulse in the clk-high phase after the decision

  // Asserting reset leaves a gclk pulse already under way: the gate holds while clk is high.
  task automatic set_reset(input bit asserted);
    in_reset = asserted;
    edges_since_release = 0;
    if (asserted) begin
      below_streak = 0;
      pgood = 1'b0;
    end
  endtask

  task automatic decide(input bit below);
    bit running;
    running = !in_reset && edges_since_release >= SYNC_EDGES;
    grant = running && below;

    // pgood counts a run of `below` only while it is high
    if (running) begin
      if (!below) begin
        pgood = 1'b1;
        below_streak = 0;
      end else if (pgood) begin
        below_streak++;
        if (below_streak == PGOOD_DROP) begin
          pgood = 1'b0;
          below_streak = 0;
        end
      end
    end

    if (!in_reset && edges_since_release < SYNC_EDGES) edges_since_release++;
  endtask

endmodule
