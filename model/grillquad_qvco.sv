// ----------------------------------------------------------------------------
// grillquad_qvco.sv    quadrature LC VCO fitted from its bench
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module grillquad_qvco (
  input  real        vctrl,
  input  logic [4:0] band,
  input  logic       on,
  input  real        coupling,
  input  real        detune,
  input  real        temperature,
  input  integer     reversed_starts,
  output real        frequency,
  output logic       wanted,
  output logic       clk_i,
  output logic       clk_q
);

  import grillquad_params::*;

  // Tank at the design coupling m0, fitted from the band sweep (A, S) and
  // the fine tuning curve (B, a monotone cubic of vctrl):
  //
  //   1/f^2 = A(band) + S(band) B(vctrl)
  //
  // The coupling moves the current's phase by atan m - atan m0 and the
  // frequency with it by kf, and the reversed order runs lower by the
  // measured offset, scaled by atan m / atan m0, where the reversed order
  // holds (a decaying one runs at the wanted order's frequency):
  //
  //   f = f_tank (1 + kf (atan m - atan m0)) (1 + detune) (1 + d1 (T - T0) + d2 (T - T0)^2)
  //
  // A step subset (step_subset 1) carries the tank of its measured band
  // alone and none of the coupling, order, drift, start-up or ISF figures,
  // so there f = f_tank (1 + detune), and anything that needs the rest
  // stops the run.
  real a         [0:31];
  real s         [0:31];
  real current_a [0:31];
  real amplitude [0:31];
  real shape_v   [0:63];
  real shape     [0:63];
  real slope     [0:63];
  integer shape_count;
  integer segment = 0;
  logic   measured [0:31];
  logic   subset;

  real design_coupling, kf, ki, ka, drift_per_c, drift_per_c2, temp_c;
  real reversed_offset_hz, reversed_decay_s, startup_s;
  bit  reversed_holds;
  real isf_coupling, isf_code, isf_gamma_rms, isf_qmax_c;

  // observation of the core
  real core_current_a;
  real amplitude_v;
  real gamma_rms;
  real qmax_c;

  integer starts  = 0;
  integer started = 0;
  integer decayed = 0;
  integer rises   = 0;
  logic   steady  = 1'b0;
  logic   clocks  = 1'b0;

  // edge scheduling of clk_i and clk_q
  real    phase      = 0.0;
  real    phased_s   = 0.0;
  real    quarter    = 0.0;
  integer plan       = 0;
  integer planned    = 0;

  initial begin
    subset = param("step_subset") != 0.0;
    temp_c = param("temp");
    if (!subset) begin
      design_coupling    = param("qvco_coupling");
      kf                 = param("qvco_kf");
      ki                 = param("qvco_ki");
      ka                 = param("qvco_ka");
      drift_per_c        = param("qvco_drift_per_c");
      drift_per_c2       = param("qvco_drift_per_c2");
      reversed_offset_hz = param("qvco_reversed_offset_hz");
      reversed_holds     = param("qvco_reversed_holds") != 0.0;
      reversed_decay_s   = param("qvco_reversed_decay_s");
      startup_s          = plusarg("startup_s", param("qvco_startup_s"));
      isf_coupling       = param("qvco_isf_coupling");
      isf_code           = param("qvco_isf_code");
      isf_gamma_rms      = param("qvco_isf_gamma_rms");
      isf_qmax_c         = param("qvco_isf_qmax_c");
    end else if (!$test$plusargs("running") || $test$plusargs("coupling=")
                 || $test$plusargs("reversed_starts="))
      $fatal(1, "model: the step subset runs only started running, at the design coupling and order");
    shape_count = $rtoi(param("qvco_shape_count"));
    if (shape_count < (subset ? 2 : 4) || shape_count > 64)
      $fatal(1, "model: %0d points of the tuning curve, %0d to 64 expected", shape_count,
             subset ? 2 : 4);
    for (int code = 0; code < 32; code++) begin
      measured[code] = indexed("qvco_measured", code) != 0.0;
      if (measured[code]) begin
        a[code] = indexed("qvco_a", code);
        s[code] = indexed("qvco_s", code);
      end
      if (!subset) begin
        current_a[code] = indexed("qvco_current", code);
        amplitude[code] = indexed("qvco_amplitude", code);
      end
    end
    for (int i = 0; i < shape_count; i++) begin
      shape_v[i] = indexed("qvco_shape_v", i);
      shape[i]   = indexed("qvco_shape", i);
      slope[i]   = indexed("qvco_shape_slope", i);
    end
    clocks = $test$plusargs("clocks");
    steady = $test$plusargs("running");
    wanted = 1'b1;
    clk_i  = 1'b0;
    clk_q  = 1'b0;
    evaluate();
  end

  // ---------------------------------------------------------- equations ---

  // B(vctrl), cubic Hermite inside the table and straight beyond it
  // The search starts from the last segment, since vctrl moves little
  // between calls.
  function automatic real tuning(input real v);
    real width, t;
    int  i;
    if (v <= shape_v[0])
      return shape[0] + slope[0] * (v - shape_v[0]);
    if (v >= shape_v[shape_count-1])
      return shape[shape_count-1] + slope[shape_count-1] * (v - shape_v[shape_count-1]);
    while (segment < shape_count - 2 && v > shape_v[segment+1])
      segment = segment + 1;
    while (segment > 0 && v < shape_v[segment])
      segment = segment - 1;
    i     = segment;
    width = shape_v[i+1] - shape_v[i];
    t     = (v - shape_v[i]) / width;
    return (2*t*t*t - 3*t*t + 1) * shape[i]   + (t*t*t - 2*t*t + t) * width * slope[i]
         + (-2*t*t*t + 3*t*t)    * shape[i+1] + (t*t*t - t*t)       * width * slope[i+1];
  endfunction

  // tank frequency at the design coupling
  function automatic real tank(input integer code, input real v);
    real inverse;
    inverse = a[code] + s[code] * tuning(v);
    return inverse > 0.0 ? 1.0 / $sqrt(inverse) : 0.0;
  endfunction

  // Effective ISF of the gain cells' noise. A pair whose current leads or
  // lags the tank voltage by theta sees an rms ISF in proportion to
  // sqrt(1/8 + sin^2(theta)/4) for a sinusoidal ISF (section 2 of "A Study
  // of Phase-Adjusting Architectures for Low-Phase-Noise Quadrature
  // Voltage-Controlled Oscillators"). The W1 pairs sit at the gain cell's
  // delay atan m0 and the W2 pairs at 90 degrees less it (its section 3.1),
  // with noise power in proportion to their widths 1 and m.
  function automatic real isf_weight(input real m);
    real delay;
    delay = $atan(design_coupling);
    return $sqrt((0.125 + 0.25 * $sin(delay) ** 2
                  + m * (0.125 + 0.25 * $cos(delay) ** 2)) / (1.0 + m));
  endfunction

  task automatic evaluate;
    integer code;
    real    f, m;
    if (!$isunknown(band) && !measured[band])
      $fatal(1, "model: band %0d selected, but the parameters hold no tank for it", band);
    if ($isunknown(band) || on !== 1'b1 || !steady) begin
      frequency = 0.0;
      return;
    end
    code = band;
    if (subset) begin
      if (temperature != temp_c)
        $fatal(1, "model: the step subset has no drift for %0.1f degC", temperature);
      frequency = tank(code, vctrl) * (1.0 + detune);
      return;
    end
    m    = coupling;
    f    = tank(code, vctrl) * (1.0 + kf * ($atan(m) - $atan(design_coupling)));
    if (!wanted)
      f = f - reversed_offset_hz * $atan(m) / $atan(design_coupling);
    f = f * (1.0 + detune) * (1.0 + drift_per_c * (temperature - temp_c)
                             + drift_per_c2 * (temperature - temp_c) ** 2);
    frequency = f;
  endtask

  // core current, amplitude and ISF of the band and coupling
  task automatic observe;
    integer code;
    real    m;
    if ($isunknown(band) || subset)
      return;
    code           = band;
    m              = coupling;
    core_current_a = current_a[code] * (1.0 + ki * (m - design_coupling));
    amplitude_v    = amplitude[code] * (1.0 + ka * (m - design_coupling));
    gamma_rms      = isf_gamma_rms * isf_weight(m) / isf_weight(isf_coupling);
    qmax_c         = isf_qmax_c * amplitude_v / amplitude[$rtoi(isf_code)]
                     * (tank($rtoi(isf_code), vctrl) / tank(code, vctrl)) ** 2;
  endtask

  always @(band or coupling)
    observe();

  // ---------------------------------------------------------- start-up ---

  // The first reversed_starts starts come up in the reversed order. A start
  // is a rise of on, while starts counts every change so that a start cut
  // short by a fall is dropped. Where the measured oscillator holds no
  // reversed order, a reversed start turns to the wanted order after the
  // measured decay, unless on has changed since.
  always @(on) begin
    starts = starts + 1;
    if (on === 1'b1)
      rises = rises + 1;
    if (on === 1'b0) begin
      steady = 1'b0;
      evaluate();
    end else if (on === 1'b1) begin
      if (subset !== 1'b1)
        started <= #(startup_s / PS) starts;
      else if (!steady)
        $fatal(1, "model: the step subset has no start-up time to restart the oscillator");
    end
  end

  always @(started)
    if (started == starts && on === 1'b1) begin
      wanted = rises > reversed_starts;
      if (!wanted && !reversed_holds)
        decayed <= #(reversed_decay_s / PS) starts;
      steady = 1'b1;
      evaluate();
    end

  always @(decayed)
    if (decayed == starts && on === 1'b1) begin
      wanted = 1'b1;
      evaluate();
    end

  always @(vctrl or band or coupling or detune or temperature)
    evaluate();

  // ------------------------------------------------------------ clocks ---

  // With +clocks, clk_i and clk_q toggle on quarter cycles of the phase
  // integrated from the frequency, each edge planned from the latest
  // frequency and dropped when a newer plan replaces it.
  always @(frequency)
    if (clocks)
      replan();

  task automatic replan;
    real now_s, next;
    now_s    = $realtime * PS;
    phase    = phase + quarter * (now_s - phased_s);
    phased_s = now_s;
    quarter  = 4.0 * frequency;
    plan     = plan + 1;
    if (quarter > 0.0) begin
      next = $floor(phase + 1e-9) + 1.0;
      planned <= #((next - phase) / quarter / PS) plan;
    end
  endtask

  always @(planned)
    if (planned == plan) begin
      phase    = $floor(phase + 0.5 + quarter * ($realtime * PS - phased_s));
      phased_s = $realtime * PS;
      case ($rtoi(phase) % 4)
        0: clk_i = 1'b1;
        2: clk_i = 1'b0;
        1: clk_q = wanted;
        3: clk_q = !wanted;
      endcase
      plan = plan + 1;
      planned <= #(1.0 / quarter / PS) plan;
    end

endmodule
