//------------------------------------------------------------------------------
// alkif_cal.sv   Start-up trim search of the neuron threshold
//------------------------------------------------------------------------------

module alkif_cal #(
  parameter int unsigned MAX_CYCLES = 200,
  parameter int unsigned WATCHDOG   = 1024
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       spike,
  input  logic [1:0] weight_cfg,
  input  logic [2:0] leak_cfg,
  output logic [5:0] code,
  output logic       cal,
  output logic       done,
  output logic       fail,
  output logic [1:0] weight,
  output logic [2:0] leak
);

  //----------------------------------------------------------------------------
  // Reset synchroniser
  //----------------------------------------------------------------------------

  // rst_n is asserted asynchronously and released two clock edges later, so
  // every flop of the clock domain leaves reset on the same edge.
  logic [1:0] reset_sync;
  logic       rst_clk_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_clk_n = reset_sync[1];

  //----------------------------------------------------------------------------
  // Spike capture
  //----------------------------------------------------------------------------

  // The spike pulse is shorter than a clock period, so it toggles a flop in
  // its own domain and the clock domain sees either toggle edge as one event.
  logic spike_toggle;

  always_ff @(posedge spike or negedge rst_n)
    if (!rst_n) spike_toggle <= 1'b0;
    else        spike_toggle <= ~spike_toggle;

  logic [2:0] spike_sync;

  always_ff @(posedge clk or negedge rst_clk_n)
    if (!rst_clk_n) spike_sync <= 3'b000;
    else        spike_sync <= {spike_sync[1:0], spike_toggle};

  logic spike_event;
  assign spike_event = spike_sync[2] ^ spike_sync[1];

  //----------------------------------------------------------------------------
  // Search
  //----------------------------------------------------------------------------

  typedef enum logic [2:0] {
    START,
    SETTLE,
    TRIAL,
    ZERO_TRIAL,
    FINISHED
  } state_t;

  // The count saturates above PERIOD_SLOW
  localparam int PERIOD_BITS = $clog2(MAX_CYCLES + 4);
  localparam int IDLE_BITS   = $clog2(WATCHDOG);

  localparam logic [PERIOD_BITS-1:0] PERIOD_FULL = '1;
  localparam logic [PERIOD_BITS-1:0] PERIOD_MAX  = PERIOD_BITS'(MAX_CYCLES);

  // About one LSB beyond target at code 63 and at code 0
  localparam logic [PERIOD_BITS-1:0] PERIOD_FAST = PERIOD_BITS'(MAX_CYCLES - 1);
  localparam logic [PERIOD_BITS-1:0] PERIOD_SLOW = PERIOD_BITS'(MAX_CYCLES + 2);

  localparam logic [IDLE_BITS-1:0]   IDLE_LAST   = IDLE_BITS'(WATCHDOG - 1);
  localparam logic [5:0]             CODE_MID    = 6'b100000;
  localparam logic [5:0]             CODE_ONE    = 6'b000001;
  localparam logic [5:0]             CODE_TOP    = 6'b111111;

  state_t                 state;
  logic [2:0]             trial_bit;
  logic [1:0]             event_count;
  logic [PERIOD_BITS-1:0] cycles;
  logic [IDLE_BITS-1:0]   idle;

  always_ff @(posedge clk or negedge rst_clk_n) begin
    if (!rst_clk_n) begin
      state       <= START;
      trial_bit   <= 3'd5;
      event_count <= 2'd0;
      cycles      <= '0;
      idle        <= '0;
      code        <= CODE_MID;
      cal         <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      case (state)

        START: begin
          cal   <= 1'b1;
          idle  <= '0;
          state <= SETTLE;
        end

        SETTLE, TRIAL, ZERO_TRIAL: begin
          if (cycles != PERIOD_FULL) cycles <= cycles + 1'b1;

          if (spike_event) begin
            idle        <= '0;
            event_count <= event_count + 1'b1;

            // Restarting at 1 makes the count at the next fourth event equal
            // the whole clock cycles of four periods.
            if (event_count == 2'd3) begin
              event_count <= 2'd0;
              cycles      <= PERIOD_BITS'(1);

              case (state)
                SETTLE: state <= TRIAL;

                TRIAL: begin
                  // Four periods longer than MAX_CYCLES mean a rate below
                  // target, so this bit raised the threshold too far.
                  if (cycles > PERIOD_MAX) code[trial_bit] <= 1'b0;

                  if (trial_bit != 3'd0) begin
                    code[trial_bit - 1'b1] <= 1'b1;
                    trial_bit              <= trial_bit - 1'b1;
                  end else if (code == CODE_ONE && cycles > PERIOD_MAX) begin
                    // The search never times code 0, so it gets a trial of
                    // its own before the result is judged.
                    state <= ZERO_TRIAL;
                  end else begin
                    // A search ending at code 63 is judged on this count
                    state <= FINISHED;
                    cal   <= 1'b0;
                    done  <= 1'b1;
                    fail  <= code == CODE_TOP && cycles < PERIOD_FAST;
                  end
                end

                ZERO_TRIAL: begin
                  state <= FINISHED;
                  cal   <= 1'b0;
                  done  <= 1'b1;
                  fail  <= cycles > PERIOD_SLOW;
                end

                default: ;
              endcase
            end
          end else if (idle == IDLE_LAST) begin
            state <= FINISHED;
            code  <= CODE_MID;
            cal   <= 1'b0;
            done  <= 1'b1;
            fail  <= 1'b1;
          end else begin
            idle <= idle + 1'b1;
          end
        end

        // FINISHED holds its outputs until reset
        default: ;

      endcase
    end
  end

  //----------------------------------------------------------------------------
  // Modes
  //----------------------------------------------------------------------------

  // Calibration runs at weight 1 with the leak off. After DONE the
  // configuration passes straight through, not through a register, because
  // the clock is stopped once DONE rises and a later change must still reach
  // the synapse and the leak.
  localparam logic [1:0] WEIGHT_UNIT = 2'b01;
  localparam logic [2:0] LEAK_OFF    = 3'b000;

  assign weight = done ? weight_cfg : WEIGHT_UNIT;
  assign leak   = done ? leak_cfg   : LEAK_OFF;

endmodule
