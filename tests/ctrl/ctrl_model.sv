// Cycle-level reference of ds_ctrl, kept as run lengths rather than the RTL's state code. The
// bench calls rise() at every clk rising edge with the decision then held, fall() at every
// falling edge, and set_reset() whenever it moves rst_n.
module ctrl_model;

  localparam int SYNC_EDGES = 2;     // rising edges after release before decisions count
  localparam int PG_RUN = 8;         // `below` decisions in a row that clear pgood
  localparam int ABOVE_RUN = 8;      // `above` decisions in a row before sampling thins out
  localparam int SPARSE_PERIOD = 4;  // sparse sampling: three cycles skipped, one sampled

  bit in_reset = 1'b1;
  int edges_since_release = 0;
  bit running = 1'b0;
  int below_streak = 0;              // counted only while pgood is high
  int above_streak = 0;              // a skipped cycle holds `above`, so it counts too
  bit pgood = 1'b0;
  bit grant = 1'b0;                  // one gclk pulse in the clk-high phase after the decision
  bit skip_planned = 1'b0;           // skip the next clk-low phase, as decided at the rising edge
  bit skip_low = 1'b0;               // the clk-low phase under way is skipped

  // Asserting reset clears the flag and the plan at once. A clk-low phase already under way
  // keeps its state, since the skip latch is shut then; a gclk pulse under way completes.
  task automatic set_reset(input bit asserted);
    in_reset = asserted;
    edges_since_release = 0;
    if (asserted) begin
      running = 1'b0;
      below_streak = 0;
      above_streak = 0;
      pgood = 1'b0;
      skip_planned = 1'b0;
    end
  endtask

  task automatic rise(input bit below);
    running = !in_reset && edges_since_release >= SYNC_EDGES;
    grant = running && below;

    if (running) begin
      if (below) begin
        above_streak = 0;
        if (pgood) begin
          below_streak++;
          if (below_streak == PG_RUN) begin
            pgood = 1'b0;
            below_streak = 0;
          end
        end
      end else begin
        pgood = 1'b1;
        below_streak = 0;
        above_streak++;
      end
    end

    // after ABOVE_RUN `above` in a row: skip, skip, skip, sample, skip, ...
    skip_planned = running && above_streak >= ABOVE_RUN &&
                   (above_streak - ABOVE_RUN) % SPARSE_PERIOD != SPARSE_PERIOD - 1;

    if (!in_reset && edges_since_release < SYNC_EDGES) edges_since_release++;
  endtask

  task automatic fall();
    skip_low = skip_planned;
  endtask

endmodule
