//------------------------------------------------------------------------------
// alkif_cal_reset_tb.sv   Calibration logic outputs from an unknown start
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module alkif_cal_reset_tb;

  // Every input starts unknown. The mode inputs stay unknown throughout, so
  // the modes must come from their defaults until DONE.
  logic       clk;
  logic       rst_n;
  logic       spike;
  logic [1:0] weight_cfg;
  logic [2:0] leak_cfg;
  wire  [5:0] code;
  wire        cal;
  wire        done;
  wire        fail;
  wire  [1:0] weight;
  wire  [2:0] leak;

  alkif_cal dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .spike      (spike),
    .weight_cfg (weight_cfg),
    .leak_cfg   (leak_cfg),
    .code       (code),
    .cal        (cal),
    .done       (done),
    .fail       (fail),
    .weight     (weight),
    .leak       (leak)
  );

  wire [13:0] outputs = {leak, weight, fail, done, cal, code};
  int        unknown_outputs = 0;

  // x and z both count
  task automatic count_unknown(input string when);
    int count;
    count = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
    unknown_outputs += count;
    $display("%-34s %0d of %0d output bits unknown (%b)", when, count, $bits(outputs), outputs);
  endtask

  // Clock and spike start once reset is asserted
  bit running = 1'b0;

  always begin
    wait (running);
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  always begin
    wait (running);
    spike = 1'b0;
    forever begin
      #36.3 spike = 1'b1;
      #0.5  spike = 1'b0;
    end
  end

  initial begin
    #3;
    rst_n = 1'b0;
    #1;
    count_unknown("reset asserted, clock unknown");

    #2;
    running = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    count_unknown("four clocks into reset");

    @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #1;
    count_unknown("twenty clocks after release");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
