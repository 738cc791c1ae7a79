// ----------------------------------------------------------------------------
// bench_pump.sv    charge of one pump pulse into the filter
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module bench_pump;

  import grillquad_params::*;

  real  vdd, width_s, before_c, after_c, current;
  real  vcp, vctrl, vzero;
  logic up = 1'b0, dn = 1'b0;
  logic [1:0] trim;

  grillquad_cp cp (
    .vdd     (vdd),
    .up      (up),
    .dn      (dn),
    .trim    (trim),
    .hold    (1'b0),
    .enable  (1'b1),
    .vout    (vcp),
    .vzero   (vzero),
    .current (current)
  );

  grillquad_loop_filter loop_filter (
    .vdd     (vdd),
    .current (current),
    .hold    (1'b0),
    .vcp     (vcp),
    .vctrl   (vctrl),
    .vzero   (vzero)
  );

  // total charge on the filter's capacitors
  function automatic real charge;
    return loop_filter.capacitance[0] * node(0)
         + loop_filter.capacitance[1] * node(1)
         + loop_filter.capacitance[2] * node(2);
  endfunction

  function automatic real node(input integer k);
    return loop_filter.out[loop_filter.state][3*k]   * loop_filter.mode[0]
         + loop_filter.out[loop_filter.state][3*k+1] * loop_filter.mode[1]
         + loop_filter.out[loop_filter.state][3*k+2] * loop_filter.mode[2];
  endfunction

  initial begin
    vdd     = param("vdd");
    width_s = plusarg("width_s", 1e-9);
    trim    = $rtoi(plusarg("trim", 1.0));
    #1000;
    loop_filter.update();
    before_c = charge();
    if ($test$plusargs("down"))
      dn = 1'b1;
    else
      up = 1'b1;
    #(width_s / PS);
    up = 1'b0;
    dn = 1'b0;
    #(20e-9 / PS);
    loop_filter.update();
    after_c = charge();
    $display("charge %.12e", after_c - before_c);
    $display("result done");
    $finish;
  end

endmodule
