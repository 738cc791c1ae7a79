// ----------------------------------------------------------------------------
// grillquad_sequencer.sv    start-up, order check and calibration control
// ----------------------------------------------------------------------------

module grillquad_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        auto_recal,
  input  logic        manual_band,
  input  logic        restart,
  input  logic        lol_clear,
  input  logic        order_ok,
  input  logic [11:0] count,
  input  logic        ref_lost,
  input  logic        search_done,
  input  logic        search_failed,
  input  logic        monitor_lost,
  input  logic        monitor_failed,
  output logic        en_bias,
  output logic        en_vco,
  output logic        en_div,
  output logic        hold,
  output logic        search_run,
  output logic        monitor_run,
  output logic        lol,
  output logic        cal_fail,
  output logic        order_fail
);

  // Waits in 75 MHz clk cycles
  localparam logic [9:0]  BIAS_CYCLES  = 10'd75;
  localparam logic [9:0]  START_CYCLES = 10'd38;
  localparam logic [9:0]  START_LIMIT  = 10'd600;
  localparam logic [9:0]  OFF_CYCLES   = 10'd75;
  localparam logic [1:0]  LAST_START   = 2'd3;
  localparam logic [11:0] TAP_RUNNING  = 12'd2;

  typedef enum logic [2:0] {IDLE, BIAS, START, OFF, SEARCH, REF_WAIT, MONITOR, FAIL} state_t;

  state_t      state;
  logic [9:0]  timer;
  logic [1:0]  reversed;
  logic [11:0] count_start;
  logic        tap_running;

  assign search_run  = state == SEARCH;
  assign monitor_run = state == MONITOR;

  // tap count since the oscillator was enabled
  // The detector is valid only once the divider runs, so the order is read
  // after two tap counts. A slow start then waits rather than reading as the
  // reversed order.
  assign tap_running = count - count_start >= TAP_RUNNING;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      reversed    <= '0;
      count_start <= '0;
      en_bias     <= 1'b0;
      en_vco      <= 1'b0;
      en_div      <= 1'b0;
      hold        <= 1'b1;
      lol         <= 1'b0;
      cal_fail    <= 1'b0;
      order_fail  <= 1'b0;
    end else begin
      timer <= timer + 1'b1;

      if (lol_clear)
        lol <= 1'b0;
      if (monitor_lost)
        lol <= 1'b1;

      // disabled or restarted
      if (!enable || restart) begin
        state   <= IDLE;
        en_bias <= 1'b0;
        en_vco  <= 1'b0;
        en_div  <= 1'b0;
        hold    <= 1'b1;
      end else
        case (state)

          // bias first
          IDLE: begin
            state      <= BIAS;
            timer      <= '0;
            reversed   <= '0;
            en_bias    <= 1'b1;
            lol        <= 1'b0;
            cal_fail   <= 1'b0;
            order_fail <= 1'b0;
          end

          // oscillator and dividers
          BIAS:
            if (timer == BIAS_CYCLES - 1'b1) begin
              state       <= START;
              timer       <= '0;
              count_start <= count;
              en_vco      <= 1'b1;
              en_div      <= 1'b1;
            end

          // order check once the tap runs, or a failed start
          START:
            if (timer >= START_CYCLES - 1'b1 && tap_running) begin
              timer <= '0;
              if (order_ok && manual_band) begin
                state <= MONITOR;
                hold  <= 1'b0;
              end else if (order_ok)
                state <= SEARCH;
              else begin
                en_vco <= 1'b0;
                if (reversed == LAST_START) begin
                  state      <= FAIL;
                  cal_fail   <= 1'b1;
                  order_fail <= 1'b1;
                end else begin
                  state    <= OFF;
                  reversed <= reversed + 1'b1;
                end
              end
            end else if (timer == START_LIMIT - 1'b1) begin
              state    <= FAIL;
              cal_fail <= 1'b1;
            end

          // oscillator off after a reversed start
          OFF:
            if (timer == OFF_CYCLES - 1'b1) begin
              state       <= START;
              timer       <= '0;
              count_start <= count;
              en_vco      <= 1'b1;
            end

          // band search with the loop open
          SEARCH: begin
            hold <= 1'b1;
            if (ref_lost)
              state <= REF_WAIT;
            else if (search_failed) begin
              state    <= FAIL;
              cal_fail <= 1'b1;
            end else if (search_done) begin
              state <= MONITOR;
              hold  <= 1'b0;
            end
          end

          // search again once the reference is back
          REF_WAIT: begin
            hold <= 1'b1;
            if (!ref_lost)
              state <= SEARCH;
          end

          // loop closed
          MONITOR:
            if (monitor_failed) begin
              state    <= FAIL;
              cal_fail <= 1'b1;
            end else if (monitor_lost && auto_recal && !manual_band) begin
              state <= REF_WAIT;
              hold  <= 1'b1;
            end

          FAIL: ;

          default: state <= IDLE;
        endcase
    end

endmodule
