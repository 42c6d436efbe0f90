// ds_ctrl_cosim: wrapper of ds_ctrl for ngspice d_cosim through Verilator (ngspice vlnggen).
// vlnggen orders a module's ports its own way, so the wrapper has one input vector and one
// output vector. The d_cosim shim maps the first entry of an instance's list to the vector's
// most significant bit, so the ngspice instance lists [below rst_n clk] and
// [cmpclk pgood gclk].
//
//   din[2] = below, din[1] = rst_n, din[0] = clk
//   dout[2] = cmpclk, dout[1] = pgood, dout[0] = gclk
module ds_ctrl_cosim (
    input  logic [2:0] din,
    output logic [2:0] dout
);
  ds_ctrl u_ctrl (
      .clk   (din[0]),
      .rst_n (din[1]),
      .below (din[2]),
      .gclk  (dout[0]),
      .pgood (dout[1]),
      .cmpclk(dout[2])
  );
endmodule
