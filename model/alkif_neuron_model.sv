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
  input  logic [1:0] weight,
  input  logic [2:0] leak,
  output logic       spike
);

  //----------------------------------------------------------------------------
  // Parameters
  //----------------------------------------------------------------------------

  localparam int CODES   = 64;
  localparam int ROWS    = 64;
  localparam int WEIGHTS = 4;
  localparam int LEAKS   = 8;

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

  // Output at each WEIGHT over the output at weight 1 (WEIGHT = 01)
  real weight_ratio  [WEIGHTS];

  // Leak current against VMEM at each LEAK, rows rising in VMEM
  real leak_vmem     [LEAKS][ROWS];   // V
  real leak_current  [LEAKS][ROWS];   // A
  int  leak_rows     [LEAKS];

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
  string third_word;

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
        if (count == 3) third_word  = word;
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
  bit seen_weight [WEIGHTS];

  function automatic void load();
    int    file;
    int    line_number;
    int    count;
    int    index;
    string line;
    string where;
    real   value;
    real   current;
    real   vmem_value;

    if (loaded) return;

    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "alkif_neuron_model: cannot open the parameter file %s", PARAMETERS);

    seen_c_m     = 1'b0;
    seen_v_os    = 1'b0;
    seen_v_0     = 1'b0;
    seen_t_reset = 1'b0;
    for (int k = 0; k < CODES; k++) seen_v_th[k] = 1'b0;
    for (int k = 0; k < WEIGHTS; k++) seen_weight[k] = 1'b0;
    for (int k = 0; k < LEAKS; k++) leak_rows[k] = 0;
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

      // Weight ratios
      end else if (entry == "weight") begin
        need(count == 3, where, "a weight row takes a WEIGHT code and a ratio");
        value = number(first_word, where);
        index = int'(value);
        need(real'(index) == value && index >= 0 && index < WEIGHTS, where,
             $sformatf("WEIGHT %s is not 0 to %0d", first_word, WEIGHTS - 1));
        need(!seen_weight[index], where, $sformatf("weight %0d given twice", index));
        weight_ratio[index] = number(second_word, where);
        need(weight_ratio[index] > 0.0, where, "the ratio must be positive");
        seen_weight[index] = 1'b1;

      // Leak tables against VMEM
      end else if (entry == "leak") begin
        need(count == 4, where, "a leak row takes a LEAK code, VMEM and a current");
        value = number(first_word, where);
        index = int'(value);
        need(real'(index) == value && index >= 0 && index < LEAKS, where,
             $sformatf("LEAK %s is not 0 to %0d", first_word, LEAKS - 1));
        vmem_value = number(second_word, where);
        value      = number(third_word, where);
        need(leak_rows[index] < ROWS, where, $sformatf("more than %0d rows for leak %0d", ROWS, index));
        need(leak_rows[index] == 0 || vmem_value > leak_vmem[index][leak_rows[index] - 1], where,
             "leak rows must rise in VMEM");
        leak_vmem[index][leak_rows[index]]    = vmem_value;
        leak_current[index][leak_rows[index]] = value;
        leak_rows[index]++;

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
    for (int k = 0; k < WEIGHTS; k++) need(seen_weight[k], where, $sformatf("no weight for WEIGHT %0d", k));
    for (int k = 0; k < LEAKS; k++) need(leak_rows[k] > 1, where, $sformatf("fewer than two leak rows for LEAK %0d", k));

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
  // Leak, linear in VMEM between rows and clamped at their ends
  //----------------------------------------------------------------------------

  localparam real V_BEYOND = 10.0;

  function automatic real leak_at(input logic [2:0] setting, input real vmem_v);
    int  last;
    real share;
    last = leak_rows[setting] - 1;
    if (vmem_v <= leak_vmem[setting][0])    return leak_current[setting][0];
    if (vmem_v >= leak_vmem[setting][last]) return leak_current[setting][last];
    for (int row = 1; row <= last; row++)
      if (vmem_v <= leak_vmem[setting][row]) begin
        share = (vmem_v - leak_vmem[setting][row - 1]) / (leak_vmem[setting][row] - leak_vmem[setting][row - 1]);
        return leak_current[setting][row - 1] + share * (leak_current[setting][row] - leak_current[setting][row - 1]);
      end
    return leak_current[setting][last];
  endfunction

  // First row above vmem_v, so that a ramp is integrated row by row
  function automatic real next_row(input logic [2:0] setting, input real vmem_v);
    for (int row = 0; row < leak_rows[setting]; row++)
      if (leak_vmem[setting][row] > vmem_v + 1.0e-12) return leak_vmem[setting][row];
    return V_BEYOND;
  endfunction

  //----------------------------------------------------------------------------
  // Ramp
  //----------------------------------------------------------------------------

  //   C_m dVMEM/dt = g(I) w I - I_L(VMEM)
  // Between two leak rows I_L is linear in VMEM, so with the net current
  // i(V) = g w I - I_L(V) and b = -di/dV a piece from V1 to V2 takes
  //   t = C_m ln(i(V1) / i(V2)) / b
  // A ramp whose net current reaches zero stalls there and never fires.

  // Synapse output at the input current and weight
  function automatic real synapse_current(input real current_a, input logic [1:0] weight_code);
    if (!(current_a > 0.0) || !(1.0 + gain_error > 0.0)) return 0.0;
    return g(current_a) * weight_ratio[weight_code] * (1.0 + gain_error) * current_a;
  endfunction

  // Time from v_from to v_to within one piece, -1 where the ramp stalls
  function automatic real piece_time(input real charge_a, input logic [2:0] setting, input real v_from,
                                     input real v_to);
    real net_from;
    real net_to;
    net_from = charge_a - leak_at(setting, v_from);
    net_to   = charge_a - leak_at(setting, v_to);
    if (!(net_from > 0.0) || !(net_to > 0.0)) return -1.0;
    if ((net_from - net_to) < 1.0e-6 * net_from && (net_to - net_from) < 1.0e-6 * net_from)
      return c_m * (v_to - v_from) / (0.5 * (net_from + net_to));
    return c_m * (v_to - v_from) / (net_from - net_to) * $ln(net_from / net_to);
  endfunction

  // Time from v_from to v_to, -1 where the ramp stalls on the way
  function automatic real rise_time(input real charge_a, input logic [2:0] setting, input real v_from,
                                    input real v_to);
    real elapsed;
    real piece;
    real vmem_v;
    real v_next;
    elapsed = 0.0;
    vmem_v  = v_from;
    while (vmem_v < v_to) begin
      v_next = next_row(setting, vmem_v);
      if (v_next > v_to) v_next = v_to;
      piece = piece_time(charge_a, setting, vmem_v, v_next);
      if (piece < 0.0) return -1.0;
      elapsed += piece;
      vmem_v   = v_next;
    end
    return elapsed;
  endfunction

  // VMEM a time span after v_from. Where the net current is zero or less
  // VMEM is held, because the model never lets a ramp run backwards.
  function automatic real rise_for(input real charge_a, input logic [2:0] setting, input real v_from,
                                   input real span_s);
    real elapsed;
    real piece;
    real vmem_v;
    real v_next;
    real net;
    real slope_b;
    real rest;
    elapsed = 0.0;
    vmem_v  = v_from;
    forever begin
      net = charge_a - leak_at(setting, vmem_v);
      if (!(net > 0.0)) return vmem_v;
      v_next = next_row(setting, vmem_v);
      piece  = piece_time(charge_a, setting, vmem_v, v_next);
      if (piece >= 0.0 && elapsed + piece <= span_s) begin
        elapsed += piece;
        vmem_v   = v_next;
        continue;
      end

      // Ends within this piece: i(t) = i(V1) exp(-b t / C_m)
      rest    = span_s - elapsed;
      slope_b = (net - (charge_a - leak_at(setting, v_next))) / (v_next - vmem_v);
      if (slope_b * (v_next - vmem_v) < 1.0e-6 * net && -slope_b * (v_next - vmem_v) < 1.0e-6 * net)
        return vmem_v + net * rest / c_m;
      return vmem_v + net * (1.0 - $exp(-slope_b * rest / c_m)) / slope_b;
    end
  endfunction

  //----------------------------------------------------------------------------
  // Period at constant input
  //----------------------------------------------------------------------------

  //   T(I, k) = C_m (V_th(k) + V_os - V_0) / (g(I) w I - I_L) + t_d
  // with I_L integrated over the ramp as above, and t_d read at the current
  // that reaches the membrane at threshold, w I - I_L(V_th). Weight and leak
  // are the model's inputs at the call.
  function automatic real dead_time(input real current_a, input logic [5:0] trim_code);
    return t_d(weight_ratio[weight] * current_a - leak_at(leak, threshold(trim_code)));
  endfunction

  // True where the ramp from V_0 reaches the threshold at all
  function automatic bit fires(input real current_a, input int trim_code);
    load();
    return rise_time(synapse_current(current_a, weight), leak, v_0, threshold(6'(trim_code))) >= 0.0;
  endfunction

  function automatic real period_s(input real current_a, input int trim_code);
    real ramp;
    load();
    if (trim_code < 0 || trim_code >= CODES)
      $fatal(1, "alkif_neuron_model: period_s: code %0d is not 0 to %0d", trim_code, CODES - 1);
    if (modes_unknown())
      $fatal(1, "alkif_neuron_model: period_s with weight %b and leak %b", weight, leak);
    ramp = rise_time(synapse_current(current_a, weight), leak, v_0, threshold(6'(trim_code)));
    if (ramp < 0.0)
      $fatal(1, "alkif_neuron_model: period_s(%g, %0d) with gain error %g, weight %0d and leak %0d never fires",
             current_a, trim_code, gain_error, weight, leak);
    return ramp + dead_time(current_a, 6'(trim_code));
  endfunction

  //----------------------------------------------------------------------------
  // Membrane
  //----------------------------------------------------------------------------

  real        vmem_start;         // VMEM at ramp_start, V
  real        ramp_start;         // s
  real        ramp_charge;        // synapse current since ramp_start, A
  logic [2:0] ramp_leak;          // leak setting since ramp_start
  real        ramp;               // s
  real        crossing;           // s
  real        pulse_end;          // s

  // The product $realtime * 1.0e-9 is truncated to whole nanoseconds by
  // the Verilator release in use (5.046), so the time goes through a variable.
  function automatic real now();
    realtime stamp;
    stamp = $realtime;
    return stamp / 1.0e9;
  endfunction

  // $isunknown of a concatenation reads 1 in Icarus 13 even where every bit
  // is known, so each input is asked on its own.
  function automatic bit modes_unknown();
    return $isunknown(weight) || $isunknown(leak);
  endfunction

  function automatic real vmem();
    return rise_for(ramp_charge, ramp_leak, vmem_start, now() - ramp_start);
  endfunction

  // A new piece of ramp from the present VMEM and inputs
  task automatic restart_ramp();
    vmem_start = vmem();
    ramp_start = now();
    if (modes_unknown()) begin
      ramp_charge = 0.0;
      ramp_leak   = 3'd0;
    end else begin
      ramp_charge = synapse_current(i_in, weight);
      ramp_leak   = leak;
    end
  endtask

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

    vmem_start  = v_0;
    ramp_start  = now();
    ramp_charge = 0.0;
    ramp_leak   = 3'd0;

    forever begin
      // Ramp, with a new piece from every input change on
      restart_ramp();
      forever begin
        // No crossing while the code or a mode is unknown (logic in reset),
        // and no charge while a mode is
        if ($isunknown(code) || modes_unknown()) begin
          @(i_in or gain_error or code or weight or leak);
          restart_ramp();
          continue;
        end

        if (vmem() >= threshold(code)) begin
          crossing = now();
          break;
        end

        reached = 1'b0;
        ramp    = rise_time(ramp_charge, ramp_leak, vmem_start, threshold(code));
        if (ramp >= 0.0) begin
          crossing = ramp_start + ramp;
          fork
            begin
              wait_until(crossing);
              reached = 1'b1;
            end
            @(i_in or gain_error or code or weight or leak);
          join_any
          disable fork;
        end else begin
          @(i_in or gain_error or code or weight or leak);
        end
        if (reached) break;

        restart_ramp();
      end

      // Reset pulse ending t_d after the crossing
      pulse_end = crossing + dead_time(i_in, code);
      wait_until(pulse_end - t_reset);
      spike = 1'b1;
      wait_until(pulse_end);
      spike = 1'b0;

      vmem_start = v_0;
      ramp_start = pulse_end;
    end
  end

endmodule
