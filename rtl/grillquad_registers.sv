// ----------------------------------------------------------------------------
// grillquad_registers.sv    register block on the 8-bit bus
// ----------------------------------------------------------------------------

module grillquad_registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        wr,
  output logic [7:0]  rdata,
  output logic        enable,
  output logic        auto_recal,
  output logic        manual_band,
  output logic        manual_hold,
  output logic        restart,
  output logic        lol_clear,
  output logic [4:0]  band_manual,
  output logic [1:0]  trim,
  output logic [7:0]  window,
  input  logic        locked,
  input  logic        lol,
  input  logic        cal_fail,
  input  logic        order_fail,
  input  logic        searching,
  input  logic        ref_lost,
  input  logic [4:0]  band,
  input  logic [11:0] count
);

  localparam logic [2:0] CTRL       = 3'd0;
  localparam logic [2:0] BAND_MAN   = 3'd1;
  localparam logic [2:0] TRIM       = 3'd2;
  localparam logic [2:0] WINDOW     = 3'd3;
  localparam logic [2:0] STATUS     = 3'd4;
  localparam logic [2:0] BAND       = 3'd5;
  localparam logic [2:0] COUNT_LOW  = 3'd6;
  localparam logic [2:0] COUNT_HIGH = 3'd7;

  // Reset values
  // TRIM 01 is the pump's nominal code and WINDOW 32 is 512 reference cycles.
  localparam logic [4:0] BAND_RESET   = 5'd16;
  localparam logic [1:0] TRIM_RESET   = 2'b01;
  localparam logic [7:0] WINDOW_RESET = 8'd32;

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= 1'b1;
      auto_recal  <= 1'b1;
      manual_band <= 1'b0;
      manual_hold <= 1'b0;
      restart     <= 1'b0;
      lol_clear   <= 1'b0;
      band_manual <= BAND_RESET;
      trim        <= TRIM_RESET;
      window      <= WINDOW_RESET;
    end else begin
      restart   <= wr && addr == CTRL && wdata[7];
      lol_clear <= wr && addr == STATUS && wdata[1];
      if (wr)
        case (addr)
          CTRL: begin
            enable      <= wdata[0];
            auto_recal  <= wdata[1];
            manual_band <= wdata[2];
            manual_hold <= wdata[3];
          end
          BAND_MAN: band_manual <= wdata[4:0];
          TRIM:     trim        <= wdata[1:0];
          WINDOW:   window      <= wdata;
          default: ;
        endcase
    end

  // reads, registered
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else
      case (addr)
        CTRL:       rdata <= {4'b0000, manual_hold, manual_band, auto_recal, enable};
        BAND_MAN:   rdata <= {3'b000, band_manual};
        TRIM:       rdata <= {6'b000000, trim};
        WINDOW:     rdata <= window;
        STATUS:     rdata <= {2'b00, ref_lost, searching, order_fail, cal_fail, lol, locked};
        BAND:       rdata <= {3'b000, band};
        COUNT_LOW:  rdata <= count[7:0];
        COUNT_HIGH: rdata <= {4'b0000, count[11:8]};
        default:    rdata <= '0;
      endcase

endmodule
