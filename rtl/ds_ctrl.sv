// ds_ctrl: grant, comparator clock and power-good flag of the Dasher-Step controller

module ds_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic below,
    output logic gclk,
    output logic pgood,
    output logic cmpclk
);

  // After each pump the next k cycles are skipped: the comparator is held in reset and the
  // grant is masked, since its latch still holds the `below` that granted the pump. k (0 to 3)
  // rises when the first sample after the skip reads `above` and falls when it reads `below`,
  // so the skip follows the load: about three cycles at light load, none near full load.
  //
  // One pump per crossing: the sample right after a pump sees only the pump's phase-1
  // half-step. A pump granted by the first sample after a skip loads the skip with k as it
  // stood before that sample lowered it, so the cycle after it is skipped too, unless k was
  // already zero: only a `below` at the first sample after each of the last skips brings it
  // there, when one pump every two cycles or fewer is too little for the load, and k = 0
  // lets the stage pump every cycle.
  //
  // A reset ends the skip at the next rising edge, not at once, so that a skipped low phase is
  // never cut short.
  //
  // PGOOD falls at the eighth `below` decision in a row and rises at the next `above`. Skipped
  // cycles take no decision, so they neither count nor break a run.

  // Reset synchroniser: both flops clear at once when rst_n falls, and `run` rises on the
  // second rising edge of clk after rst_n rises. The first flop takes rst_n, which is high
  // whenever the flop is out of reset, in place of a tie cell. Once run is high the flops
  // hold still: their clock, clk OR run, stays high. run rises just after a rising edge, so it
  // cuts no pulse short.
  logic [1:0] rst_sync;
  logic       run, sync_clk;
  ds_clkor u_sync_clk (
      .clk (clk),
      .hold(run),
      .oclk(sync_clk)
  );
  always_ff @(posedge sync_clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], rst_n};
  end
  assign run = rst_sync[1];

  // clocks
  // Only the step clock's gate sees every clk edge. step pulses in a cycle that grants, in a
  // skipped cycle and in the first sample after a skip, and on every edge in reset, where it
  // clears the skip count. event pulses in a cycle that grants or in a first sample that reads
  // `above`: at most twice a pump. gclk pulses in a cycle that grants.
  logic [1:0] skip_left;
  logic       skip, seen, first;
  logic       step_clk, event_clk;
  assign skip  = |skip_left;
  assign first = !seen;

  ds_clkgate u_step (
      .clk (clk),
      .en  (!run | skip | below | first),
      .gclk(step_clk)
  );
  ds_clkgate u_event (
      .clk (step_clk),
      .en  (run & !skip),
      .gclk(event_clk)
  );
  ds_clkgate u_grant (
      .clk (step_clk),
      .en  (run & below & !skip),
      .gclk(gclk)
  );

  // skip count
  // Loaded with k at a grant and counted down on step_clk, which runs on clk while the skip
  // lasts, never on the grant that the skip masks. It has no asynchronous clear: it changes
  // only at a rising edge, while clk holds cmpclk high, so a reset that lands in a skipped low
  // phase leaves that phase whole. In reset step_clk is clk and the count clears at the next
  // edge. It is read at the edge before event_clk's, so it loads the k of before the update.
  // run clears the count here at a clock edge and the other registers at once, so the lint's
  // rule against a net used both ways is off for it.
  /* verilator lint_off SYNCASYNCNET */
  logic [1:0] k;
  always_ff @(posedge step_clk) begin
    if (!run)      skip_left <= 2'd0;
    else if (skip) skip_left <= skip_left - 2'd1;
    else if (below) skip_left <= k;
    else           skip_left <= 2'd0;
  end

  // skip length, first-sample flag, below run and flag
  // Clocked only on event_clk: a grant (below) or the first sample's `above`.
  logic [2:0] below_run;
  always_ff @(posedge event_clk or negedge run) begin
    if (!run) begin
      k         <= 2'd0;
      seen      <= 1'b0;
      below_run <= 3'd0;
      pgood     <= 1'b0;
    end else if (below) begin
      if (first && k != 2'd0) k <= k - 2'd1;
      seen      <= 1'b0;
      below_run <= below_run + 3'd1;
      if (below_run == 3'd7) pgood <= 1'b0;
    end else begin
      if (k != 2'd3) k <= k + 2'd1;
      seen      <= 1'b1;
      below_run <= 3'd0;
      pgood     <= 1'b1;
    end
  end
  /* verilator lint_on SYNCASYNCNET */

  // comparator clock
  // cmpclk = clk OR skip. skip moves only just after a rising edge, while clk is high, so
  // cmpclk falls with clk or stays high through the whole low phase. A buffer drives the pin
  // and the comparator's clock input.
  logic held;
  ds_clkor u_cmp (
      .clk (clk),
      .hold(skip),
      .oclk(held)
  );
`ifdef SYNTHESIS
  sg13g2_buf_1 u_pin (
      .X(cmpclk),
      .A(held)
  );
`else
  assign cmpclk = held;
`endif

endmodule

/* verilator lint_off DECLFILENAME */
// ds_clkgate: latch-based clock gate, gclk = clk AND (en latched while clk is low).
module ds_clkgate (
    input  logic clk,
    input  logic en,
    output logic gclk
);
`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_lgcp (
      .GCLK(gclk),
      .CLK (clk),
      .GATE(en)
  );
`else
  logic en_q;
  always_latch begin
    if (!clk) en_q = en;
  end
  assign gclk = clk & en_q;
`endif
endmodule

// ds_clkor: oclk = clk OR hold, a clock held high while hold is; hold must move only while
// clk is high.
module ds_clkor (
    input  logic clk,
    input  logic hold,
    output logic oclk
);
`ifdef SYNTHESIS
  sg13g2_or2_1 u_or (
      .X(oclk),
      .A(clk),
      .B(hold)
  );
`else
  assign oclk = clk | hold;
`endif
endmodule
/* verilator lint_on DECLFILENAME */
