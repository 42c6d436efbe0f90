// ds_ctrl: grant path of the Dasher-Step controller
// grant = below AND NOT reset. The clock gate's latch is open while clk is low, so it takes
// `below` after the comparator has decided and holds while clk is high: gclk opens and closes
// only with clk. In synthesis the gate is the kit's sg13g2_lgcp_1.

module ds_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic below,
    output logic gclk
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
