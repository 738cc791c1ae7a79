// ----------------------------------------------------------------------------
// tb_reset.sv    unknown outputs of the logic after reset
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_reset;

  localparam real CLK_PERIOD = 2.0e3 / 150.0;
  localparam real TAP_PERIOD = 12.9;
  localparam int  OUTPUTS    = 10;

  logic       clk = 1'b0;
  logic       tap = 1'bx;
  bit         tap_on = 1'b0;
  logic       order_ok = 1'bx;
  logic       rst_n;
  logic [2:0] addr = 3'bxxx;
  logic [7:0] wdata = 8'hxx;
  logic       wr = 1'bx;

  wire  [7:0] rdata;
  wire  [4:0] band;
  wire  [1:0] trim;
  wire        en_bias, en_vco, en_div, hold, locked, lol, cal_fail;

  grillquad_ctrl dut (
    .clk      (clk),
    .tap      (tap),
    .order_ok (order_ok),
    .rst_n    (rst_n),
    .addr     (addr),
    .wdata    (wdata),
    .wr       (wr),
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

  always #(CLK_PERIOD / 2.0) clk = !clk;

  // Tap is asynchronous to clk and toggles only once enabled.
  always begin
    #(TAP_PERIOD / 2.0);
    if (tap_on)
      tap = (tap === 1'b1) ? 1'b0 : 1'b1;
  end

  // Order detector valid once the dividers run
  always @(posedge en_div)
    order_ok = 1'b1;

  // ------------------------------------------------------------ unknowns ---

  bit [OUTPUTS-1:0] unknown = '0;
  int               samples = 0;
  bit               watching = 1'b0;

  task automatic sample();
    logic [OUTPUTS-1:0] known;
    known = {$isunknown(rdata), $isunknown(band), $isunknown(trim), $isunknown(en_bias),
             $isunknown(en_vco), $isunknown(en_div), $isunknown(hold), $isunknown(locked),
             $isunknown(lol), $isunknown(cal_fail)};
    samples++;
    if (known != 0)
      $display("unknown output at %0.3f us: rdata %b band %b trim %b en %b%b%b hold %b locked %b lol %b cal_fail %b",
               $realtime / 1e3, rdata, band, trim, en_bias, en_vco, en_div, hold, locked, lol, cal_fail);
    unknown |= known;
  endtask

  always @(clk or tap)
    if (watching) begin
      #(0.5);
      sample();
    end

  // ----------------------------------------------------------------- main ---

  initial begin

    // reset with every input unknown and tap still
    #(3.3);
    rst_n = 1'b0;
    #(1.0);
    watching = 1'b1;
    sample();
    #(20 * CLK_PERIOD);

    // bus idle with address and data unknown
    wr = 1'b0;
    #(5 * CLK_PERIOD);

    // release on clk, then the oscillator starts
    @(negedge clk);
    rst_n = 1'b1;
    #(30 * CLK_PERIOD);
    tap_on = 1'b1;
    #(600 * CLK_PERIOD);

    // reset asserted between edges, tap still running
    #(4.7);
    rst_n = 1'b0;
    #(1.0);
    sample();
    #(40 * CLK_PERIOD);

    // tap stopped in reset, then released again
    tap_on = 1'b0;
    #(10 * CLK_PERIOD);
    @(negedge clk);
    rst_n = 1'b1;
    #(10 * CLK_PERIOD);
    tap_on = 1'b1;
    #(2000 * CLK_PERIOD);

    $display("summary reset samples=%0d unknown_outputs=%0d", samples, $countones(unknown));
    $finish;
  end

endmodule
