// ds_ctrl: grant path and power-good flag of the Dasher-Step controller
// grant = below AND NOT reset. The clock gate's latch is open while clk is low, so it takes
// `below` after the comparator has decided and holds while clk is high: gclk opens and closes
// only with clk. In synthesis the gates are the kit's sg13g2_lgcp_1.

module ds_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic below,
    output logic gclk,
    output logic pgood
);

  // Reset synchroniser: both flops clear at once when rst_n falls, and `run` rises on the
  // second clk rising edge after rst_n rises, so release never lands inside a clk-low phase
  // in which the gate latch is open.
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  logic run;
  assign run = rst_sync[1];

  logic grant;
  assign grant = below & run;

  ds_clkgate u_gate (
      .clk (clk),
      .en  (grant),
      .gclk(gclk)
  );

  // power-good flag
  // pgood rises at the first `above` decision after reset and falls at the 32nd `below` in a
  // row. The flag's clock runs only while a count is in progress or the flag is low, so idle
  // cycles with pgood high clock nothing but the grant gate. The `pgood` term keeps the gate
  // open after reset: without it a first `above` would never clock the flag high.
  logic [4:0] below_run;
  logic       pg_en, pg_clk;
  assign pg_en = run & (below | (below_run != 5'd0) | !pgood);

  ds_clkgate u_pg_gate (
      .clk (clk),
      .en  (pg_en),
      .gclk(pg_clk)
  );

  always_ff @(posedge pg_clk or negedge rst_n) begin
    if (!rst_n) begin
      below_run <= 5'd0;
      pgood     <= 1'b0;
    end else if (!below) begin
      below_run <= 5'd0;
      pgood     <= 1'b1;
    end else if (pgood) begin
      if (below_run == 5'd31) begin
        below_run <= 5'd0;
        pgood     <= 1'b0;
      end else begin
        below_run <= below_run + 5'd1;
      end
    end
  end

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
/* verilator lint_on DECLFILENAME */
