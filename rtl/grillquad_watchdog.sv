// ----------------------------------------------------------------------------
// grillquad_watchdog.sv    reference loss seen from the tap
// ----------------------------------------------------------------------------

module grillquad_watchdog (
  input  logic clk,
  input  logic rst_n,
  input  logic tap,
  input  logic tap_rst_n,
  output logic ref_lost,
  output logic ref_lost_clk
);

  localparam logic [3:0] LIMIT = 4'd15;

  logic [2:0] phase;
  logic       beat;
  logic       previous;
  logic       changed;
  logic [3:0] idle;
  logic [3:0] idle_next;

  // Beat changes every fourth clk edge. A beat on every edge, sampled on a tap
  // of the same frequency at a fixed phase, could read as stopped in lock.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      phase <= '0;
    else
      phase <= phase + 1'b1;

  // beat into the tap domain
  grillquad_sync beat_sync (
    .clk   (tap),
    .rst_n (tap_rst_n),
    .d     (phase[2]),
    .q     (beat)
  );

  // tap cycles since the last beat change
  assign changed   = beat ^ previous;
  assign idle_next = changed ? 4'd0 : (idle == LIMIT ? LIMIT : idle + 1'b1);

  always_ff @(posedge tap or negedge tap_rst_n)
    if (!tap_rst_n) begin
      previous <= 1'b0;
      idle     <= '0;
      ref_lost <= 1'b0;
    end else begin
      previous <= beat;
      idle     <= idle_next;
      ref_lost <= idle_next == LIMIT;
    end

  // loss into clk, seen once the reference is back
  grillquad_sync lost_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (ref_lost),
    .q     (ref_lost_clk)
  );

endmodule
