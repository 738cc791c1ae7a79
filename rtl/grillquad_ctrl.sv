// ----------------------------------------------------------------------------
// grillquad_ctrl.sv    control logic of the synthesizer
// ----------------------------------------------------------------------------

module grillquad_ctrl (
  input  logic       clk,
  input  logic       tap,
  input  logic       order_ok,
  input  logic       rst_n,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       wr,
  output logic [7:0] rdata,
  output logic [4:0] band,
  output logic [1:0] trim,
  output logic       en_bias,
  output logic       en_vco,
  output logic       en_div,
  output logic       hold,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail
);

  logic        clk_rst_n;
  logic        tap_rst_n;
  logic        order_sync;
  logic [11:0] count;
  logic [11:0] falling;
  logic        ref_lost;
  logic        ref_lost_clk;

  logic        enable;
  logic        auto_recal;
  logic        manual_band;
  logic        manual_hold;
  logic        restart;
  logic        lol_clear;
  logic [4:0]  band_manual;
  logic [7:0]  window;

  logic        search_run;
  logic [4:0]  search_code;
  logic        search_busy;
  logic        search_done;
  logic        search_failed;

  logic        monitor_run;
  logic        monitor_locked;
  logic        monitor_lost;
  logic        monitor_failed;
  logic [11:0] window_count;

  logic        hold_sequence;
  logic        lol_sticky;
  logic        order_fail;

  // resets, released on each domain's own edge
  grillquad_sync clk_reset (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (clk_rst_n)
  );

  grillquad_sync tap_reset (
    .clk   (tap),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (tap_rst_n)
  );

  // order detector into clk
  grillquad_sync order_input (
    .clk   (clk),
    .rst_n (clk_rst_n),
    .d     (order_ok),
    .q     (order_sync)
  );

  // tap edge counts and reference watchdog
  grillquad_tap_counter tap_counter (
    .tap       (tap),
    .tap_rst_n (tap_rst_n),
    .clk       (clk),
    .rst_n     (clk_rst_n),
    .count     (count),
    .falling   (falling)
  );

  grillquad_watchdog watchdog (
    .clk          (clk),
    .rst_n        (clk_rst_n),
    .tap          (tap),
    .tap_rst_n    (tap_rst_n),
    .ref_lost     (ref_lost),
    .ref_lost_clk (ref_lost_clk)
  );

  // registers
  grillquad_registers registers (
    .clk         (clk),
    .rst_n       (clk_rst_n),
    .addr        (addr),
    .wdata       (wdata),
    .wr          (wr),
    .rdata       (rdata),
    .enable      (enable),
    .auto_recal  (auto_recal),
    .manual_band (manual_band),
    .manual_hold (manual_hold),
    .restart     (restart),
    .lol_clear   (lol_clear),
    .band_manual (band_manual),
    .trim        (trim),
    .window      (window),
    .locked      (monitor_locked && !ref_lost_clk),
    .lol         (lol_sticky || ref_lost_clk),
    .cal_fail    (cal_fail),
    .order_fail  (order_fail),
    .searching   (search_busy),
    .ref_lost    (ref_lost_clk),
    .band        (band),
    .count       (window_count)
  );

  // start-up and calibration
  grillquad_sequencer sequencer (
    .clk            (clk),
    .rst_n          (clk_rst_n),
    .enable         (enable),
    .auto_recal     (auto_recal),
    .manual_band    (manual_band),
    .restart        (restart),
    .lol_clear      (lol_clear),
    .order_ok       (order_sync),
    .count          (count),
    .ref_lost       (ref_lost_clk),
    .search_done    (search_done),
    .search_failed  (search_failed),
    .monitor_lost   (monitor_lost),
    .monitor_failed (monitor_failed),
    .en_bias        (en_bias),
    .en_vco         (en_vco),
    .en_div         (en_div),
    .hold           (hold_sequence),
    .search_run     (search_run),
    .monitor_run    (monitor_run),
    .lol            (lol_sticky),
    .cal_fail       (cal_fail),
    .order_fail     (order_fail)
  );

  grillquad_search search (
    .clk     (clk),
    .rst_n   (clk_rst_n),
    .run     (search_run),
    .window  (window),
    .count   (count),
    .falling (falling),
    .code    (search_code),
    .busy    (search_busy),
    .done    (search_done),
    .failed  (search_failed)
  );

  grillquad_monitor monitor (
    .clk          (clk),
    .rst_n        (clk_rst_n),
    .run          (monitor_run),
    .ref_lost     (ref_lost_clk),
    .count        (count),
    .locked       (monitor_locked),
    .lost         (monitor_lost),
    .failed       (monitor_failed),
    .window_count (window_count)
  );

  // outputs
  // A stopped reference stops clk, so the watchdog's tap-domain flag gates
  // locked and lol directly.
  assign band   = manual_band ? band_manual : search_code;
  assign hold   = hold_sequence || manual_hold;
  assign locked = monitor_locked && !ref_lost;
  assign lol    = lol_sticky || ref_lost;

endmodule
