//------------------------------------------------------------------------------
// alkif_cal_tb.sv   Calibration logic around the neuron model
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module alkif_cal_tb;

  //----------------------------------------------------------------------------
  // Bench settings
  //----------------------------------------------------------------------------

  localparam real CLOCK_NS     = 10.0;
  localparam real I_CAL        = 2e-6;
  localparam real I_PIXEL      = 1e-6;
  localparam real TARGET_HZ    = 2e6;
  localparam real GAIN_PROBE   = 0.2;
  localparam real HOLD_NS      = 2000.0;
  localparam real CAL_LIMIT_US = 20.0;

  // Spike times are rounded to 1 ps, which moves a four-period count by far
  // less than this margin.
  localparam real COUNT_MARGIN = 0.002;

  // Calibration sequence of the ALKIF architecture, section 3
  localparam int  TARGET_COUNT   = 200;    // four periods at 2 MHz
  localparam int  FAST_COUNT     = 199;    // code 63 fails below
  localparam int  SLOW_COUNT     = 202;    // code 0 fails above
  localparam int  WATCHDOG       = 1024;
  localparam int  RESET_CLOCKS   = 3;      // reset synchroniser and START
  localparam int  SETTLE_SPIKES  = 4;
  localparam int  TRIAL_SPIKES   = 4;
  localparam int  TRIALS         = 6;
  localparam real LATENCY_MIN_NS = 20.0;
  localparam real LATENCY_MAX_NS = 40.0;

  //----------------------------------------------------------------------------
  // Logic under test and the neuron model
  //----------------------------------------------------------------------------

  logic       clk           = 1'b0;
  bit         clock_running = 1'b1;
  logic       rst_n;
  logic       bench_spike   = 1'b0;
  logic       model_spike;
  logic       spike;
  logic [1:0] weight_cfg    = 2'b01;
  logic [2:0] leak_cfg      = 3'b000;
  logic [5:0] code;
  logic       cal;
  logic       done;
  logic       fail;
  logic [1:0] weight;
  logic [2:0] leak;

  real i_cal      = I_CAL;
  real i_pixel    = I_PIXEL;
  real i_in       = I_PIXEL;
  real gain_error = 0.0;

  always #(CLOCK_NS / 2.0) if (clock_running) clk = ~clk;

  // input_select
  always @(cal or i_cal or i_pixel) i_in = (cal === 1'b1) ? i_cal : i_pixel;

  assign spike = model_spike | bench_spike;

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

  // The model takes the modes from the logic, so a mode passed through
  // during the search would move the trim as well.
  alkif_neuron_model neuron (
    .i_in       (i_in),
    .gain_error (gain_error),
    .code       (code),
    .weight     (weight),
    .leak       (leak),
    .spike      (model_spike)
  );

  //----------------------------------------------------------------------------
  // Bench neuron of narrow pulses
  //----------------------------------------------------------------------------

  // Four periods at each code take exactly bench_count clock cycles and the
  // pulses keep fixed phases against the clock, so every count is exact. The
  // code of a new period is read 50 ns after its pulse, once the logic has
  // moved it.
  bit  generator_on   = 1'b0;
  real pulse_phase_ns = 1.0;
  real pulse_width_ns = 0.5;
  int  bench_count [0:63];

  always begin : bench_neuron
    wait (generator_on);
    @(posedge clk);
    #(pulse_phase_ns);
    while (generator_on) begin
      bench_spike = 1'b1;
      #(pulse_width_ns);
      bench_spike = 1'b0;
      #(50.0 - pulse_width_ns);
      if ($isunknown(code)) #(TARGET_COUNT * CLOCK_NS / 4.0 - 50.0);
      else                  #(bench_count[code] * CLOCK_NS / 4.0 - 50.0);
    end
  end

  //----------------------------------------------------------------------------
  // Monitors
  //----------------------------------------------------------------------------

  real release_ns;
  int  spike_count;
  real last_spike_ns;

  always @(posedge spike)
    if (rst_n === 1'b1) begin
      spike_count++;
      last_spike_ns = $realtime;
    end

  int  cal_rises;
  int  cal_falls;
  int  done_rises;
  int  fail_rises;
  real cal_rise_ns;
  real cal_fall_ns;
  real done_rise_ns;
  real fail_rise_ns;
  int  spikes_at_done;
  real spike_before_done_ns;

  always @(posedge cal) begin
    cal_rises++;
    cal_rise_ns = $realtime;
  end

  always @(negedge cal)
    if (rst_n === 1'b1) begin
      cal_falls++;
      cal_fall_ns = $realtime;
    end

  always @(posedge done) begin
    done_rises++;
    done_rise_ns         = $realtime;
    spikes_at_done       = spike_count;
    spike_before_done_ns = last_spike_ns;
  end

  always @(posedge fail) begin
    fail_rises++;
    fail_rise_ns = $realtime;
  end

  // Any output change after DONE
  int held_changes;

  always @(code or cal or done or fail)
    if (rst_n === 1'b1 && done_rises > 0 && $realtime > done_rise_ns) held_changes++;

  // Delay of each code change after the last spike, sampled 1 ns after the
  // clock edge. The watchdog moves the code without a spike, so its edge is
  // left out.
  logic [5:0] code_seen;
  int         code_changes;
  int         late_changes;
  real        code_delay_ns;

  always @(posedge clk) begin
    #1;
    if (rst_n !== 1'b1) begin
      code_seen = code;
    end else if (code !== code_seen) begin
      code_seen = code;
      if (!(fail === 1'b1 && done_rises > 0 && $realtime - done_rise_ns < 1.5)) begin
        code_changes++;
        code_delay_ns = $realtime - 1.0 - last_spike_ns;
        if (code_delay_ns < LATENCY_MIN_NS || code_delay_ns > LATENCY_MAX_NS) late_changes++;
      end
    end
  end

  // Modes at every clock: the defaults until DONE, the inputs after it
  int mode_search_errors;
  int mode_done_errors;

  always @(posedge clk) begin
    #1;
    if (rst_n === 1'b1 && done === 1'b0 && !(weight === 2'b01 && leak === 3'b000)) mode_search_errors++;
    if (done === 1'b1 && !(weight === weight_cfg && leak === leak_cfg)) mode_done_errors++;
  end

  //----------------------------------------------------------------------------
  // Checks
  //----------------------------------------------------------------------------

  string case_name;
  int    failures = 0;
  int    checks   = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  //----------------------------------------------------------------------------
  // Model tables and the expected search
  //----------------------------------------------------------------------------

  // T(2 uA, k) at gain_error 0 and at GAIN_PROBE, which split every period
  // into its charging term and its dead time
  real period_free  [0:63];
  real period_probe [0:63];

  // The case's own periods and the range of each four-period count
  real periods    [0:63];
  int  count_low  [0:63];
  int  count_high [0:63];

  task automatic read_model();
    gain_error = 0.0;
    #1;
    for (int k = 0; k < 64; k++) period_free[k] = neuron.period_s(I_CAL, k);
    gain_error = GAIN_PROBE;
    #1;
    for (int k = 0; k < 64; k++) period_probe[k] = neuron.period_s(I_CAL, k);
  endtask

  // Gain error that gives code trim_code the period target_s at 2 uA
  function automatic real gain_for(input int trim_code, input real target_s);
    real charging;
    real dead;
    charging = (period_free[trim_code] - period_probe[trim_code]) / (1.0 - 1.0 / (1.0 + GAIN_PROBE));
    dead     = period_free[trim_code] - charging;
    return charging / (target_s - dead) - 1.0;
  endfunction

  // Sets the gain error and reads the model's period at every code
  task automatic set_gain(input int trim_code, input real target_s);
    gain_error = gain_for(trim_code, target_s);
    #1;
    for (int k = 0; k < 64; k++) periods[k] = neuron.period_s(I_CAL, k);
    check(periods[trim_code] > 0.999999 * target_s && periods[trim_code] < 1.000001 * target_s,
          $sformatf("model period %0.4f ns at code %0d, %0.4f ns set", periods[trim_code] * 1e9,
                    trim_code, target_s * 1e9));
  endtask

  function automatic int nearest(input real value);
    return $rtoi(value + 0.5);
  endfunction

  // Four periods of the model span either whole count next to their length
  task automatic model_counts();
    real cycles;
    for (int k = 0; k < 64; k++) begin
      cycles        = 4.0 * periods[k] * 1e9 / CLOCK_NS;
      count_low[k]  = $rtoi($floor(cycles - COUNT_MARGIN));
      count_high[k] = $rtoi($ceil(cycles + COUNT_MARGIN));
    end
  endtask

  task automatic exact_counts();
    for (int k = 0; k < 64; k++) begin
      count_low[k]  = bench_count[k];
      count_high[k] = bench_count[k];
    end
  endtask

  // Every {fail, code} that section 3's search can end in, given the count
  // ranges. A count that may fall either side of a limit opens both ends.
  function automatic logic [127:0] expected_outcomes();
    logic [63:0]  reached;
    logic [63:0]  next;
    logic [127:0] outcomes;
    int           tried;

    reached = 64'd1;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      next = '0;
      for (int prefix = 0; prefix < 64; prefix++)
        if (reached[prefix]) begin
          tried = prefix | (1 << bit_index);
          if (count_low[tried]  <= TARGET_COUNT) next[tried]  = 1'b1;
          if (count_high[tried] >  TARGET_COUNT) next[prefix] = 1'b1;
        end
      reached = next;
    end

    outcomes = '0;
    for (int final_code = 1; final_code < 63; final_code++)
      if (reached[final_code]) outcomes[final_code] = 1'b1;

    // Code 63 is judged on its own trial's count, which kept bit 0
    if (reached[63]) begin
      if (count_low[63] < FAST_COUNT) outcomes[64 + 63] = 1'b1;
      if (count_high[63] >= FAST_COUNT && count_low[63] <= TARGET_COUNT) outcomes[63] = 1'b1;
    end

    // Code 0 is judged on one more trial
    if (reached[0]) begin
      if (count_high[0] > SLOW_COUNT)  outcomes[64] = 1'b1;
      if (count_low[0]  <= SLOW_COUNT) outcomes[0]  = 1'b1;
    end
    return outcomes;
  endfunction

  function automatic string outcome_text(input logic [127:0] outcomes);
    string text;
    text = "";
    for (int index = 0; index < 128; index++)
      if (outcomes[index]) begin
        if (text.len() > 0) text = {text, " or "};
        text = {text, $sformatf("code %0d", index % 64)};
        if (index >= 64) text = {text, " with FAIL"};
      end
    if (text.len() == 0) text = "nothing";
    return text;
  endfunction

  function automatic string error_text(input real error_pct);
    if (error_pct >= 0.0) return $sformatf("+%0.1f %%", error_pct);
    return $sformatf("%0.1f %%", error_pct);
  endfunction

  //----------------------------------------------------------------------------
  // Reset, release and waiting for DONE
  //----------------------------------------------------------------------------

  task automatic stop_bench_neuron();
    generator_on = 1'b0;
    disable bench_neuron;
    bench_spike = 1'b0;
  endtask

  // Every case runs with its own configuration set before release, so the
  // search is judged with the modes set.
  int configuration = 0;

  task automatic enter_reset();
    rst_n = 1'b0;
    stop_bench_neuron();
    repeat (3) @(posedge clk);
    configuration = (configuration + 3) % 32;
    weight_cfg    = configuration[1:0];
    leak_cfg      = configuration[4:2];
  endtask

  // Released half a clock away from the rising edge unless at once
  task automatic release_reset(input bit at_once);
    if (!at_once) begin
      @(negedge clk);
      #1.7;
    end
    spike_count   = 0;
    last_spike_ns = -1e9;
    cal_rises     = 0;
    cal_falls     = 0;
    done_rises    = 0;
    fail_rises    = 0;
    held_changes  = 0;
    code_changes  = 0;
    mode_search_errors = 0;
    mode_done_errors   = 0;
    late_changes  = 0;
    code_seen     = code;
    release_ns    = $realtime;
    rst_n         = 1'b1;
  endtask

  task automatic wait_done(input int limit_cycles, output bit finished);
    finished = 1'b0;
    for (int cycle = 0; cycle < limit_cycles && !finished; cycle++) begin
      @(posedge clk);
      #1;
      finished = (done === 1'b1);
    end
  endtask

  task automatic wait_spikes(input int count, input int limit_cycles, output bit reached);
    reached = 1'b0;
    for (int cycle = 0; cycle < limit_cycles && !reached; cycle++) begin
      @(posedge clk);
      reached = (spike_count >= count);
    end
  endtask

  task automatic check_reset_values(input string when);
    check(code === 6'd32 && cal === 1'b0 && done === 1'b0 && fail === 1'b0,
          $sformatf("%s, code %0d cal %b done %b fail %b instead of the reset values", when, code, cal,
                    done, fail));
    check(weight === 2'b01 && leak === 3'b000,
          $sformatf("%s, weight %b leak %b instead of the defaults", when, weight, leak));
  endtask

  // DONE and CAL around the end, and the outputs held after it
  task automatic check_sequencing();
    check(weight === weight_cfg && leak === leak_cfg,
          $sformatf("weight %b leak %b after DONE%s, inputs %b and %b", weight, leak,
                    (fail === 1'b1) ? " with FAIL" : "", weight_cfg, leak_cfg));
    check(cal_rises == 1 && cal_rise_ns - release_ns <= RESET_CLOCKS * CLOCK_NS,
          $sformatf("CAL rose %0d times, %0.1f ns after release", cal_rises, cal_rise_ns - release_ns));
    check(done_rises == 1 && cal_falls == 1 && cal_fall_ns == done_rise_ns,
          $sformatf("DONE rose %0d times and CAL fell %0d times, not together", done_rises, cal_falls));
    check(fail === 1'b1 ? (fail_rises == 1 && fail_rise_ns == done_rise_ns) : fail_rises == 0,
          "FAIL moved apart from DONE");
    #(HOLD_NS);
    check(held_changes == 0 && done === 1'b1,
          $sformatf("%0d output changes in the %0.0f ns after DONE", held_changes, HOLD_NS));
    check(mode_search_errors == 0 && mode_done_errors == 0,
          $sformatf("modes off their defaults at %0d clocks of the search, off the inputs at %0d after DONE",
                    mode_search_errors, mode_done_errors));
  endtask

  //----------------------------------------------------------------------------
  // Judging a search
  //----------------------------------------------------------------------------

  task automatic judge_search(input logic [127:0] expected, input int limit_cycles, input string source);
    bit  finished;
    int  spikes_expected;
    real latency_ns;
    real cal_us;
    logic [6:0] outcome;

    wait_done(limit_cycles, finished);
    check(finished, $sformatf("DONE not raised within %0d cycles", limit_cycles));
    if (!finished) return;

    cal_us  = (done_rise_ns - release_ns) / 1000.0;
    outcome = {fail, code};
    check(!$isunknown(outcome) && expected[outcome],
          $sformatf("ended at %s, expected %s", outcome_text(128'd1 << outcome), outcome_text(expected)));

    spikes_expected = SETTLE_SPIKES + TRIALS * TRIAL_SPIKES + ((code === 6'd0) ? TRIAL_SPIKES : 0);
    check(spikes_at_done == spikes_expected,
          $sformatf("%0d spikes from release to DONE, %0d expected", spikes_at_done, spikes_expected));

    latency_ns = done_rise_ns - spike_before_done_ns;
    check(latency_ns >= LATENCY_MIN_NS && latency_ns <= LATENCY_MAX_NS,
          $sformatf("DONE %0.2f ns after the last spike", latency_ns));

    check(code_changes > 0 && late_changes == 0,
          $sformatf("%0d of %0d code changes outside %0.0f to %0.0f ns after a spike", late_changes,
                    code_changes, LATENCY_MIN_NS, LATENCY_MAX_NS));

    // The row's limit holds for a calibration without FAIL
    if (!expected[64 + 63] && !expected[64])
      check(cal_us < CAL_LIMIT_US, $sformatf("calibration took %0.3f us", cal_us));

    $display("%-26s %-12s code %2d  fail %0d  spikes %2d  done after %8.3f us", case_name, source, code,
             fail, spikes_at_done, cal_us);
    check_sequencing();
  endtask

  task automatic judge_watchdog(input string source);
    bit  finished;
    real quiet_cycles;

    wait_done(2 * WATCHDOG, finished);
    check(finished, $sformatf("DONE not raised within %0d cycles", 2 * WATCHDOG));
    if (!finished) return;

    check(fail === 1'b1 && code === 6'd32,
          $sformatf("watchdog ended with code %0d, FAIL %b", code, fail));

    // Counted from the release or from the last spike's event
    quiet_cycles = (done_rise_ns - ((spike_count > 0) ? spike_before_done_ns : release_ns)) / CLOCK_NS;
    check(quiet_cycles >= WATCHDOG && quiet_cycles <= WATCHDOG + LATENCY_MAX_NS / CLOCK_NS + 1.0,
          $sformatf("watchdog fired %0.1f cycles after the last activity", quiet_cycles));

    $display("%-26s %-12s code %2d  fail %0d  spikes %2d  done after %8.3f us", case_name, source, code,
             fail, spikes_at_done, (done_rise_ns - release_ns) / 1000.0);
    check_sequencing();
  endtask

  //----------------------------------------------------------------------------
  // Cases
  //----------------------------------------------------------------------------

  // Untrimmed error is the model's rate error at 2 uA and code 32
  task automatic set_error(input real error_pct);
    i_cal   = I_CAL;
    i_pixel = I_PIXEL;
    set_gain(32, 1.0 / (TARGET_HZ * (1.0 + error_pct / 100.0)));
    model_counts();
  endtask

  task automatic model_case(input real error_pct);
    logic [127:0] expected;
    case_name = {"error ", error_text(error_pct)};
    enter_reset();
    set_error(error_pct);
    expected = expected_outcomes();
    release_reset(1'b0);
    judge_search(expected, 8000, "model");
  endtask

  // The model quantised to whole counts, with four periods at trim_code
  // spanning exactly count cycles, driven as narrow pulses
  task automatic pulse_case(input int trim_code, input int count, input real phase_ns, input real width_ns);
    logic [127:0] expected;
    case_name = $sformatf("count %0d at code %0d", count, trim_code);
    enter_reset();
    i_cal   = 0.0;
    i_pixel = 0.0;
    set_gain(trim_code, count * CLOCK_NS / 4.0 * 1e-9);
    for (int k = 0; k < 64; k++) bench_count[k] = nearest(4.0 * periods[k] * 1e9 / CLOCK_NS);
    check(bench_count[trim_code] == count,
          $sformatf("bench neuron gives %0d cycles at code %0d", bench_count[trim_code], trim_code));
    exact_counts();
    expected       = expected_outcomes();
    pulse_phase_ns = phase_ns;
    pulse_width_ns = width_ns;
    release_reset(1'b0);
    generator_on = 1'b1;
    judge_search(expected, 8000, $sformatf("%0.1f ns@%0.2f", width_ns, phase_ns));
  endtask

  // Pulses at one fixed interval at every code
  task automatic interval_case(input int interval_cycles, input bit watchdog_expected);
    logic [127:0] expected;
    case_name = $sformatf("interval %0d cycles", interval_cycles);
    enter_reset();
    i_cal   = 0.0;
    i_pixel = 0.0;
    for (int k = 0; k < 64; k++) bench_count[k] = 4 * interval_cycles;
    exact_counts();
    expected       = expected_outcomes();
    pulse_phase_ns = 3.1;
    pulse_width_ns = 0.5;
    release_reset(1'b0);
    generator_on = 1'b1;
    if (watchdog_expected) judge_watchdog("0.5 ns@3.10");
    else judge_search(expected, (SETTLE_SPIKES + (TRIALS + 1) * TRIAL_SPIKES + 2) * interval_cycles,
                      "0.5 ns@3.10");
  endtask

  // No calibration current, or the current lost after some spikes
  task automatic watchdog_case(input int spikes_before_loss);
    bit reached;
    case_name = $sformatf("no spike after %0d", spikes_before_loss);
    enter_reset();
    set_error(5.0);
    if (spikes_before_loss == 0) i_cal = 0.0;
    release_reset(1'b0);
    if (spikes_before_loss > 0) begin
      wait_spikes(spikes_before_loss, 8000, reached);
      check(reached, $sformatf("spike %0d never came", spikes_before_loss));
      i_cal = 0.0;
    end
    judge_watchdog("model");
  endtask

  // Reset spikes_before spikes into a search, then a whole search after it
  task automatic reset_case(input real error_pct, input int spikes_before, input real delay_ns,
                            input real low_ns);
    logic [127:0] expected;
    bit           reached;
    case_name = $sformatf("reset after spike %0d", spikes_before);
    enter_reset();
    set_error(error_pct);
    expected = expected_outcomes();
    release_reset(1'b0);
    wait_spikes(spikes_before, 8000, reached);
    check(reached, $sformatf("spike %0d never came", spikes_before));
    #(delay_ns);
    rst_n = 1'b0;
    #0.1;
    check_reset_values("at reset");
    if (low_ns > 0.1) begin
      #(low_ns - 0.1);
      release_reset(1'b1);
    end else begin
      repeat (5) @(posedge clk);
      #1;
      check_reset_values("five clocks into reset");
      release_reset(1'b0);
    end
    judge_search(expected, 8000, {"model ", error_text(error_pct)});
  endtask

  // After DONE the clock stops and the configuration changes, then reset
  // comes with the clock still stopped
  task automatic stopped_clock_case(input real error_pct);
    model_case(error_pct);
    case_name = {"stopped clock ", error_text(error_pct)};

    clock_running = 1'b0;
    #(3.0 * CLOCK_NS);
    for (int setting = 0; setting < 32; setting += 5) begin
      weight_cfg = setting[1:0];
      leak_cfg   = setting[4:2];
      #1;
      check(weight === weight_cfg && leak === leak_cfg,
            $sformatf("clock stopped: weight %b leak %b 1 ns after inputs %b and %b", weight, leak, weight_cfg,
                      leak_cfg));
      #(7.0 * CLOCK_NS);
    end

    rst_n = 1'b0;
    #1;
    check_reset_values("reset with the clock stopped");
    clock_running = 1'b1;
  endtask

  //----------------------------------------------------------------------------
  // Run
  //----------------------------------------------------------------------------

  initial begin
    // From unknown to 0, an edge that the asynchronous resets see
    #0.5;
    rst_n = 1'b0;
    read_model();

    // Convergence over the trim range
    for (int error_pct = -25; error_pct <= 24; error_pct++) model_case(error_pct);

    // End of range, design review L3 and beyond
    model_case(-24.5);
    model_case(-30.0);
    model_case(+30.0);
    model_case(-40.0);
    model_case(+40.0);

    // Exact counts at a decision, next to both range ends and at them, narrow pulses
    pulse_case(21, TARGET_COUNT,     0.2, 0.5);
    pulse_case(21, TARGET_COUNT + 1, 1.3, 0.5);
    pulse_case(42, TARGET_COUNT,     2.45, 0.2);
    pulse_case(42, TARGET_COUNT + 1, 0.7, 0.5);
    pulse_case(1,  TARGET_COUNT,     1.1, 0.5);
    pulse_case(63, TARGET_COUNT + 1, 2.0, 0.5);
    pulse_case(63, FAST_COUNT,       2.4, 0.5);
    pulse_case(63, FAST_COUNT - 1,   0.7, 0.5);
    pulse_case(0,  SLOW_COUNT,       1.9, 0.5);
    pulse_case(0,  SLOW_COUNT + 1,   0.2, 0.2);

    // Watchdog
    watchdog_case(0);
    watchdog_case(14);
    interval_case(WATCHDOG - 24, 1'b0);
    interval_case(WATCHDOG + 6,  1'b1);

    // Reset during a search, during the code 0 trial, after DONE, and a 3 ns pulse
    reset_case(+10.0, 12, 103.3, 0.0);
    reset_case(-30.0, 30, 57.1,  0.0);
    reset_case(+5.0,  28, 400.0, 0.0);
    reset_case(-12.0, 9,  71.9,  3.0);

    // Modes with the clock stopped after DONE
    stopped_clock_case(+3.0);
    stopped_clock_case(-30.0);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
