// ----------------------------------------------------------------------------
// grillquad_search.sv    binary band search on tap edge counts
// ----------------------------------------------------------------------------

module grillquad_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [7:0]  window,
  input  logic [11:0] count,
  input  logic [11:0] falling,
  output logic [4:0]  code,
  output logic        busy,
  output logic        done,
  output logic        failed
);

  localparam logic [3:0] SETTLE_CYCLES = 4'd15;
  localparam logic [4:0] START_CODE    = 5'd16;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, FINISH, HALT} state_t;

  state_t      state;
  logic [3:0]  settle;
  logic [10:0] timer;
  logic [2:0]  bit_index;
  logic [4:0]  base;
  logic        zero_pass;
  logic [11:0] start_rise;
  logic [11:0] start_fall;
  logic [12:0] accepted_count;
  logic [12:0] rejected_count;
  logic        any_accepted;
  logic        any_rejected;

  logic [10:0] length;
  logic [12:0] target;
  logic [14:0] tolerance;
  logic [11:0] rises;
  logic [11:0] falls;
  logic [12:0] measured;
  logic        accept;
  logic [4:0]  base_next;
  logic        any_accepted_next;
  logic [12:0] accepted_error;
  logic [12:0] rejected_error;
  logic        take_upper;
  logic [4:0]  final_code;
  logic [12:0] final_error;

  // Window length in clk cycles, and the target of both tap edges
  // WINDOW counts 16 reference cycles (8 clk cycles) a step, and 0 reads as 1.
  assign length    = {(window == 8'd0 ? 8'd1 : window), 3'b000};
  assign target    = {1'b0, length, 1'b0};

  // Range tolerance of 6 counts in 512 (56 MHz), inside the varactor's reach
  assign tolerance = ({2'b00, target} * 15'd3) >> 8;

  // Edges in the window
  // Each edge count wraps at 4,096, so the two differences are taken apart
  // and then added.
  assign rises    = count - start_rise;
  assign falls    = falling - start_fall;
  assign measured = {1'b0, rises} + {1'b0, falls};

  // A fast trial keeps its bit, since a higher code adds capacitance.
  assign accept            = measured >= target;
  assign base_next         = accept ? code : base;
  assign any_accepted_next = any_accepted | accept;

  // Nearer of the bracketing codes
  // The last rejected trial is always base + 1, so both codes have a count.
  assign accepted_error = accepted_count >= target ? accepted_count - target
                                                   : target - accepted_count;
  assign rejected_error = rejected_count >= target ? rejected_count - target
                                                   : target - rejected_count;
  assign take_upper     = any_rejected && rejected_error < accepted_error;
  assign final_code     = take_upper ? base + 1'b1 : base;
  assign final_error    = take_upper ? rejected_error : accepted_error;

  assign busy = state != IDLE && state != HALT;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      code           <= START_CODE;
      settle         <= '0;
      timer          <= '0;
      bit_index      <= 3'd4;
      base           <= '0;
      zero_pass      <= 1'b0;
      start_rise     <= '0;
      start_fall     <= '0;
      accepted_count <= '0;
      rejected_count <= '0;
      any_accepted   <= 1'b0;
      any_rejected   <= 1'b0;
      done           <= 1'b0;
      failed         <= 1'b0;
    end else begin
      done   <= 1'b0;
      failed <= 1'b0;

      if (!run)
        state <= IDLE;
      else
        case (state)

          // first trial
          IDLE: begin
            state        <= SETTLE;
            code         <= START_CODE;
            settle       <= '0;
            bit_index    <= 3'd4;
            base         <= '0;
            zero_pass    <= 1'b0;
            any_accepted <= 1'b0;
            any_rejected <= 1'b0;
          end

          // band settles
          SETTLE: begin
            settle <= settle + 1'b1;
            if (settle == SETTLE_CYCLES - 1'b1) begin
              state       <= COUNT;
              timer       <= '0;
              start_rise  <= count;
              start_fall  <= falling;
            end
          end

          // count one window
          COUNT: begin
            timer <= timer + 1'b1;
            if (timer == length - 1'b1) begin
              settle <= '0;
              if (zero_pass) begin
                accepted_count <= measured;
                state          <= FINISH;
              end else begin
                base         <= base_next;
                any_accepted <= any_accepted_next;
                if (accept)
                  accepted_count <= measured;
                else begin
                  rejected_count <= measured;
                  any_rejected   <= 1'b1;
                end

                // next trial, code 0 or the end
                if (bit_index != 3'd0) begin
                  bit_index <= bit_index - 1'b1;
                  code      <= base_next | (5'd1 << (bit_index - 1'b1));
                  state     <= SETTLE;
                end else if (!any_accepted_next) begin
                  zero_pass <= 1'b1;
                  code      <= 5'd0;
                  state     <= SETTLE;
                end else
                  state <= FINISH;
              end
            end
          end

          // choose and check the range
          FINISH: begin
            code  <= final_code;
            state <= HALT;
            if ((final_code == 5'd0 || final_code == 5'd31) && {2'b00, final_error} > tolerance)
              failed <= 1'b1;
            else
              done <= 1'b1;
          end

          HALT: ;

          default: state <= IDLE;
        endcase
    end

endmodule
