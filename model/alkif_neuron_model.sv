//------------------------------------------------------------------------------
// alkif_neuron_model.sv   Real-number model of the ALKIF neuron
//------------------------------------------------------------------------------

`timescale 1ns/1ps

module alkif_neuron_model #(
  parameter string PARAMETERS = "model/parameters_tt.txt"
) (
  input  real        i_in,
  input  real        gain_error,
  input  logic [5:0] code,
  output logic       spike
);

  //----------------------------------------------------------------------------
  // Parameters
  //----------------------------------------------------------------------------

  localparam int CODES = 64;
  localparam int ROWS  = 64;

  real c_m;                       // F
  real v_os;                      // V
  real v_0;                       // V
  real t_reset;                   // s
  real v_th       [CODES];        // V

  // g(I) and t_d(I), rows rising in current
  localparam int GAIN  = 0;
  localparam int DELAY = 1;

  real table_current [2][ROWS];   // A
  real table_value   [2][ROWS];   // 1, s
  int  table_rows    [2];

  bit  loaded;

  //----------------------------------------------------------------------------
  // Parameter file
  //----------------------------------------------------------------------------

  function automatic bit is_space(input byte character);
    // tab, line feed, carriage return, space
    return character == 8'd9 || character == 8'd10 || character == 8'd13 || character == 8'd32;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Sign, digits with at most one point, then an optional exponent
  function automatic bit is_number(input string word);
    int  position;
    int  digits;
    bit  point;
    position = 0;
    digits   = 0;
    point    = 0;
    if (position < word.len() && (word[position] == "+" || word[position] == "-")) position++;
    while (position < word.len() && (is_digit(word[position]) || (word[position] == "." && !point))) begin
      if (word[position] == ".") point = 1;
      else                       digits++;
      position++;
    end
    if (digits == 0) return 0;
    if (position < word.len() && (word[position] == "e" || word[position] == "E")) begin
      position++;
      if (position < word.len() && (word[position] == "+" || word[position] == "-")) position++;
      digits = 0;
      while (position < word.len() && is_digit(word[position])) begin
        digits++;
        position++;
      end
      if (digits == 0) return 0;
    end
    return position == word.len();
  endfunction

  // Words of a line up to its comment
  string entry;
  string first_word;
  string second_word;

  function automatic int split(input string line);
    int    count;
    int    start;
    int    position;
    string word;
    count    = 0;
    position = 0;
    while (position < line.len() && line[position] != "#") begin
      if (is_space(line[position])) begin
        position++;
      end else begin
        start = position;
        while (position < line.len() && line[position] != "#" && !is_space(line[position])) position++;
        word = line.substr(start, position - 1);
        if (count == 0) entry       = word;
        if (count == 1) first_word  = word;
        if (count == 2) second_word = word;
        count++;
      end
    end
    return count;
  endfunction

  function automatic real number(input string word, input string where);
    if (!is_number(word)) $fatal(1, "alkif_neuron_model: %s: '%s' is not a number", where, word);
    return word.atoreal();
  endfunction

  function automatic void need(input bit condition, input string where, input string what);
    if (!condition) $fatal(1, "alkif_neuron_model: %s: %s", where, what);
  endfunction

  bit seen_c_m;
  bit seen_v_os;
  bit seen_v_0;
  bit seen_t_reset;
  bit seen_v_th [CODES];

  function automatic void load();
    int    file;
    int    line_number;
    int    count;
    int    index;
    string line;
    string where;
    real   value;
    real   current;

    if (loaded) return;

    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "alkif_neuron_model: cannot open the parameter file %s", PARAMETERS);

    seen_c_m     = 1'b0;
    seen_v_os    = 1'b0;
    seen_v_0     = 1'b0;
    seen_t_reset = 1'b0;
    for (int k = 0; k < CODES; k++) seen_v_th[k] = 1'b0;
    table_rows[GAIN]  = 0;
    table_rows[DELAY] = 0;
    line_number       = 0;

    while ($fgets(line, file) > 0) begin
      line_number++;
      where = $sformatf("%s:%0d", PARAMETERS, line_number);
      count = split(line);
      if (count == 0) continue;

      // Scalars
      if (entry == "c_m" || entry == "v_os" || entry == "v_0" || entry == "t_reset") begin
        need(count == 2, where, $sformatf("%s takes one value", entry));
        value = number(first_word, where);
        if (entry == "c_m") begin
          need(!seen_c_m, where, "c_m given twice");
          need(value > 0.0, where, "c_m must be positive");
          c_m      = value;
          seen_c_m = 1'b1;
        end else if (entry == "v_os") begin
          need(!seen_v_os, where, "v_os given twice");
          v_os      = value;
          seen_v_os = 1'b1;
        end else if (entry == "v_0") begin
          need(!seen_v_0, where, "v_0 given twice");
          v_0      = value;
          seen_v_0 = 1'b1;
        end else begin
          need(!seen_t_reset, where, "t_reset given twice");
          need(value > 0.0, where, "t_reset must be positive");
          t_reset      = value;
          seen_t_reset = 1'b1;
        end

      // Tables against current
      end else if (entry == "gain" || entry == "delay") begin
        need(count == 3, where, $sformatf("a %s row takes a current and a value", entry));
        current = number(first_word, where);
        value   = number(second_word, where);
        need(current > 0.0, where, "the current must be positive");
        need(value > 0.0, where, $sformatf("the %s must be positive", entry));
        index = entry == "gain" ? GAIN : DELAY;
        need(table_rows[index] < ROWS, where, $sformatf("more than %0d %s rows", ROWS, entry));
        need(table_rows[index] == 0 || current > table_current[index][table_rows[index] - 1], where,
             $sformatf("%s rows must rise in current", entry));
        table_current[index][table_rows[index]] = current;
        table_value[index][table_rows[index]]   = value;
        table_rows[index]++;

      // Threshold table
      end else if (entry == "vth") begin
        need(count == 3, where, "a vth row takes a code and a voltage");
        value = number(first_word, where);
        index = int'(value);
        need(real'(index) == value && index >= 0 && index < CODES, where,
             $sformatf("code %s is not 0 to %0d", first_word, CODES - 1));
        need(!seen_v_th[index], where, $sformatf("vth of code %0d given twice", index));
        v_th[index]      = number(second_word, where);
        seen_v_th[index] = 1'b1;

      end else begin
        $fatal(1, "alkif_neuron_model: %s: unknown entry '%s'", where, entry);
      end
    end
    $fclose(file);

    where = PARAMETERS;
    need(seen_c_m,       where, "no c_m");
    need(seen_v_os,      where, "no v_os");
    need(seen_v_0,       where, "no v_0");
    need(seen_t_reset,   where, "no t_reset");
    need(table_rows[GAIN] > 0,  where, "no gain rows");
    need(table_rows[DELAY] > 0, where, "no delay rows");
    for (int k = 0; k < CODES; k++) need(seen_v_th[k], where, $sformatf("no vth for code %0d", k));

    loaded = 1'b1;
  endfunction

  //----------------------------------------------------------------------------
  // Tables, interpolated in log(I) and clamped at their ends
  //----------------------------------------------------------------------------

  function automatic real interpolate(input int index, input real current);
    int  last;
    real share;
    last = table_rows[index] - 1;
    if (current <= table_current[index][0])    return table_value[index][0];
    if (current >= table_current[index][last]) return table_value[index][last];
    for (int row = 1; row <= last; row++)
      if (current <= table_current[index][row]) begin
        share = $ln(current / table_current[index][row - 1]) / $ln(table_current[index][row] / table_current[index][row - 1]);
        return table_value[index][row - 1] + share * (table_value[index][row] - table_value[index][row - 1]);
      end
    return table_value[index][last];
  endfunction

  function automatic real g(input real current);
    return interpolate(GAIN, current);
  endfunction

  function automatic real t_d(input real current);
    return interpolate(DELAY, current);
  endfunction

  function automatic real threshold(input logic [5:0] trim_code);
    return v_th[trim_code] + v_os;
  endfunction

  //----------------------------------------------------------------------------
  // Period at constant input
  //----------------------------------------------------------------------------

  // T(I, k) = C_m * (V_th(k) + V_os - V_0) / (g(I) * I) + t_d(I)
  function automatic real period_s(input real current_a, input int trim_code);
    load();
    if (!(current_a > 0.0) || !(1.0 + gain_error > 0.0))
      $fatal(1, "alkif_neuron_model: period_s(%g, %0d) with gain error %g never fires", current_a, trim_code, gain_error);
    if (trim_code < 0 || trim_code >= CODES)
      $fatal(1, "alkif_neuron_model: period_s: code %0d is not 0 to %0d", trim_code, CODES - 1);
    return c_m * (threshold(6'(trim_code)) - v_0) / (g(current_a) * (1.0 + gain_error) * current_a) + t_d(current_a);
  endfunction

  //----------------------------------------------------------------------------
  // Membrane
  //----------------------------------------------------------------------------

  real vmem_start;                // VMEM at ramp_start, V
  real ramp_start;                // s
  real slope;                     // V/s
  real crossing;                  // s
  real pulse_end;                 // s

  // The product $realtime * 1.0e-9 is truncated to whole nanoseconds by
  // the Verilator release in use (5.046), so the time goes through a variable.
  function automatic real now();
    realtime stamp;
    stamp = $realtime;
    return stamp / 1.0e9;
  endfunction

  // dVMEM/dt = g(I) * (1 + gain_error) * I / C_m
  function automatic real ramp_slope();
    if (!(i_in > 0.0) || !(1.0 + gain_error > 0.0)) return 0.0;
    return g(i_in) * (1.0 + gain_error) * i_in / c_m;
  endfunction

  function automatic real vmem();
    return vmem_start + slope * (now() - ramp_start);
  endfunction

  // Waits until an absolute time in seconds
  task automatic wait_until(input real time_s);
    real delay_ns;
    delay_ns = (time_s - now()) * 1.0e9;
    /* verilator lint_off ZERODLY */
    if (delay_ns > 0.0) #(delay_ns);
    /* verilator lint_on ZERODLY */
  endtask

  initial begin
    bit reached;

    spike = 1'b0;
    load();

    vmem_start = v_0;
    ramp_start = now();

    forever begin
      // Ramp, with a new slope or threshold from every input change on
      slope = ramp_slope();
      forever begin
        // No crossing while the code is unknown (logic in reset)
        if ($isunknown(code)) begin
          @(i_in or gain_error or code);
          vmem_start = vmem();
          ramp_start = now();
          slope      = ramp_slope();
          continue;
        end

        if (vmem() >= threshold(code)) begin
          crossing = now();
          break;
        end

        reached = 1'b0;
        if (slope > 0.0) begin
          crossing = ramp_start + (threshold(code) - vmem_start) / slope;
          fork
            begin
              wait_until(crossing);
              reached = 1'b1;
            end
            @(i_in or gain_error or code);
          join_any
          disable fork;
        end else begin
          @(i_in or gain_error or code);
        end
        if (reached) break;

        vmem_start = vmem();
        ramp_start = now();
        slope      = ramp_slope();
      end

      // Reset pulse ending t_d after the crossing
      pulse_end = crossing + t_d(i_in);
      wait_until(pulse_end - t_reset);
      spike = 1'b1;
      wait_until(pulse_end);
      spike = 1'b0;

      vmem_start = v_0;
      ramp_start = pulse_end;
    end
  end

endmodule
