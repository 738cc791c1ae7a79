// ----------------------------------------------------------------------------
// bench_step.sv    model in lock, phase step and temperature ramp
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module bench_step;

  import grillquad_params::*;

  real    vdd;
  real    period_s, first_s, ramp_s, temp_low, temp_high;
  integer cycles, edges;
  logic   ref_clock = 1'b0;
  logic [4:0] band;
  logic [1:0] trim;

  wire clk_i, clk_q, clk75, tap75, order_ok;

  grillquad_model dut (
    .vdd       (vdd),
    .ref_clock (ref_clock),
    .clk_i     (clk_i),
    .clk_q     (clk_q),
    .clk75     (clk75),
    .tap75     (tap75),
    .band      (band),
    .trim      (trim),
    .en_bias   (1'b1),
    .en_vco    (1'b1),
    .en_div    (1'b1),
    .hold      (1'b0),
    .order_ok  (order_ok)
  );

  initial begin
    vdd      = param("vdd");
    period_s = 1.0 / param("reference_hz");
    first_s  = plusarg("first_s", period_s);
    cycles   = $rtoi(plusarg("cycles", 100.0));
    band     = $rtoi(plusarg("band", 0.0));
    trim     = $rtoi(plusarg("trim", 1.0));
    ramp_s   = plusarg("ramp_s", 0.0);
    edges    = 0;
    #(first_s / PS);
    forever begin
      ref_clock = 1'b1;
      #(0.5 * period_s / PS);
      ref_clock = 1'b0;
      #(0.5 * period_s / PS);
    end
  end

  // temperature ramp, up and back
  initial
    if (ramp_s > 0.0) begin
      temp_low  = plusarg("temp_low", -40.0);
      temp_high = plusarg("temp_high", 105.0);
      dut.temperature = temp_low;
      #(first_s / PS);
      for (int step = 1; step <= 200; step++) begin
        #(ramp_s / 100.0 / PS);
        dut.temperature = step <= 100 ? temp_low + (temp_high - temp_low) * step / 100.0
                                      : temp_high - (temp_high - temp_low) * (step - 100) / 100.0;
      end
    end

  // edges and state for the script
  always @(posedge ref_clock) begin
    $display("ref %.15e %.6f %.3f", $realtime * PS, dut.vctrl, dut.temperature);
    edges = edges + 1;
    if (edges > cycles) begin
      #(0.5 * period_s / PS);
      $display("result done");
      $finish;
    end
  end

  always @(posedge dut.fb)
    $display("fb %.15e", $realtime * PS);

endmodule
