// ----------------------------------------------------------------------------
// grillquad_monitor.sv    lock and loss-of-lock from tap counts
// ----------------------------------------------------------------------------

module grillquad_monitor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        ref_lost,
  input  logic [11:0] count,
  output logic        locked,
  output logic        lost,
  output logic        failed,
  output logic [11:0] window_count
);

  localparam logic [9:0]         LAST_CYCLE     = 10'd1023;
  localparam logic [11:0]        EXPECTED       = 12'd1024;
  localparam logic signed [5:0]  LOCK_TOLERANCE = 6'sd1;
  localparam logic signed [5:0]  FLAG_TOLERANCE = 6'sd3;
  localparam logic [1:0]         LAST_MISS      = 2'd3;

  logic               active;
  logic [9:0]         timer;
  logic [11:0]        start_count;
  logic               counting;
  logic [1:0]         misses;
  logic signed [5:0]  running;

  logic [11:0]        measured;
  logic signed [12:0] difference;
  logic signed [5:0]  error;
  logic signed [5:0]  running_next;
  logic               window_end;
  logic               within_lock;
  logic               within_flag;

  // Window error, clipped to the signed range of the running difference
  assign measured = count - start_count;

  assign difference = $signed({1'b0, measured}) - $signed({1'b0, EXPECTED});

  assign error = difference > 13'sd15  ? 6'sd15  :
                 difference < -13'sd15 ? -6'sd15 : difference[5:0];

  // A loop parked a few MHz short reads 2 counts a window and keeps slipping,
  // so the running difference since lock is held to the flag tolerance too.
  assign running_next = running + error;
  assign window_end   = active && timer == LAST_CYCLE;
  assign within_lock  = error >= -LOCK_TOLERANCE && error <= LOCK_TOLERANCE;
  assign within_flag  = error >= -FLAG_TOLERANCE && error <= FLAG_TOLERANCE
                        && running_next >= -FLAG_TOLERANCE && running_next <= FLAG_TOLERANCE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      active       <= 1'b0;
      timer        <= '0;
      start_count  <= '0;
      counting     <= 1'b0;
      misses       <= '0;
      running      <= '0;
      locked       <= 1'b0;
      lost         <= 1'b0;
      failed       <= 1'b0;
      window_count <= '0;
    end else begin
      lost   <= 1'b0;
      failed <= 1'b0;

      // stopped, or reference lost
      if (!run || ref_lost) begin
        active <= 1'b0;
        timer  <= '0;
        locked <= 1'b0;
        if (!run) begin
          counting <= 1'b1;
          misses   <= '0;
        end else if (locked) begin
          lost     <= 1'b1;
          counting <= 1'b0;
        end

      // first window opens
      end else if (!active) begin
        active      <= 1'b1;
        start_count <= count;

      // contiguous windows
      end else begin
        timer <= timer + 1'b1;
        if (window_end) begin
          start_count  <= count;
          window_count <= measured;

          // in lock
          if (locked) begin
            running <= running_next;
            if (!within_flag) begin
              locked   <= 1'b0;
              lost     <= 1'b1;
              counting <= 1'b0;
            end

          // acquiring
          end else if (within_lock) begin
            locked  <= 1'b1;
            running <= '0;
            misses  <= '0;
          end else if (counting) begin
            misses <= misses + 1'b1;
            if (misses == LAST_MISS) begin
              failed   <= 1'b1;
              counting <= 1'b0;
            end
          end
        end
      end
    end

endmodule
