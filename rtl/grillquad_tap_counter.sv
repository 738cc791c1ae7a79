// ----------------------------------------------------------------------------
// grillquad_tap_counter.sv    tap cycle count, sampled into clk
// ----------------------------------------------------------------------------

module grillquad_tap_counter #(
  parameter int WIDTH = 12
) (
  input  logic             tap,
  input  logic             tap_rst_n,
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_sampled;

  // Gray counter on tap
  assign binary_next = binary + 1'b1;

  always_ff @(posedge tap or negedge tap_rst_n)
    if (!tap_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // sample into clk
  grillquad_sync #(.WIDTH(WIDTH)) sample (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (gray),
    .q     (gray_sampled)
  );

  // Gray to binary
  for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
    assign count[i] = ^gray_sampled[WIDTH-1:i];
  end

endmodule
