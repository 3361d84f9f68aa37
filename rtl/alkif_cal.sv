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
  output logic [5:0] code,
  output logic       cal,
  output logic       done,
  output logic       fail
);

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

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) spike_sync <= 3'b000;
    else        spike_sync <= {spike_sync[1:0], spike_toggle};

  logic spike_event;
  assign spike_event = spike_sync[2] ^ spike_sync[1];

  //----------------------------------------------------------------------------
  // Search
  //----------------------------------------------------------------------------

  typedef enum logic [1:0] {
    START,
    SETTLE,
    TRIAL,
    FINISHED
  } state_t;

  localparam int PERIOD_BITS = $clog2(MAX_CYCLES + 2);
  localparam int IDLE_BITS   = $clog2(WATCHDOG);

  localparam logic [PERIOD_BITS-1:0] PERIOD_FULL = '1;
  localparam logic [PERIOD_BITS-1:0] PERIOD_MAX  = PERIOD_BITS'(MAX_CYCLES);
  localparam logic [IDLE_BITS-1:0]   IDLE_LAST   = IDLE_BITS'(WATCHDOG - 1);
  localparam logic [5:0]             CODE_MID    = 6'b100000;

  state_t                 state;
  logic [2:0]             trial_bit;
  logic [1:0]             event_count;
  logic [PERIOD_BITS-1:0] cycles;
  logic [IDLE_BITS-1:0]   idle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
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

        SETTLE, TRIAL: begin
          if (cycles != PERIOD_FULL) cycles <= cycles + 1'b1;

          if (spike_event) begin
            idle        <= '0;
            event_count <= event_count + 1'b1;

            // Restarting at 1 makes the count at the next fourth event equal
            // the whole clock cycles of four periods.
            if (event_count == 2'd3) begin
              event_count <= 2'd0;
              cycles      <= PERIOD_BITS'(1);

              if (state == SETTLE) begin
                state <= TRIAL;
              end else begin
                // Four periods longer than MAX_CYCLES mean a rate below
                // target, so this bit raised the threshold too far.
                if (cycles > PERIOD_MAX) code[trial_bit] <= 1'b0;

                if (trial_bit == 3'd0) begin
                  state <= FINISHED;
                  cal   <= 1'b0;
                  done  <= 1'b1;
                end else begin
                  code[trial_bit - 1'b1] <= 1'b1;
                  trial_bit              <= trial_bit - 1'b1;
                end
              end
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

        FINISHED: ;

      endcase
    end
  end

endmodule
