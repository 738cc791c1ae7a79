// ----------------------------------------------------------------------------
// grillquad_sequencer.sv    start-up, order check and calibration control
// ----------------------------------------------------------------------------

module grillquad_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic auto_recal,
  input  logic manual_band,
  input  logic restart,
  input  logic lol_clear,
  input  logic order_ok,
  input  logic ref_lost,
  input  logic search_done,
  input  logic search_failed,
  input  logic monitor_lost,
  input  logic monitor_failed,
  output logic en_bias,
  output logic en_vco,
  output logic en_div,
  output logic hold,
  output logic search_run,
  output logic monitor_run,
  output logic lol,
  output logic cal_fail,
  output logic order_fail
);

  // Waits in 75 MHz clk cycles
  localparam logic [6:0] BIAS_CYCLES  = 7'd75;
  localparam logic [6:0] START_CYCLES = 7'd38;
  localparam logic [6:0] OFF_CYCLES   = 7'd75;
  localparam logic [1:0] LAST_START   = 2'd3;

  typedef enum logic [2:0] {IDLE, BIAS, START, OFF, SEARCH, REF_WAIT, MONITOR, FAIL} state_t;

  state_t     state;
  logic [6:0] timer;
  logic [1:0] reversed;

  assign search_run  = state == SEARCH;
  assign monitor_run = state == MONITOR;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      timer      <= '0;
      reversed   <= '0;
      en_bias    <= 1'b0;
      en_vco     <= 1'b0;
      en_div     <= 1'b0;
      hold       <= 1'b1;
      lol        <= 1'b0;
      cal_fail   <= 1'b0;
      order_fail <= 1'b0;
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
              state  <= START;
              timer  <= '0;
              en_vco <= 1'b1;
              en_div <= 1'b1;
            end

          // order check
          START:
            if (timer == START_CYCLES - 1'b1) begin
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
            end

          // oscillator off after a reversed start
          OFF:
            if (timer == OFF_CYCLES - 1'b1) begin
              state  <= START;
              timer  <= '0;
              en_vco <= 1'b1;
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
