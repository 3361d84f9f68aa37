//------------------------------------------------------------------------------
// alkif_cal_cosim.v   Vector ports of alkif_cal for d_cosim
//------------------------------------------------------------------------------

// vlnggen orders scalar ports its own way, so the bridge sees one input
// vector {leak_cfg, weight_cfg, spike, rst_n, clk} and one output vector
// {leak, weight, fail, done, cal, code}.
module alkif_cal_cosim (
  input  wire [7:0]  din,
  output wire [13:0] dout
);

  alkif_cal u_cal (
    .clk        (din[0]),
    .rst_n      (din[1]),
    .spike      (din[2]),
    .weight_cfg (din[4:3]),
    .leak_cfg   (din[7:5]),
    .code       (dout[5:0]),
    .cal        (dout[6]),
    .done       (dout[7]),
    .fail       (dout[8]),
    .weight     (dout[10:9]),
    .leak       (dout[13:11])
  );

endmodule
