// ----------------------------------------------------------------------------
// bench_lock.sv    model closed around the control logic from reset
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module bench_lock;

  import grillquad_params::*;

  real  vdd, period_s, release_s, stop_s;
  logic ref_clock = 1'b0;
  logic rst_n;

  wire       clk_i, clk_q, clk75, tap75, order_ok;
  wire [4:0] band;
  wire [1:0] trim;
  wire [7:0] rdata;
  wire       en_bias, en_vco, en_div, hold, locked, lol, cal_fail;

  grillquad_model dut (
    .vdd       (vdd),
    .ref_clock (ref_clock),
    .clk_i     (clk_i),
    .clk_q     (clk_q),
    .clk75     (clk75),
    .tap75     (tap75),
    .band      (band),
    .trim      (trim),
    .en_bias   (en_bias),
    .en_vco    (en_vco),
    .en_div    (en_div),
    .hold      (hold),
    .order_ok  (order_ok)
  );

  grillquad_ctrl logic_top (
    .clk      (clk75),
    .tap      (tap75),
    .order_ok (order_ok),
    .rst_n    (rst_n),
    .addr     (3'd0),
    .wdata    (8'd0),
    .wr       (1'b0),
    .rdata    (rdata),
    .band     (band),
    .trim     (trim),
    .en_bias  (en_bias),
    .en_vco   (en_vco),
    .en_div   (en_div),
    .hold     (hold),
    .locked   (locked),
    .lol      (lol),
    .cal_fail (cal_fail)
  );

  // reference from time 0, reset released later
  initial begin
    vdd       = param("vdd");
    period_s  = 1.0 / param("reference_hz");
    release_s = plusarg("release_s", 0.1e-6);
    stop_s    = plusarg("stop_s", 45e-6);
    forever begin
      #(0.5 * period_s / PS);
      ref_clock = 1'b1;
      #(0.5 * period_s / PS);
      ref_clock = 1'b0;
    end
  end

  // An assignment, not a declared value, so the flops see a falling reset.
  initial begin
    rst_n = 1'b0;
    #(release_s / PS);
    rst_n = 1'b1;
    $display("release %.15e", $realtime * PS);
    #((stop_s - release_s) / PS);
    $display("result done");
    $finish;
  end

  // edges and events for the script
  always @(posedge ref_clock)
    $display("ref %.15e %.6f", $realtime * PS, dut.vctrl);

  always @(posedge dut.fb)
    $display("fb %.15e", $realtime * PS);

  always @(hold or locked or cal_fail or band or en_vco or order_ok)
    $display("state %.15e hold %b locked %b cal_fail %b band %0d en_vco %b order_ok %b",
             $realtime * PS, hold, locked, cal_fail, band, en_vco, order_ok);

endmodule
