// ----------------------------------------------------------------------------
// grillquad_divider.sv    divide-by-32 feedback and the 75 MHz tap
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module grillquad_divider (
  input  real  frequency,
  input  logic on,
  output logic fb,
  output logic tap
);

  import grillquad_params::*;

  // The 4.8 GHz edges are not generated one by one. The divider integrates
  // the oscillator phase in cycles from the piecewise-constant frequency,
  // and each feedback edge is placed exactly where that phase crosses a
  // multiple of ratio/2, planned from the latest frequency and dropped when
  // a newer frequency replaces the plan. fb rises at 16 + 32k cycles and the
  // tap at 32 + 64k. Above max_input_hz the first stage drops pulses, and
  // its counted rate falls as fmax^2 / f. The step subset carries no rate
  // (max_input_hz 0 here), and its divider counts every cycle, because the
  // step run stays near the target, where the delay was measured.
  real max_input_hz, delay_s, ratio, half;
  real counted_hz = 0.0;
  real cycles     = 0.0;
  real counted_s  = 0.0;
  real next;

  integer plan    = 0;
  integer planned = 0;
  logic   ready   = 1'b0;
  logic   fb_now  = 1'b0;
  logic   tap_now = 1'b0;

  initial begin
    max_input_hz = 0.0;
    if (param("step_subset") == 0.0)
      max_input_hz = param("divider_max_input_hz");
    delay_s      = param("divider_delay_s");
    ratio        = param("ratio");
    half         = ratio / 2.0;
    fb           = 1'b0;
    tap          = 1'b0;
    if ($test$plusargs("running"))
      cycles = plusarg("divider_phase", 0.0);
    ready = 1'b1;
    replan();
  end

  // ------------------------------------------------------------- phase ---

  // half periods of fb completed, kept positive for the modulo
  function automatic integer level(input real at);
    integer count;
    count = $rtoi($floor(at / half + 0.5));
    return count >= 0 ? count : (count % 4) + 4;
  endfunction

  task automatic replan;
    real now_s;
    if (!ready)
      return;
    now_s     = $realtime * PS;
    cycles    = cycles + counted_hz * (now_s - counted_s);
    counted_s = now_s;
    plan      = plan + 1;
    if (on === 1'b0) begin
      cycles     = 0.0;
      counted_hz = 0.0;
      fb_now     = 1'b0;
      tap_now    = 1'b0;
    end else if (on !== 1'b1)
      counted_hz = 0.0;
    else begin
      counted_hz = frequency <= max_input_hz || max_input_hz == 0.0 ? frequency
                 : max_input_hz * max_input_hz / frequency;
      if (counted_hz > 0.0) begin
        next = ($floor(cycles / half + 1e-9) + 1.0) * half;
        planned <= #((next - cycles) / counted_hz / PS) plan;
      end
    end
  endtask

  always @(frequency or on)
    replan();

  always @(planned)
    if (planned == plan) begin
      cycles    = next;
      counted_s = $realtime * PS;
      fb_now    = level(cycles) % 2;
      tap_now   = level(cycles) % 4 >= 2;
      replan();
    end

  // transport delay to the outputs
  always @(fb_now)
    fb <= #(delay_s / PS) fb_now;

  always @(tap_now)
    tap <= #(delay_s / PS) tap_now;

  // input below the divider's rate, reported once an excursion
  logic over = 1'b0;

  always @(frequency or on) begin
    if (on === 1'b1 && !over && max_input_hz > 0.0)
      assert (frequency <= max_input_hz) else
        $error("model: divider input %0.3f GHz above its %0.3f GHz rate",
               frequency / 1e9, max_input_hz / 1e9);
    over = on === 1'b1 && max_input_hz > 0.0 && frequency > max_input_hz;
  end

endmodule
