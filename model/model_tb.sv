//------------------------------------------------------------------------------
// model_tb.sv   Model rate, calibration and transfer curve
//------------------------------------------------------------------------------

`timescale 1ns/1ps

module model_tb;

  // Icarus 13 takes a string parameter override only as a literal, so the
  // files are named here and the bench runs in the folder that holds them.
  localparam string TRANSFER     = "model_transfer.txt";
  localparam int    POINTS       = 31;
  localparam real   LOW_CURRENT  = 30.0e-9;
  localparam real   HIGH_CURRENT = 10.0e-6;
  localparam real   CAL_CURRENT  = 2.0e-6;
  localparam int    SKIPPED      = 2;       // periods after a change
  localparam int    PERIODS      = 4;
  localparam real   AGREE        = 1.0e-4;  // measured against the period equation

  //----------------------------------------------------------------------------
  // Model and calibration logic
  //----------------------------------------------------------------------------

  logic       clk;
  logic       rst_n;
  logic       spike;
  logic [5:0] cal_code;
  logic       cal;
  logic       done;
  logic       fail;
  logic [1:0] weight_cfg;
  logic [2:0] leak_cfg;
  logic [1:0] weight;
  logic [2:0] leak;

  real        pixel;
  real        i_in;
  logic       held;
  logic [5:0] held_code;
  logic [5:0] code;

  assign i_in = cal ? CAL_CURRENT : pixel;
  assign code = held ? held_code : cal_code;

  alkif_neuron_model #(.PARAMETERS("parameters.txt")) neuron (
    .i_in       (i_in),
    .gain_error (0.0),
    .code       (code),
    .weight     (weight),
    .leak       (leak),
    .spike      (spike)
  );

  // The modes reach the model through the logic, as they reach the neuron
  alkif_cal calibration (
    .clk        (clk),
    .rst_n      (rst_n),
    .spike      (spike),
    .weight_cfg (weight_cfg),
    .leak_cfg   (leak_cfg),
    .code       (cal_code),
    .cal        (cal),
    .done       (done),
    .fail       (fail),
    .weight     (weight),
    .leak       (leak)
  );

  // 100 MHz until calibration is done
  initial begin
    clk = 1'b0;
    while (done !== 1'b1) #5 clk = ~clk;
  end

  //----------------------------------------------------------------------------
  // Rate over settled periods
  //----------------------------------------------------------------------------

  real measured;

  task automatic measure(input real current, input logic [5:0] trim_code, output real rate);
    realtime start;
    realtime elapsed;
    realtime timeout;
    real     expected;

    pixel     = current;
    held_code = trim_code;
    #1;
    if (!neuron.fires(current, int'(trim_code))) begin
      rate = 0.0;
      return;
    end
    expected  = 1.0 / neuron.period_s(current, int'(trim_code));
    timeout   = (SKIPPED + PERIODS + 2) / expected * 1.0e9;

    fork
      begin
        repeat (SKIPPED) @(posedge spike);
        start = $realtime;
        repeat (PERIODS) @(posedge spike);
        elapsed  = $realtime - start;
        measured = PERIODS / (elapsed * 1.0e-9);
      end
      begin
        /* verilator lint_off ZERODLY */
        #(timeout);
        /* verilator lint_on ZERODLY */
        $fatal(1, "model_tb: fewer than %0d spikes at %g A, code %0d", SKIPPED + PERIODS, current, trim_code);
      end
    join_any
    disable fork;
    rate = measured;

    if (rate / expected - 1.0 > AGREE || expected / rate - 1.0 > AGREE)
      $fatal(1, "model_tb: rate %g Hz at %g A, code %0d, against %g Hz from the period equation",
             rate, current, trim_code, expected);
  endtask

  //----------------------------------------------------------------------------
  // Runs
  //----------------------------------------------------------------------------

  // The modes asked for, which the logic passes on once DONE is up
  task automatic set_modes(input logic [1:0] weight_code, input logic [2:0] leak_code);
    weight_cfg = weight_code;
    leak_cfg   = leak_code;
    #1;
  endtask

  initial begin
    int      file;
    real     current;
    real     rate_untrimmed;
    real     rate_trimmed;
    real     rate_half;
    real     rate_three_halves;
    real     rate_double;
    real     rate_leak;
    logic [5:0] trimmed;

    rst_n     = 1'b0;
    held      = 1'b1;
    held_code = 6'd32;
    pixel     = 1.0e-6;

    // 1 uA, code 32, and with WEIGHT 11 and LEAK 111 asked for, which reach
    // the model only after DONE
    set_modes(2'b11, 3'b111);
    measure(1.0e-6, 6'd32, rate_untrimmed);
    $display("rate_1u_hz = %.9e", rate_untrimmed);

    // Calibration at 2 uA with the FSM
    held = 1'b0;
    #100 rst_n = 1'b1;
    fork
      wait (done);
      begin
        #1.0e6;
        $fatal(1, "model_tb: calibration not done after 1 ms");
      end
    join_any
    disable fork;
    trimmed = cal_code;
    held    = 1'b1;
    $display("code_trimmed = %0d", trimmed);
    $display("cal_fail = %0d", fail);

    measure(1.0e-6, 6'd32, rate_double);
    $display("rate_1u_modes_hz = %.9e", rate_double);

    // Transfer curve, log spaced
    file = $fopen(TRANSFER, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", TRANSFER);
    $fdisplay(file, "# ALKIF model transfer from parameters.txt");
    $fdisplay(file, "# code_trimmed = %0d", trimmed);
    $fdisplay(file, "current_a rate_code32_hz rate_trimmed_hz rate_weight0_hz rate_weight2_hz rate_weight3_hz rate_leak7_hz");
    for (int point = 0; point < POINTS; point++) begin
      current = LOW_CURRENT * (HIGH_CURRENT / LOW_CURRENT) ** (real'(point) / (POINTS - 1));
      set_modes(2'b01, 3'b000);
      measure(current, 6'd32, rate_untrimmed);
      measure(current, trimmed, rate_trimmed);
      set_modes(2'b00, 3'b000);
      measure(current, trimmed, rate_half);
      set_modes(2'b10, 3'b000);
      measure(current, trimmed, rate_three_halves);
      set_modes(2'b11, 3'b000);
      measure(current, trimmed, rate_double);
      set_modes(2'b01, 3'b111);
      measure(current, trimmed, rate_leak);
      $fdisplay(file, "%.6e %.9e %.9e %.9e %.9e %.9e %.9e", current, rate_untrimmed, rate_trimmed,
                rate_half, rate_three_halves, rate_double, rate_leak);
    end
    $fclose(file);
    $display("transfer_points = %0d", POINTS);

    $finish;
  end

endmodule
