// ----------------------------------------------------------------------------
// grillquad_loop_filter.sv    third-order passive filter, exact updates
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module grillquad_loop_filter (
  input  real  vdd,
  input  real  current,
  input  logic hold,
  output real  vcp,
  output real  vctrl,
  output real  vzero
);

  import grillquad_params::*;

  // Nodes are zero (C1 through R1), vcp (C2, the pump) and vctrl (C3 and
  // the varactors, through R3). Hold parks vcp at hold_v through hold_ohm.
  //
  //   C dv/dt = -G v + e_vcp u,    u = current + g_hold hold_v
  //
  // With y = C^1/2 v the matrix M = C^-1/2 G C^-1/2 is symmetric, and its
  // modes z = Q' y decay as exp(-lambda t). For a current held between two
  // updates each mode moves exactly:
  //
  //   z(t + h) = exp(-lambda h) z(t) + (1 - exp(-lambda h)) / lambda  beta u
  //
  // The state is updated at every change of current or hold and on a fixed
  // tick of 32 a reference period, so vctrl is never older than the tick.
  real r1, c1, c2, r3, c3, hold_v, hold_g, tick_s;
  real capacitance [0:2];
  real voltage     [0:2];

  // modes without and with hold, row-major 3 x 3
  real rate   [0:1][0:2];
  real vector [0:1][0:8];
  real work   [0:8];
  real basis  [0:8];

  real  held_current = 0.0;
  real  updated_s    = 0.0;
  real  start_v;
  logic ready        = 1'b0;

  // ------------------------------------------------------------- modes ---

  // Jacobi rotations on work, eigenvectors into basis
  task automatic diagonalise;
    real theta, t, c, s, a, b;
    for (int i = 0; i < 9; i++)
      basis[i] = (i % 4 == 0) ? 1.0 : 0.0;
    for (int sweep = 0; sweep < 12; sweep++)
      for (int pair = 0; pair < 3; pair++) begin
        int p, q;
        p = pair == 2 ? 1 : 0;
        q = pair == 0 ? 1 : 2;
        if (work[3*p+q] != 0.0) begin
          theta = (work[3*q+q] - work[3*p+p]) / (2.0 * work[3*p+q]);
          t = (theta >= 0.0 ? 1.0 : -1.0) / ((theta >= 0.0 ? theta : -theta) + $sqrt(theta * theta + 1.0));
          c = 1.0 / $sqrt(t * t + 1.0);
          s = t * c;
          for (int k = 0; k < 3; k++) begin
            a = work[3*k+p];
            b = work[3*k+q];
            work[3*k+p] = c * a - s * b;
            work[3*k+q] = s * a + c * b;
          end
          for (int k = 0; k < 3; k++) begin
            a = work[3*p+k];
            b = work[3*q+k];
            work[3*p+k] = c * a - s * b;
            work[3*q+k] = s * a + c * b;
          end
          for (int k = 0; k < 3; k++) begin
            a = basis[3*k+p];
            b = basis[3*k+q];
            basis[3*k+p] = c * a - s * b;
            basis[3*k+q] = s * a + c * b;
          end
        end
      end
  endtask

  // M for one hold state, then its modes
  task automatic modes(input integer state);
    real g1, g3, gh;
    g1 = 1.0 / r1;
    g3 = 1.0 / r3;
    gh = state ? hold_g : 0.0;
    work[0] =  g1;       work[1] = -g1;            work[2] =  0.0;
    work[3] = -g1;       work[4] =  g1 + g3 + gh;  work[5] = -g3;
    work[6] =  0.0;      work[7] = -g3;            work[8] =  g3;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++)
        work[3*i+j] = work[3*i+j] / $sqrt(capacitance[i] * capacitance[j]);
    diagonalise();
    for (int i = 0; i < 3; i++)
      rate[state][i] = work[4*i];
    for (int i = 0; i < 9; i++)
      vector[state][i] = basis[i];
  endtask

  // ------------------------------------------------------------ update ---

  // The state is kept as the modes of the present hold state, with the
  // maps to and from node voltages and the tick's decays computed once,
  // because Icarus spends about a microsecond a statement.
  real into   [0:1][0:8];
  real out    [0:1][0:8];
  real beta   [0:1][0:2];
  real decay  [0:1][0:2];
  real share  [0:1][0:2];
  real mode   [0:2];
  real u, now_s, h, lambda, v0, v1, v2;
  integer state = 0;

  // maps of one hold state, and the modes of a start voltage
  task prepare(input integer which);
    for (int i = 0; i < 3; i++) begin
      for (int k = 0; k < 3; k++) begin
        into[which][3*i+k] = vector[which][3*k+i] * $sqrt(capacitance[k]);
        out[which][3*k+i]  = vector[which][3*k+i] / $sqrt(capacitance[k]);
      end
      beta[which][i]  = vector[which][3+i] / $sqrt(capacitance[1]);
      lambda          = rate[which][i];
      decay[which][i] = $exp(-lambda * tick_s);
      share[which][i] = rest(lambda, tick_s);
    end
  endtask

  // (1 - exp(-lambda h)) / lambda, and h where lambda h vanishes
  function automatic real rest(input real rate_s, input real step_s);
    return (rate_s * step_s < 1e-9) ? step_s * (1.0 - 0.5 * rate_s * step_s)
                                    : (1.0 - $exp(-rate_s * step_s)) / rate_s;
  endfunction

  task start_modes(input real v0, input real v1, input real v2);
    for (int i = 0; i < 3; i++)
      mode[i] = into[state][3*i] * v0 + into[state][3*i+1] * v1 + into[state][3*i+2] * v2;
  endtask

  // exact step of h seconds with the held input
  task advance;
    u = state ? held_current + hold_g * hold_v : held_current;
    if (h > tick_s * 0.999999 && h < tick_s * 1.000001) begin
      mode[0] = decay[state][0] * mode[0] + share[state][0] * beta[state][0] * u;
      mode[1] = decay[state][1] * mode[1] + share[state][1] * beta[state][1] * u;
      mode[2] = decay[state][2] * mode[2] + share[state][2] * beta[state][2] * u;
    end else begin
      mode[0] = $exp(-rate[state][0] * h) * mode[0] + rest(rate[state][0], h) * beta[state][0] * u;
      mode[1] = $exp(-rate[state][1] * h) * mode[1] + rest(rate[state][1], h) * beta[state][1] * u;
      mode[2] = $exp(-rate[state][2] * h) * mode[2] + rest(rate[state][2], h) * beta[state][2] * u;
    end
  endtask

  task update;
    if (!ready)
      return;
    now_s = $realtime * PS;
    h     = now_s - updated_s;
    if (h > 0.0)
      advance();
    updated_s    = now_s;
    held_current = current;

    // new hold state from the same node voltages
    if ((hold === 1'b1) != (state == 1)) begin
      for (int k = 0; k < 3; k++)
        voltage[k] = out[state][3*k] * mode[0] + out[state][3*k+1] * mode[1] + out[state][3*k+2] * mode[2];
      state = hold === 1'b1;
      start_modes(voltage[0], voltage[1], voltage[2]);
    end

    // Outputs move only by more than 1 uV, which is under 200 Hz of the
    // oscillator, so a settled filter wakes nothing downstream.
    v1 = out[state][3] * mode[0] + out[state][4] * mode[1] + out[state][5] * mode[2];
    v2 = out[state][6] * mode[0] + out[state][7] * mode[1] + out[state][8] * mode[2];
    if (v1 - vcp > 1e-6 || vcp - v1 > 1e-6)
      vcp = v1;
    if (v2 - vctrl > 1e-6 || vctrl - v2 > 1e-6)
      vctrl = v2;
    v0 = out[state][0] * mode[0] + out[state][1] * mode[1] + out[state][2] * mode[2];
    if (v0 - vzero > 1e-6 || vzero - v0 > 1e-6)
      vzero = v0;
  endtask

  // ------------------------------------------------------------- start ---

  initial begin
    r1     = param("filter_r1_ohm");
    c1     = param("filter_c1_f");
    c2     = param("filter_c2_f");
    r3     = param("filter_r3_ohm");
    c3     = param("filter_c3_f") + param("filter_cload_f");
    hold_v = param("pump_hold_v");
    hold_g = 1.0 / param("pump_hold_ohm");
    tick_s = 1.0 / (32.0 * param("reference_hz"));
    capacitance[0] = c1;
    capacitance[1] = c2;
    capacitance[2] = c3;
    start_v = plusarg("vctrl_start", hold_v);
    modes(0);
    modes(1);
    prepare(0);
    prepare(1);
    start_modes(start_v, start_v, start_v);
    vcp   = start_v;
    vctrl = start_v;
    vzero = start_v;
    ready = 1'b1;
    update();
    forever begin
      #(tick_s / PS);
      update();
    end
  end

  always @(current or hold)
    update();

  // vctrl within the rails, reported once an excursion
  logic outside = 1'b0;

  always @(vctrl) begin
    if (!outside && vdd > 0.0)
      assert (vctrl >= 0.0 && vctrl <= vdd) else
        $error("model: vctrl %0.3f V outside the rails", vctrl);
    outside = vctrl < 0.0 || vctrl > vdd;
  end

endmodule
