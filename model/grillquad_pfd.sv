// ----------------------------------------------------------------------------
// grillquad_pfd.sv    tri-state phase-frequency detector
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module grillquad_pfd (
  input  logic ref_clock,
  input  logic fb,
  output logic up,
  output logic dn
);

  import grillquad_params::*;

  real reset_pulse_s;
  real dead_zone_s;
  real both_since = -1.0;
  real width_s;

  logic clearing = 1'b0;
  logic both;

  initial begin
    reset_pulse_s = param("pfd_reset_pulse_s");
    dead_zone_s   = param("pfd_dead_zone_s");
    up            = 1'b0;
    dn            = 1'b0;

    // reset pulse wider than the pump's dead zone
    assert (reset_pulse_s > dead_zone_s) else
      $error("model: detector reset pulse %0.1f ps is not wider than the dead zone %0.1f ps",
             reset_pulse_s / PS, dead_zone_s / PS);
  end

  // Edges that arrive while the flops are held in reset are lost, as in the
  // kit flops, which is what limits the detector near 2 pi.
  always @(posedge ref_clock)
    if (!clearing)
      up = 1'b1;

  always @(posedge fb)
    if (!clearing)
      dn = 1'b1;

  // reset through the delay
  always @(posedge up or posedge dn)
    if (up && dn && !clearing) begin
      clearing = 1'b1;
      #(reset_pulse_s / PS);
      up         = 1'b0;
      dn         = 1'b0;
      clearing   = 1'b0;
    end

  // reset pulse width
  assign both = up && dn;

  always @(posedge both)
    both_since = $realtime;

  always @(negedge both)
    if (both_since >= 0.0) begin
      width_s = ($realtime - both_since) * PS;
      assert (width_s > reset_pulse_s - 1e-15 && width_s < reset_pulse_s + 1e-15) else
        $error("model: detector reset pulse %0.2f ps, %0.2f ps expected",
               width_s / PS, reset_pulse_s / PS);
    end

endmodule
