// ds_ctrl: Dasher-Step controller, grant path (first step of the architecture).
//
//   clk    system clock, 10 MHz; one pump = phi1 while clk is high
//   rst_n  active-low reset, asynchronous assert, released on a clk rising edge
//   below  comparator decision (fb < vref); its SR latch sets it shortly after the clk
//          falling edge and holds it for the rest of the cycle
//   gclk   clk AND grant, glitch-free; high for one clk-high phase per granted pump
//
// grant = below AND NOT reset. The clock gate's latch is transparent while clk is low, so it
// takes `below` after the comparator has decided, and it holds while clk is high, so gclk
// can only open or close together with clk. In synthesis the gate is the kit's integrated
// clock gate sg13g2_lgcp_1 (Liberty: clock_gating_integrated_cell "latch_posedge").
// Cells after synthesis: two sg13g2_dfrbpq_1 (synchroniser), one sg13g2_and2_1, one
// sg13g2_lgcp_1, one sg13g2_tiehi. blk_ctrl_gate at typical, 10 MHz: 0.61 uW with no grant,
// 0.89 uW with a grant every cycle (budget 2 uW).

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
