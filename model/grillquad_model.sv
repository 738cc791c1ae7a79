// ----------------------------------------------------------------------------
// grillquad_model.sv    real-number model of the synthesizer
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module grillquad_model (
  input  real        vdd,
  input  logic       ref_clock,
  output logic       clk_i,
  output logic       clk_q,
  output logic       clk75,
  output logic       tap75,
  input  logic [4:0] band,
  input  logic [1:0] trim,
  input  logic       en_bias,
  input  logic       en_vco,
  input  logic       en_div,
  input  logic       hold,
  output logic       order_ok
);

  import grillquad_params::*;

  // Parameters come from the file named by +params=FILE, written by
  // model/params.py. The reference port is ref_clock because ref is a
  // keyword of SystemVerilog.
  //
  // Observation by hierarchical name
  //   vctrl        control voltage, V
  //   vcp          pump output, V
  //   vzero        C1 of the filter, V
  //   frequency    oscillator frequency, Hz (0 while stopped)
  //   fb           divider output at the detector, 150 MHz
  //   up, dn       detector outputs
  //
  // Test inputs, set by plusarg at time 0 or by hierarchical name later
  //   detune           relative frequency offset of the QVCO, default 0
  //   reversed_starts  starts that come up in the reversed order, default 0
  //   temperature      deg C for the drift coefficient, default the corner's
  //   coupling         W2/W1, default the design's
  //   startup_s        oscillator start-up time, plusarg only, default the
  //                    parameters'
  //
  // Start-up plusargs: +running starts with the bias valid and the
  // oscillator steady, +vctrl_start=V presets the filter nodes and
  // +divider_phase=CYCLES the divider, which together start the loop in lock.
  //
  // The 4.8 GHz edges are not generated one by one. The phase is integrated
  // as a real and the feedback edges are placed by interpolation, so time
  // resolution is the 1 fs precision. clk_i and clk_q toggle only with
  // +clocks, at four times the cost of a run.

  // observation
  real  vctrl;
  real  vcp;
  real  vzero;
  real  frequency;
  real  current;
  logic fb;
  logic up, dn;

  // test inputs, from plusargs at time 0 or set by hierarchical name
  real    detune;
  real    temperature;
  real    coupling;
  integer reversed_starts;

  logic bias_valid, vco_on, div_on, wanted;

  // The step subset has no coupling ratio, and its oscillator ignores coupling.
  initial begin
    detune          = plusarg("detune", 0.0);
    temperature     = plusarg("temperature", param("temp"));
    if (param("step_subset") == 0.0)
      coupling      = plusarg("coupling", param("qvco_coupling"));
    else
      coupling      = 0.0;
    reversed_starts = $rtoi(plusarg("reversed_starts", 0.0));
    clk75           = 1'b0;
  end

  // logic clock, reference / 2
  always @(posedge ref_clock)
    clk75 <= !clk75;

  grillquad_bias bias (
    .en_bias (en_bias),
    .en_vco  (en_vco),
    .en_div  (en_div),
    .valid   (bias_valid),
    .vco_on  (vco_on),
    .div_on  (div_on)
  );

  grillquad_pfd pfd (
    .ref_clock (ref_clock),
    .fb        (fb),
    .up        (up),
    .dn        (dn)
  );

  grillquad_cp cp (
    .vdd     (vdd),
    .up      (up),
    .dn      (dn),
    .trim    (trim),
    .hold    (hold),
    .enable  (bias_valid),
    .vout    (vcp),
    .vzero   (vzero),
    .current (current)
  );

  grillquad_loop_filter loop_filter (
    .vdd     (vdd),
    .current (current),
    .hold    (hold),
    .vcp     (vcp),
    .vctrl   (vctrl),
    .vzero   (vzero)
  );

  grillquad_qvco qvco (
    .vctrl           (vctrl),
    .band            (band),
    .on              (vco_on),
    .coupling        (coupling),
    .detune          (detune),
    .temperature     (temperature),
    .reversed_starts (reversed_starts),
    .frequency       (frequency),
    .wanted          (wanted),
    .clk_i           (clk_i),
    .clk_q           (clk_q)
  );

  grillquad_divider divider (
    .frequency (frequency),
    .on        (div_on),
    .fb        (fb),
    .tap       (tap75)
  );

  // order detector, valid while the divider runs
  assign order_ok = div_on && frequency > 0.0 && wanted;

endmodule
