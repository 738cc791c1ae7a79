// ----------------------------------------------------------------------------
// bench_qvco.sv    oscillator and divider at a fixed control voltage
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module bench_qvco;

  import grillquad_params::*;

  real        vctrl, coupling, detune, temperature, frequency;
  real        first_s, last_s;
  integer     reversed, edges;
  logic [4:0] band;
  logic       on = 1'b0;
  logic       wanted, clk_i, clk_q, fb, tap;

  grillquad_qvco qvco (
    .vctrl           (vctrl),
    .band            (band),
    .on              (on),
    .coupling        (coupling),
    .detune          (detune),
    .temperature     (temperature),
    .reversed_starts (reversed),
    .frequency       (frequency),
    .wanted          (wanted),
    .clk_i           (clk_i),
    .clk_q           (clk_q)
  );

  grillquad_divider divider (
    .frequency (frequency),
    .on        (on),
    .fb        (fb),
    .tap       (tap)
  );

  initial begin
    vctrl       = plusarg("vctrl", 0.9);
    band        = $rtoi(plusarg("band", 0.0));
    coupling    = plusarg("coupling", param("qvco_coupling"));
    detune      = plusarg("detune", 0.0);
    temperature = plusarg("temperature", param("temp"));
    reversed    = $rtoi(plusarg("reversed_starts", 0.0));
    edges       = 0;
    #1000;
    on = 1'b1;
    #(1e-6 / PS);
    $display("frequency %.12e wanted %0d", frequency, wanted);
    $display("fb %.12e", (edges - 1) / (last_s - first_s));
    $display("result done");
    $finish;
  end

  // order at +early_s after the start, for a reversed start that decays
  initial
    if ($test$plusargs("early_s=")) begin
      #1000;
      #(plusarg("early_s", 0.0) / PS);
      $display("early wanted %0d frequency %.12e", wanted, frequency);
    end

  // feedback rate from its edges after start-up
  always @(posedge fb)
    if ($realtime * PS > 0.5e-6) begin
      if (edges == 0)
        first_s = $realtime * PS;
      last_s = $realtime * PS;
      edges  = edges + 1;
    end

endmodule
