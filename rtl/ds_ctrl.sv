// ds_ctrl: grant, comparator clock and power-good flag of the Dasher-Step controller

module ds_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic below,
    output logic gclk,
    output logic pgood,
    output logic cmpclk
);

  // `above` decisions in a row before sampling thins out to one cycle in four; the longest
  // run at 40 uA is 6 (reg, fast, 0.45 V, 10 us), so 40 uA is sampled every cycle.
  // `below` decisions in a row that clear pgood: the longest run in regulation at 40 uA is 3
  // (main bench, slow, 0.60 V, 10 us). Both are 8, the ripple counters' fourth bit.

  // Reset synchroniser: both flops clear at once when rst_n falls, and `run` rises on the
  // second rising edge of clk after rst_n rises. The first flop takes rst_n, which is high
  // whenever the flop is out of reset, in place of a tie cell. Once run is high the flops
  // hold still: their clock, clk OR run, stays high, which saves their clock power in every
  // cycle. run rises just after a rising edge, so it cuts no pulse short.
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

  // above run
  // The rising edges of clk since the last `below`, held clear while `below` is; a skipped
  // cycle holds `above` and so counts. Only its first stage is clocked every cycle, and once
  // the fourth stage has set, the third and fourth are clocked no more (the skip pattern reads
  // the first two): in a long above run two flops toggle, not four.
  logic [3:0] above;
  ds_run_counter #(
      .SATURATE(1)
  ) u_above (
      .clk  (clk),
      .clr_n(run & !below),
      .q    (above)
  );

  // below run
  // The gclk pulses (one a grant), held clear from the first edge of an above run on, so it
  // counts the `below` decisions in a row. The clear falls at that edge, as the model's flag
  // rises; a ripple of the above counter can release it for a moment, but gclk has no edge then.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [3:0] below_run;  // only the last stage is read; the others count
  /* verilator lint_on UNUSEDSIGNAL */
  ds_run_counter #(
      .SATURATE(0)
  ) u_below (
      .clk  (gclk),
      .clr_n(run & (above == 4'd0)),
      .q    (below_run)
  );

  // power good
  // started sets at the first edge of the first above run after reset. When below_run[3] clears,
  // started is already high or rises with it, so the AND never glitches low. Its clock is
  // above[0] OR started: it rises once, and from then on stays high, so the flop is not clocked
  // in every second cycle of an above run; above[0] rises and started follows while the clock
  // is high, so the OR makes no short pulse.
  logic started, started_clk;
  ds_clkor u_started_clk (
      .clk (above[0]),
      .hold(started),
      .oclk(started_clk)
  );
  always_ff @(posedge started_clk or negedge run) begin
    if (!run) started <= 1'b0;
    else      started <= 1'b1;
  end
  assign pgood = started & !below_run[3];

  // comparator clock
  // after eight `above`: skip, skip, skip, sample, skip, ... (sampled at above[1:0] = 3)
  logic skip;
  assign skip = above[3] & !(above[1] & above[0]);

  ds_cmpgate u_cmpgate (
      .clk   (clk),
      .skip  (skip),
      .cmpclk(cmpclk)
  );

endmodule

/* verilator lint_off DECLFILENAME */
// ds_run_counter: a ripple counter of clk's rising edges, held clear while clr_n is low. Each
// stage's output clocks the next, so q[0] is clocked every edge, q[1] every second, q[2] every
// fourth; q[3] sets at the eighth edge and stays while q[1:0] go on counting. With SATURATE,
// q[2] stops there too: its clock, !q1 OR q3, is high when q3 rises (q1 has just fallen) and
// stays high, so q[2] and q[3] hold still. The lint's rule against a net that is both data
// and clock is off for that reason.
module ds_run_counter #(
    parameter bit SATURATE = 1'b0
) (
    input  logic       clk,
    input  logic       clr_n,
    output logic [3:0] q
);
  /* verilator lint_off SYNCASYNCNET */
  logic q0, q1, q2, q3, q2_clk_n;
  if (SATURATE) begin : g_sat
    // q2_clk_n = q1 AND NOT q3: q2 toggles on its falling edge, as on q1's
    assign q2_clk_n = q1 & !q3;
  end else begin : g_free
    assign q2_clk_n = q1;
  end
  always_ff @(posedge clk or negedge clr_n) begin
    if (!clr_n) q0 <= 1'b0;
    else        q0 <= !q0;
  end
  always_ff @(negedge q0 or negedge clr_n) begin
    if (!clr_n) q1 <= 1'b0;
    else        q1 <= !q1;
  end
  always_ff @(negedge q2_clk_n or negedge clr_n) begin
    if (!clr_n) q2 <= 1'b0;
    else        q2 <= !q2;
  end
  always_ff @(negedge q2 or negedge clr_n) begin
    if (!clr_n) q3 <= 1'b0;
    else        q3 <= 1'b1;
  end
  /* verilator lint_on SYNCASYNCNET */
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

// ds_cmpgate: cmpclk = clk OR (skip latched while clk is high). skip moves only after a
// rising edge, while clk holds cmpclk high, so cmpclk falls with clk or stays high through the
// whole low phase. A buffer drives the pin and the comparator's clock input.
module ds_cmpgate (
    input  logic clk,
    input  logic skip,
    output logic cmpclk
);
  logic skip_q, held;
`ifdef SYNTHESIS
  sg13g2_dlhq_1 u_latch (
      .Q   (skip_q),
      .D   (skip),
      .GATE(clk)
  );
  sg13g2_buf_1 u_pin (
      .X(cmpclk),
      .A(held)
  );
`else
  always_latch begin
    if (clk) skip_q = skip;
  end
  assign cmpclk = held;
`endif
  ds_clkor u_or (
      .clk (clk),
      .hold(skip_q),
      .oclk(held)
  );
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
