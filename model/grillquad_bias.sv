// ----------------------------------------------------------------------------
// grillquad_bias.sv    beta-multiplier bias with its output gates
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module grillquad_bias (
  input  logic en_bias,
  input  logic en_vco,
  input  logic en_div,
  output logic valid,
  output logic vco_on,
  output logic div_on
);

  import grillquad_params::*;

  real    startup_s = -1.0;
  integer starts = 0;
  integer ready  = 0;

  // The step subset has no start-up time, so it runs only started running.
  initial begin
    valid = $test$plusargs("running");
    if (param("step_subset") == 0.0)
      startup_s = param("bias_startup_s");
    else if (!valid)
      $fatal(1, "model: the step subset has no bias start-up time, so it runs only with +running");
  end

  // valid a start-up time after enable
  // Each change of en_bias is numbered, so a start-up that an earlier
  // disable cut short never sets valid.
  always @(en_bias) begin
    starts = starts + 1;
    if (en_bias === 1'b0)
      valid = 1'b0;
    else if (en_bias === 1'b1 && startup_s >= 0.0)
      ready <= #(startup_s / PS) starts;
  end

  always @(ready)
    if (ready == starts && en_bias === 1'b1)
      valid = 1'b1;

  // gated outputs
  assign vco_on = valid && en_vco === 1'b1;
  assign div_on = valid && en_div === 1'b1;

  // bias valid before en_vco acts
  always @(posedge en_vco)
    assert (valid) else
      $error("model: en_vco rose before the bias was valid (start-up %0.3f us)",
             startup_s * 1e6);

  always @(posedge en_div)
    assert (valid) else
      $error("model: en_div rose before the bias was valid");

endmodule
