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
  // A ripple counter of the rising edges of clk since the last `below`, held clear while
  // `below` is; a skipped cycle holds `above` and so counts. Only a0 is clocked every cycle,
  // a1 every second, a2 every fourth; a3 sets at the eighth edge and stays, while a1, a0 go on
  // counting the sparse loop. Each stage's output clocks the next one (a ripple counter), so
  // the lint's rule against a net that is both data and clock is off here.
  /* verilator lint_off SYNCASYNCNET */
  logic a0, a1, a2, a3;
  logic above_clr_n;
  assign above_clr_n = run & !below;

  always_ff @(posedge clk or negedge above_clr_n) begin
    if (!above_clr_n) a0 <= 1'b0;
    else              a0 <= !a0;
  end
  always_ff @(negedge a0 or negedge above_clr_n) begin
    if (!above_clr_n) a1 <= 1'b0;
    else              a1 <= !a1;
  end
  always_ff @(negedge a1 or negedge above_clr_n) begin
    if (!above_clr_n) a2 <= 1'b0;
    else              a2 <= !a2;
  end
  always_ff @(negedge a2 or negedge above_clr_n) begin
    if (!above_clr_n) a3 <= 1'b0;
    else              a3 <= 1'b1;
  end

  // below run
  // The same counter on gclk, one edge a grant, held clear from the first edge of an above run
  // on, so it counts the `below` decisions in a row; b3 sets at the eighth. The clear falls at
  // that edge, as the model's flag rises; a ripple of the above counter can release it for a
  // moment, but gclk has no edge then.
  logic b0, b1, b2, b3;
  logic below_clr_n;
  assign below_clr_n = run & !(a0 | a1 | a2 | a3);

  always_ff @(posedge gclk or negedge below_clr_n) begin
    if (!below_clr_n) b0 <= 1'b0;
    else              b0 <= !b0;
  end
  always_ff @(negedge b0 or negedge below_clr_n) begin
    if (!below_clr_n) b1 <= 1'b0;
    else              b1 <= !b1;
  end
  always_ff @(negedge b1 or negedge below_clr_n) begin
    if (!below_clr_n) b2 <= 1'b0;
    else              b2 <= !b2;
  end
  always_ff @(negedge b2 or negedge below_clr_n) begin
    if (!below_clr_n) b3 <= 1'b0;
    else              b3 <= 1'b1;
  end

  // power good
  // started sets at the first edge of the first above run after reset. When b3 clears,
  // started is already high or rises with it, so the AND never glitches low.
  logic started;
  always_ff @(posedge a0 or negedge run) begin
    if (!run) started <= 1'b0;
    else      started <= 1'b1;
  end
  /* verilator lint_on SYNCASYNCNET */
  assign pgood = started & !b3;

  // comparator clock
  // after eight `above`: skip, skip, skip, sample, skip, ... (sampled at a1, a0 = 1, 1)
  logic skip;
  assign skip = a3 & !(a1 & a0);

  ds_cmpgate u_cmpgate (
      .clk   (clk),
      .skip  (skip),
      .cmpclk(cmpclk)
  );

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
