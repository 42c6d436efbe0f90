// ds_ctrl: grant, comparator clock and power-good flag of the Dasher-Step controller

module ds_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic below,
    output logic gclk,
    output logic pgood,
    output logic cmpclk
);

  // Every cycle is sampled. A skipped decision saves the comparator's 0.08-0.38 pJ, but the
  // cells that count the skips cost about as much in every cycle they run, and a skip lets
  // VOUT fall further below the trip before the next sample, so that two pumps can follow
  // each other. Sampled every cycle, VOUT is at most one cycle's droop below the trip when a
  // pump is granted, and the pump's phase-1 half-step, which the next sample sees, is larger
  // than that droop up to about 60 uA: one pump per crossing until the stage is near full load.
  //
  // Only the grant's clock gate and the comparator clock's buffer are clocked in every cycle;
  // PGOOD's count is clocked by the grant. Two OR gates whose outputs stay high once the
  // controller runs see clk at an input.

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

  // grant
  ds_clkgate u_gate (
      .clk (clk),
      .en  (below & run),
      .gclk(gclk)
  );

  // below run
  // The gclk pulses (one a grant), held clear while `below` is low, so it counts the `below`
  // decisions in a row; an `above` clears it within the low phase, and the next `below` lets
  // it go about 45 ns before the edge that it counts.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [3:0] below_run;  // only the last stage is read; the others count
  /* verilator lint_on UNUSEDSIGNAL */
  ds_run_counter u_below (
      .clk  (gclk),
      .clr_n(run & below),
      .q    (below_run)
  );

  // power good
  // started sets at the first rising edge after reset that sees `above`. Its clock, clk OR
  // started, stays high from then on, so the flop is clocked no more; started rises just after
  // the edge, while clk is high, so the OR makes no short pulse.
  logic started, started_clk;
  ds_clkor u_started_clk (
      .clk (clk),
      .hold(started),
      .oclk(started_clk)
  );
  always_ff @(posedge started_clk or negedge run) begin
    if (!run) started <= 1'b0;
    else      started <= started | !below;
  end
  assign pgood = started & !below_run[3];

  // comparator clock
  // The buffer drives the pin and the comparator's clock input, about 35 fF, so that the
  // comparator's edges do not depend on the wire that brings clk.
`ifdef SYNTHESIS
  sg13g2_buf_1 u_cmp (
      .X(cmpclk),
      .A(clk)
  );
`else
  assign cmpclk = clk;
`endif

endmodule

/* verilator lint_off DECLFILENAME */
// ds_run_counter: a ripple counter of clk's rising edges, held clear while clr_n is low. Each
// stage's output clocks the next, so q[0] is clocked every edge, q[1] every second, q[2] every
// fourth; q[3] sets at the eighth edge and stays while q[2:0] go on counting.
module ds_run_counter (
    input  logic       clk,
    input  logic       clr_n,
    output logic [3:0] q
);
  logic q0, q1, q2, q3;
  always_ff @(posedge clk or negedge clr_n) begin
    if (!clr_n) q0 <= 1'b0;
    else        q0 <= !q0;
  end
  always_ff @(negedge q0 or negedge clr_n) begin
    if (!clr_n) q1 <= 1'b0;
    else        q1 <= !q1;
  end
  always_ff @(negedge q1 or negedge clr_n) begin
    if (!clr_n) q2 <= 1'b0;
    else        q2 <= !q2;
  end
  always_ff @(negedge q2 or negedge clr_n) begin
    if (!clr_n) q3 <= 1'b0;
    else        q3 <= 1'b1;
  end
  assign q = {q3, q2, q1, q0};
endmodule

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
