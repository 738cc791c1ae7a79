// ----------------------------------------------------------------------------
// grillquad_tap_counter.sv    tap edge counts, sampled into clk
// ----------------------------------------------------------------------------

module grillquad_tap_counter #(
  parameter int WIDTH = 12
) (
  input  logic             tap,
  input  logic             tap_rst_n,
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] count,
  output logic [WIDTH-1:0] falling
);

  logic [WIDTH-1:0] rise_binary;
  logic [WIDTH-1:0] rise_next;
  logic [WIDTH-1:0] rise_gray;
  logic [WIDTH-1:0] rise_sampled;
  logic [WIDTH-1:0] fall_binary;
  logic [WIDTH-1:0] fall_next;
  logic [WIDTH-1:0] fall_gray;
  logic [WIDTH-1:0] fall_sampled;

  // Gray counter on rising tap edges
  assign rise_next = rise_binary + 1'b1;

  always_ff @(posedge tap or negedge tap_rst_n)
    if (!tap_rst_n) begin
      rise_binary <= '0;
      rise_gray   <= '0;
    end else begin
      rise_binary <= rise_next;
      rise_gray   <= rise_next ^ (rise_next >> 1);
    end

  // Gray counter on falling tap edges
  // The reset is released on a rising tap edge, half a tap period before the
  // first falling edge, so no second reset synchroniser is needed.
  assign fall_next = fall_binary + 1'b1;

  always_ff @(negedge tap or negedge tap_rst_n)
    if (!tap_rst_n) begin
      fall_binary <= '0;
      fall_gray   <= '0;
    end else begin
      fall_binary <= fall_next;
      fall_gray   <= fall_next ^ (fall_next >> 1);
    end

  // sample into clk
  grillquad_sync #(.WIDTH(WIDTH)) rise_sample (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (rise_gray),
    .q     (rise_sampled)
  );

  grillquad_sync #(.WIDTH(WIDTH)) fall_sample (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (fall_gray),
    .q     (fall_sampled)
  );

  // Gray to binary
  for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
    assign count[i]   = ^rise_sampled[WIDTH-1:i];
    assign falling[i] = ^fall_sampled[WIDTH-1:i];
  end

endmodule
