// ----------------------------------------------------------------------------
// tb_logic.sv    control logic closed around the model
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_logic;

  // Timing in ns and cycle counts
  localparam real REFERENCE_PERIOD = 1.0e3 / 150.0;
  localparam real CLK_PERIOD       = 2.0 * REFERENCE_PERIOD;
  localparam int  WINDOW_CLK       = 1024;
  localparam int  WINDOW_REFERENCE = 2048;
  localparam int  DETECT_LIMIT     = 4096;
  localparam int  LOCK_LIMIT       = 15000;
  localparam int  SEARCH_LIMIT     = 2500;
  localparam int  RUN_LIMIT        = 100000;
  localparam int  QUIET_WINDOWS    = 20;
  localparam int  SWEEP_WINDOWS    = 16;

  // One search count, an edge of the tap in 512 reference cycles
  localparam real TARGET_HZ        = 4.8e9;
  localparam real COUNT_HZ         = 4.8e9 / 512.0;

  // Search states as numbered in grillquad_search
  localparam int  SEARCH_COUNT     = 2;

  // Register addresses
  localparam logic [2:0] CTRL     = 3'd0;
  localparam logic [2:0] BAND_MAN = 3'd1;
  localparam logic [2:0] TRIM     = 3'd2;
  localparam logic [2:0] WINDOW   = 3'd3;
  localparam logic [2:0] STATUS   = 3'd4;
  localparam logic [2:0] BAND     = 3'd5;
  localparam logic [2:0] COUNT_LO = 3'd6;
  localparam logic [2:0] COUNT_HI = 3'd7;

  // Copies of the logic watching the same clk and tap
  localparam int DETECT_COPIES = 16;
  localparam int DRIFT_HIGH    = 16;
  localparam int DRIFT_LOW     = 17;
  localparam int OFFSET_HIGH   = 18;
  localparam int OFFSET_LOW    = 19;
  localparam int SWEEP         = 20;
  localparam int COPIES        = 21;

  // -------------------------------------------------------------- harness ---

  real        vdd = 1.8;
  logic       reference = 1'b0;
  bit         reference_on = 1'b1;
  logic       rst_n;
  logic [2:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       wr = 1'b0;

  wire  [7:0] rdata;
  wire  [4:0] band;
  wire  [1:0] trim;
  wire        en_bias, en_vco, en_div, hold, locked, lol, cal_fail;
  wire        clk_i, clk_q, clk75, tap75, order_ok;

  // Tap of the driving logic, with a count error where frozen or inverted
  bit         tap_freeze = 1'b0;
  logic       tap_frozen = 1'b0;
  bit         tap_invert = 1'b0;
  wire        tap = tap_freeze ? tap_frozen : tap75 ^ tap_invert;

  always begin
    #(REFERENCE_PERIOD / 2.0);
    if (reference_on)
      reference = !reference;
  end

  grillquad_model model (
    .vdd       (vdd),
    .ref_clock (reference),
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

  grillquad_ctrl dut (
    .clk      (clk75),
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

  // ---------------------------------------------------------------- copies ---

  // The copies see the model's clk and tap, each through its own error or
  // delay, and drive nothing. Their searches count the same tap, so they lock
  // together with the driving logic.
  logic [COPIES-1:0] copy_enable = '0;
  wire  [COPIES-1:0] copy_tap, copy_locked, copy_lol, copy_cal_fail, copy_hold;
  real               copy_onset [COPIES];
  real               copy_flag [COPIES];
  bit   [COPIES-1:0] copy_ever_locked = '0;
  bit   [COPIES-1:0] copy_ever_lost = '0;
  real               sweep_delay = 0.0;

  genvar i;

  for (i = 0; i < COPIES; i++) begin : copies
    localparam real RELATIVE =
      i < DETECT_COPIES ? (i < DETECT_COPIES / 2 ? -0.005 : 0.005) :
      i == DRIFT_HIGH || i == OFFSET_HIGH ? 0.002 :
      i == DRIFT_LOW  || i == OFFSET_LOW  ? -0.002 : 0.0;

    real onset;

    tap_error #(.RELATIVE(RELATIVE)) error (
      .tap_in  (tap75),
      .enable  (copy_enable[i]),
      .delay   (i == SWEEP ? sweep_delay : 0.0),
      .tap_out (copy_tap[i]),
      .onset   (onset)
    );

    grillquad_ctrl watcher (
      .clk      (clk75),
      .tap      (copy_tap[i]),
      .order_ok (order_ok),
      .rst_n    (rst_n),
      .addr     (3'd0),
      .wdata    (8'd0),
      .wr       (1'b0),
      .rdata    (),
      .band     (),
      .trim     (),
      .en_bias  (),
      .en_vco   (),
      .en_div   (),
      .hold     (copy_hold[i]),
      .locked   (copy_locked[i]),
      .lol      (copy_lol[i]),
      .cal_fail (copy_cal_fail[i])
    );

    initial copy_flag[i] = -1.0;

    always @(onset)
      copy_onset[i] = onset;

    always @(posedge copy_lol[i])
      if (copy_flag[i] < 0.0)
        copy_flag[i] = $realtime;

    always @(posedge copy_locked[i])
      copy_ever_locked[i] = 1'b1;

    always @(posedge copy_lol[i] or negedge copy_locked[i])
      copy_ever_lost[i] = 1'b1;
  end

  // offsets from the release of hold
  always @(negedge copy_hold[OFFSET_HIGH])
    copy_enable[OFFSET_HIGH] = 1'b1;

  always @(negedge copy_hold[OFFSET_LOW])
    copy_enable[OFFSET_LOW] = 1'b1;

  // --------------------------------------------------------------- events ---

  int lol_rises     = 0;
  int locked_rises  = 0;
  int locked_falls  = 0;
  int vco_starts    = 0;
  int search_starts = 0;
  int lost_rises    = 0;

  always @(posedge lol)    lol_rises++;
  always @(posedge locked) locked_rises++;
  always @(negedge locked) locked_falls++;
  always @(posedge en_vco) vco_starts++;
  always @(posedge dut.search_run) search_starts++;
  always @(posedge dut.ref_lost) lost_rises++;

  // Landing at the search voltage, read once the found code is set
  real landing_hz = 0.0;
  real landing_step_hz = 0.0;
  int  landings = 0;
  bit  landing_nearer = 1'b0;

  // The found code must be the bracketing code whose count erred less.
  always @(posedge dut.search_done) begin
    #(1.0);
    landing_hz      = model.frequency - TARGET_HZ;
    landing_step_hz = local_step(band, model.vctrl);
    landing_nearer  = !dut.search.any_rejected
                      || (dut.search.code == dut.search.base
                          ? dut.search.accepted_error <= dut.search.rejected_error
                          : dut.search.rejected_error <= dut.search.accepted_error);
    landings++;
  end

  // --------------------------------------------------------------- checks ---

  string case_name   = "";
  int    failures    = 0;
  int    checks      = 0;
  int    detect_max  = -1;
  int    false_flags = 0;
  real   vctrl_low   = 0.0;
  real   vctrl_high  = 0.0;

  function automatic void check(input string name, input bit ok);
    checks++;
    if (ok)
      $display("check %s pass", name);
    else begin
      failures++;
      $display("check %s MISS at %0.3f us", name, $realtime / 1e3);
    end
  endfunction

  task automatic finish();
    $display("summary %s failures=%0d checks=%0d detect_cycles=%0d false_flags=%0d",
             case_name, failures, checks, detect_max, false_flags);
    $finish;
  endtask

  // Runs are bounded by simulated reference cycles.
  initial begin
    #(RUN_LIMIT * REFERENCE_PERIOD);
    check("run_limit", 1'b0);
    finish();
  end

  // -------------------------------------------------------------- helpers ---

  task automatic wait_reference(input int cycles);
    #(cycles * REFERENCE_PERIOD);
  endtask

  task automatic wait_locked(input int limit, output bit ok);
    ok = 1'b0;
    for (int n = 0; n < limit && !ok; n++)
      if (locked === 1'b1)
        ok = 1'b1;
      else
        #(REFERENCE_PERIOD);
  endtask

  task automatic wait_search_end(input int limit, output bit done);
    bit ended;
    ended = 1'b0;
    done  = 1'b0;
    for (int n = 0; n < limit && !ended; n++) begin
      @(posedge clk75);
      ended = dut.search_done === 1'b1 || dut.search_failed === 1'b1;
      done  = dut.search_done === 1'b1;
    end
  endtask

  task automatic wait_step(input int step);
    while (!(dut.search.state == SEARCH_COUNT && dut.search.bit_index == step
             && !dut.search.zero_pass))
      @(posedge clk75);
  endtask

  task automatic wait_window_end();
    @(posedge clk75);
    while (!dut.monitor.window_end)
      @(posedge clk75);
  endtask

  task automatic reset_logic();
    #(1.0);
    rst_n = 1'b0;
    wait_reference(20);
    @(negedge clk75);
    rst_n = 1'b1;
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk75);
    addr  = address;
    wdata = data;
    wr    = 1'b1;
    @(negedge clk75);
    wr    = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(negedge clk75);
    addr = address;
    @(negedge clk75);
    data = rdata;
  endtask

  // One search count removed or added. The tap is held over one of its edges
  // and then follows inverted, or is inverted inside a pulse, so the change is
  // one edge, where a masked or split pulse would be two.
  task automatic count_error(input int sign);
    @(posedge tap75);
    #(CLK_PERIOD / 8.0);
    if (sign < 0) begin
      tap_frozen = tap;
      tap_freeze = 1'b1;
      @(tap75);
      #(CLK_PERIOD / 8.0);
      tap_invert = !tap_invert;
      tap_freeze = 1'b0;
    end else
      tap_invert = !tap_invert;
  endtask

  // Larger of the band steps on either side of a code at vctrl
  function automatic real local_step(input logic [4:0] code, input real v);
    real below, above;
    below = code == 5'd0  ? 0.0 : model.qvco.tank(code - 1'b1, v) - model.qvco.tank(code, v);
    above = code == 5'd31 ? 0.0 : model.qvco.tank(code, v) - model.qvco.tank(code + 1'b1, v);
    return below > above ? below : above;
  endfunction

  // Found code within half a band step and one count of the target
  task automatic check_landing(input string name, input int searches);
    real limit;
    limit = landing_step_hz / 2.0 + COUNT_HZ;
    $display("%s lands at band %0d %+0.2f MHz from the target, step %0.2f MHz, limit %0.2f MHz",
             name, band, landing_hz / 1e6, landing_step_hz / 1e6, limit / 1e6);
    check({name, "_landing"}, landings == searches && landing_step_hz > 0.0
                              && (landing_hz < 0.0 ? -landing_hz : landing_hz) <= limit);
    check({name, "_nearer_count"}, landings == searches && landing_nearer);
  endtask

  // Settled loop: tap counted against the reference, vctrl in its usable range
  task automatic check_settled(input string name);
    int taps;
    taps = 0;
    wait_reference(800);
    fork
      wait_reference(1000);
      forever @(posedge tap75) taps++;
    join_any
    disable fork;
    $display("%s settles at band %0d, vctrl %0.3f V, %0d taps in 1000 reference cycles",
             name, band, model.vctrl, taps);
    check({name, "_settled"}, taps >= 499 && taps <= 501);
    check({name, "_vctrl_usable"}, model.vctrl >= vctrl_low && model.vctrl <= vctrl_high);
  endtask

  // ---------------------------------------------------------------- cases ---

  task automatic register_case();
    logic [7:0] data;
    reset_logic();
    wait_reference(10);
    read_register(CTRL, data);
    check("ctrl_reset", data === 8'h03);
    read_register(TRIM, data);
    check("trim_reset", data === 8'h01 && trim === 2'b01);
    read_register(WINDOW, data);
    check("window_reset", data === 8'd32);
    read_register(BAND_MAN, data);
    check("band_man_reset", data === 8'd16);
    write_register(BAND_MAN, 8'hff);
    read_register(BAND_MAN, data);
    check("band_man_width", data === 8'h1f);
    write_register(BAND_MAN, 8'd16);
    write_register(TRIM, 8'h02);
    check("trim_output", trim === 2'b10);
    write_register(TRIM, 8'h01);
  endtask

  task automatic control_case();
    logic [7:0] data;
    reset_logic();
    wait_reference(10);

    // manual band skips the search
    write_register(BAND_MAN, 8'd14);
    write_register(CTRL, 8'h05);
    wait_reference(500);
    check("manual_band", band === 5'd14 && hold === 1'b0 && search_starts == 0);
    read_register(STATUS, data);
    check("manual_not_searching", data[4] === 1'b0);

    // manual hold over the sequencer
    write_register(CTRL, 8'h0d);
    check("manual_hold", hold === 1'b1);

    // disable turns everything off
    write_register(CTRL, 8'h00);
    wait_reference(4);
    check("disabled", en_bias === 1'b0 && en_vco === 1'b0 && en_div === 1'b0 && hold === 1'b1);

    // restart runs the whole sequence again
    write_register(CTRL, 8'h03);
    wait_reference(500);
    check("enabled_again", en_vco === 1'b1 && search_starts == 1);
    write_register(CTRL, 8'h83);
    wait_reference(4);
    check("restart", en_bias === 1'b1 && en_vco === 1'b0 && hold === 1'b1);
    wait_reference(500);
    read_register(CTRL, data);
    check("restart_reads_zero", data === 8'h03 && search_starts == 2);
  endtask

  task automatic lock_case();
    bit         ok;
    real        start;
    logic [7:0] data;
    logic [7:0] high;
    int         searches;
    searches = landings;
    reset_logic();
    start = $realtime;
    wait_locked(LOCK_LIMIT, ok);
    check("locks", ok);
    $display("locked flag %0.2f us after reset, band %0d, vctrl %0.3f V",
             ($realtime - start) / 1e3, band, model.vctrl);
    check_landing("lock", searches + 1);
    check("no_cal_fail", cal_fail === 1'b0);
    check("no_lol", lol === 1'b0);
    check("enables", en_bias === 1'b1 && en_vco === 1'b1 && en_div === 1'b1);
    check("hold_released", hold === 1'b0);
    read_register(STATUS, data);
    check("status_locked", data === 8'h01);
    read_register(BAND, data);
    check("band_register", data === {3'b000, band});
    read_register(COUNT_LO, data);
    read_register(COUNT_HI, high);
    check("count_register", {high, data} >= 16'd1023 && {high, data} <= 16'd1025);
    check("vctrl_usable", model.vctrl >= vctrl_low && model.vctrl <= vctrl_high);
  endtask

  task automatic monitor_case();
    int  flags;
    int  lost;
    int  cycles;
    real relative;
    lost = lost_rises;

    // onsets spread over one window, after the first window in lock
    fork
      begin
        wait_window_end();
        for (int position = 0; position < 8; position++) begin
          copy_enable[position]     = 1'b1;
          copy_enable[position + 8] = 1'b1;
          repeat (WINDOW_CLK / 8)
            @(posedge clk75);
        end
      end
      begin
        wait_window_end();
        repeat (37)
          @(posedge clk75);
        copy_enable[DRIFT_HIGH] = 1'b1;
        copy_enable[DRIFT_LOW]  = 1'b1;
      end
      begin
        wait_window_end();
        copy_ever_lost[SWEEP] = 1'b0;
        for (int n = 1; n <= SWEEP_WINDOWS * WINDOW_REFERENCE; n++) begin
          #(REFERENCE_PERIOD);
          sweep_delay = CLK_PERIOD * n / (SWEEP_WINDOWS * WINDOW_REFERENCE);
        end
      end
      begin
        flags = lol_rises + locked_falls;
        repeat (QUIET_WINDOWS)
          wait_window_end();
        flags = lol_rises + locked_falls - flags;
      end
    join

    // quiet hold of the driving logic
    false_flags += flags;
    check("hold_no_flag", flags == 0);
    check("hold_no_reference_loss", lost_rises == lost);
    check("hold_locked", locked === 1'b1);

    // detection of 0.5 percent
    for (int i = 0; i < DETECT_COPIES; i++) begin
      relative = i < DETECT_COPIES / 2 ? -0.5 : 0.5;
      cycles = copy_flag[i] < 0.0 ? 2 * DETECT_LIMIT
             : int'((copy_flag[i] - copy_onset[i]) / REFERENCE_PERIOD);
      $display("error %+0.1f%% at %0d/8 of a window flagged after %0d reference cycles",
               relative, i % 8, cycles);
      check($sformatf("detect_%+0.1f_%0d", relative, i % 8),
            copy_onset[i] >= 0.0 && copy_flag[i] > copy_onset[i] && cycles <= DETECT_LIMIT);
      if (cycles > detect_max)
        detect_max = cycles;
    end

    // drift of 0.2 percent in lock, inside every window's tolerance
    for (int i = DRIFT_HIGH; i <= DRIFT_LOW; i++) begin
      cycles = copy_flag[i] < 0.0 ? -1 : int'((copy_flag[i] - copy_onset[i]) / REFERENCE_PERIOD);
      $display("drift %+0.1f%% in lock flagged after %0d reference cycles",
               i == DRIFT_HIGH ? 0.2 : -0.2, cycles);
      check($sformatf("drift_flagged_%0d", i), copy_onset[i] >= 0.0 && cycles >= 0
                                               && cycles <= 4 * WINDOW_REFERENCE);
    end

    // offset of 0.2 percent from the release of hold
    for (int i = OFFSET_HIGH; i <= OFFSET_LOW; i++) begin
      check($sformatf("offset_never_locked_%0d", i), !copy_ever_locked[i]);
      check($sformatf("offset_cal_fail_%0d", i), copy_cal_fail[i] === 1'b1);
    end

    // tap phase swept over one clk period
    false_flags += copy_ever_lost[SWEEP];
    check("sweep_no_flag", !copy_ever_lost[SWEEP] && copy_locked[SWEEP] === 1'b1);
    check("sweep_no_reference_loss", !dut.ref_lost && copies[SWEEP].watcher.ref_lost === 1'b0);
  endtask

  task automatic calibration_fails(input int end_code);
    bit         done;
    logic [7:0] data;
    reset_logic();
    wait_search_end(SEARCH_LIMIT, done);
    wait_reference(20);
    check("search_fails", !done && cal_fail === 1'b1);
    check("end_code", band == end_code);
    check("hold_kept", hold === 1'b1);
    read_register(STATUS, data);
    check("status_cal_fail", data[3:2] === 2'b01);
    check("never_locked", locked_rises == 0);
  endtask

  task automatic search_error_case(input int step);
    bit  done;
    int  sign;
    int  searches;
    int  counted;
    real expected;
    searches = landings;
    reset_logic();
    for (int k = 4; k >= 0; k--) begin
      wait_step(k);
      expected = 2.0 * model.frequency / 64.0 * dut.search.length * CLK_PERIOD * 1e-9;
      sign = 0;
      if (step < 0 || step == k) begin
        sign = model.frequency >= TARGET_HZ ? -1 : 1;
        repeat (100)
          @(posedge clk75);
        count_error(sign);
      end

      // both edges counted, with the error forced
      @(negedge clk75);
      while (dut.search.timer != dut.search.length - 1'b1)
        @(negedge clk75);
      counted = dut.search.measured;
      $display("error_at_step_%0d step %0d counts %0d, %0.2f expected with %+0d forced",
               step, k, counted, expected, sign);
      check($sformatf("count_%0d_at_step_%0d", k, step),
            counted - sign > expected - 1.0 && counted - sign < expected + 1.0);
    end
    wait_search_end(SEARCH_LIMIT, done);
    check($sformatf("search_done_%0d", step), done);
    check($sformatf("no_cal_fail_%0d", step), cal_fail === 1'b0);
    #(2.0);
    check_landing($sformatf("error_at_step_%0d", step), searches + 1);
    check_settled($sformatf("error_at_step_%0d", step));
  endtask

  task automatic reference_stop_case();
    bit         ok;
    bit         done;
    real        stopped;
    int         starts;
    logic [7:0] data;

    // in lock
    reset_logic();
    wait_locked(LOCK_LIMIT, ok);
    check("locks", ok);
    reference_on = 1'b0;
    stopped = $realtime;
    for (int n = 0; n < 1000 && locked !== 1'b0; n++)
      #(1.0);
    $display("reference stopped in lock, locked cleared after %0.3f us", ($realtime - stopped) / 1e3);
    check("unlocked_without_clk", locked === 1'b0 && $realtime - stopped < 400.0);
    wait_reference(150);
    check("stopped_lol", lol === 1'b1 && locked === 1'b0);
    reference_on = 1'b1;
    starts = search_starts;
    wait_reference(100);
    check("search_restarts", search_starts == starts + 1 && hold === 1'b1);
    read_register(STATUS, data);
    check("status_lol_kept", data[1:0] === 2'b10);
    wait_search_end(SEARCH_LIMIT, done);
    check("search_done_after_loss", done && cal_fail === 1'b0);

    // during the search
    reset_logic();
    wait_step(2);
    starts = search_starts;
    repeat (60)
      @(posedge clk75);
    reference_on = 1'b0;
    wait_reference(300);
    reference_on = 1'b1;
    wait_reference(100);
    check("search_aborted", search_starts == starts + 1 && dut.search.bit_index == 3'd4);
    wait_search_end(SEARCH_LIMIT, done);
    check("search_done_after_abort", done && cal_fail === 1'b0);
  endtask

  task automatic reversed_case(input int reversed);
    bit         done;
    logic [7:0] data;
    reset_logic();
    if (reversed < 4) begin
      wait_search_end(SEARCH_LIMIT + 1000, done);
      check("search_done", done);
      check("starts", vco_starts == reversed + 1);
      read_register(STATUS, data);
      check("no_order_fail", data[3:2] === 2'b00);
    end else begin
      wait_reference(1500);
      check("cal_fail", cal_fail === 1'b1);
      check("starts", vco_starts == 4);
      check("oscillator_off", en_vco === 1'b0);
      read_register(STATUS, data);
      check("order_fail", data[3:2] === 2'b11);
      check("never_searched", search_starts == 0);
    end
  endtask

  // Oscillator that takes 2 us to start, where the sequencer reads the order
  // at 0.5 us. It must wait for the tap and lock on its first start.
  task automatic slow_start_case();
    bit         ok;
    real        enabled;
    real        searched;
    logic [7:0] data;
    reset_logic();
    @(posedge en_vco);
    enabled = $realtime;
    @(posedge dut.search_run);
    searched = $realtime;
    $display("slow start searched %0.3f us after en_vco rose", (searched - enabled) / 1e3);
    check("order_read_after_start", searched - enabled > 2.0e3);
    wait_locked(LOCK_LIMIT, ok);
    check("locks", ok);
    check("starts", vco_starts == 1);
    check("no_cal_fail", cal_fail === 1'b0);
    read_register(STATUS, data);
    check("no_order_fail", data[3:2] === 2'b00 && data[0] === 1'b1);
  endtask

  // Oscillator that never starts inside the sequencer's 8 us limit
  task automatic no_start_case();
    logic [7:0] data;
    reset_logic();
    wait_reference(1500);
    check("cal_fail", cal_fail === 1'b1);
    check("starts", vco_starts == 1);
    read_register(STATUS, data);
    check("no_order_fail", data[3:2] === 2'b01);
    check("never_searched", search_starts == 0);
  endtask

  task automatic reset_search_case();
    bit done;
    reset_logic();
    wait_step(2);
    repeat (90)
      @(posedge clk75);
    #(3.1);
    rst_n = 1'b0;
    #(1.0);
    check("reset_outputs", en_bias === 1'b0 && en_vco === 1'b0 && en_div === 1'b0
                           && hold === 1'b1 && band === 5'd16 && trim === 2'b01
                           && locked === 1'b0 && lol === 1'b0 && cal_fail === 1'b0
                           && rdata === 8'h00);
    wait_reference(150);
    @(negedge clk75);
    rst_n = 1'b1;
    wait_search_end(SEARCH_LIMIT + 500, done);
    check("search_after_reset", done && cal_fail === 1'b0 && vco_starts == 2);
  endtask

  // ----------------------------------------------------------------- main ---

  initial begin
    if (!$value$plusargs("vctrl_low=%f", vctrl_low) || !$value$plusargs("vctrl_high=%f", vctrl_high))
      check("vctrl_range_given", 1'b0);
    if (!$value$plusargs("case=%s", case_name))
      check("case_named", 1'b0);
    else if (case_name == "monitor") begin
      register_case();
      lock_case();
      monitor_case();
    end else if (case_name == "lock")
      lock_case();
    else if (case_name == "cal_fail_fast")
      calibration_fails(31);
    else if (case_name == "cal_fail_slow")
      calibration_fails(0);
    else if (case_name == "search_error") begin
      for (int step = 4; step >= 0; step--)
        search_error_case(step);
      search_error_case(-1);
    end else if (case_name == "reference_stop")
      reference_stop_case();
    else if (case_name == "reversed_1")
      reversed_case(1);
    else if (case_name == "reversed_3")
      reversed_case(3);
    else if (case_name == "reversed_4")
      reversed_case(4);
    else if (case_name == "slow_start")
      slow_start_case();
    else if (case_name == "no_start")
      no_start_case();
    else if (case_name == "control")
      control_case();
    else if (case_name == "reset_search")
      reset_search_case();
    else
      check("case_known", 1'b0);
    finish();
  end

endmodule
