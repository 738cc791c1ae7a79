// ----------------------------------------------------------------------------
// tap_error.sv    tap with a frequency error or a delay
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module tap_error #(
  parameter real RELATIVE = 0.0
) (
  input  logic tap_in,
  input  logic enable,
  input  real  delay,
  output logic tap_out,
  output real  onset
);

  localparam real CLK_PERIOD = 2.0e3 / 150.0;

  logic delayed  = 1'b0;
  logic error    = 1'b0;
  logic override = 1'b0;

  initial onset = -1.0;

  always @(tap_in)
    delayed <= #(delay) tap_in;

  // The error tap takes over on a rising edge, so its onset is phase-continuous.
  always @(posedge delayed)
    if (enable && !override) begin
      error    = 1'b1;
      override = 1'b1;
      onset    = $realtime;
    end

  always @(posedge override)
    forever begin
      #(CLK_PERIOD / (1.0 + RELATIVE) / 2.0);
      error = !error;
    end

  assign tap_out = override ? error : delayed;

endmodule
