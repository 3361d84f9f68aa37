//------------------------------------------------------------------------------
// alkif_cal_cosim.v   Vector ports of alkif_cal for d_cosim
//------------------------------------------------------------------------------

// vlnggen orders scalar ports its own way, so the bridge sees one input
// vector {spike, rst_n, clk} and one output vector {fail, done, cal, code}.
module alkif_cal_cosim (
  input  wire [2:0] din,
  output wire [8:0] dout
);

  alkif_cal u_cal (
    .clk   (din[0]),
    .rst_n (din[1]),
    .spike (din[2]),
    .code  (dout[5:0]),
    .cal   (dout[6]),
    .done  (dout[7]),
    .fail  (dout[8])
  );

endmodule
