// ----------------------------------------------------------------------------
// grillquad_cp.sv    current-steering charge pump with trim and hold
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module grillquad_cp (
  input  real        vdd,
  input  logic       up,
  input  logic       dn,
  input  logic [1:0] trim,
  input  logic       hold,
  input  logic       enable,
  input  real        vout,
  input  real        vzero,
  output real        current
);

  import grillquad_params::*;

  real up_a, down_a, leak_a, offset_s;
  real vout_min_v, vout_max_v;
  real dead_zone_s, reset_pulse_s, period_s;
  real trim_gain [0:3];

  real up_skew_s, dn_skew_s;
  real up_rise_s, dn_rise_s;
  real up_factor, dn_factor, gain;

  // pulse numbers for the delayed switching events
  integer up_pulse = 0, dn_pulse = 0;
  integer up_check = 0, dn_check = 0;
  integer up_start = 0, dn_start = 0;
  integer up_stop  = 0, dn_stop  = 0;

  logic up_on = 1'b0, dn_on = 1'b0;
  logic up_valid = 1'b0, dn_valid = 1'b0;
  logic up_armed = 1'b0, dn_armed = 1'b0;

  initial begin
    up_a          = param("pump_up_a");
    down_a        = param("pump_down_a");
    leak_a        = param("pump_leak_a");
    offset_s      = param("pump_offset_s");
    vout_min_v    = param("pump_vout_min_v");
    vout_max_v    = param("pump_vout_max_v");
    dead_zone_s   = param("pfd_dead_zone_s");
    reset_pulse_s = param("pfd_reset_pulse_s");
    period_s      = 1.0 / param("reference_hz");
    for (int code = 0; code < 4; code++)
      trim_gain[code] = indexed("pump_trim_gain", code);
    current = -leak_a;
  end

  // ------------------------------------------------------- static offset ---

  // The measured offset is placed as a late start of one current. At an
  // error te the pulses are Wup = tr + max(te, 0) and Wdn = tr + max(-te, 0),
  // and the net charge Q0 = Iup Wup - Idn Wdn - Ileak T of a cycle without
  // skew is cancelled by delaying the start of the current in excess.
  task automatic place_offset;
    real wup, wdn, iup, idn, excess;
    gain   = trim_gain[trim];
    iup    = gain * up_a;
    idn    = gain * down_a;
    wup    = reset_pulse_s + (offset_s > 0.0 ? offset_s : 0.0);
    wdn    = reset_pulse_s + (offset_s < 0.0 ? -offset_s : 0.0);
    excess = iup * wup - idn * wdn - leak_a * period_s;
    up_skew_s = excess > 0.0 ? excess / iup : 0.0;
    dn_skew_s = excess < 0.0 ? -excess / idn : 0.0;
    assert (up_skew_s < reset_pulse_s && dn_skew_s < reset_pulse_s) else
      $error("model: pump skew of %0.1f ps for the offset exceeds the reset pulse",
             (up_skew_s + dn_skew_s) / PS);
  endtask

  initial #0
    if (!$isunknown(trim))
      place_offset();

  always @(trim)
    if (!$isunknown(trim))
      place_offset();

  // --------------------------------------------------- pulse switching ---

  // Each pulse is delayed by the dead zone and dropped if it was narrower,
  // so wider pulses keep their charge and narrower ones deliver none.
  always @(posedge up) begin
    up_pulse  = up_pulse + 1;
    up_rise_s = $realtime * PS;
    up_armed  = enable && !hold;
    up_check <= #(dead_zone_s / PS) up_pulse;
  end

  always @(up_check)
    if (up_check == up_pulse && up === 1'b1) begin
      up_valid  = 1'b1;
      up_start <= #(up_skew_s / PS) up_pulse;
    end

  always @(up_start)
    if (up_start == up_pulse && up_valid)
      up_on = 1'b1;

  always @(negedge up) begin
    up_stop <= #(dead_zone_s / PS) up_pulse;
    if (up_armed && enable && !hold)
      assert ($realtime * PS - up_rise_s < period_s) else
        $error("model: UP on for %0.2f ns, longer than a reference period",
               ($realtime * PS - up_rise_s) * 1e9);
  end

  always @(up_stop)
    if (up_stop == up_pulse) begin
      up_valid = 1'b0;
      up_on    = 1'b0;
    end

  always @(posedge dn) begin
    dn_pulse  = dn_pulse + 1;
    dn_rise_s = $realtime * PS;
    dn_armed  = enable && !hold;
    dn_check <= #(dead_zone_s / PS) dn_pulse;
  end

  always @(dn_check)
    if (dn_check == dn_pulse && dn === 1'b1) begin
      dn_valid  = 1'b1;
      dn_start <= #(dn_skew_s / PS) dn_pulse;
    end

  always @(dn_start)
    if (dn_start == dn_pulse && dn_valid)
      dn_on = 1'b1;

  always @(negedge dn) begin
    dn_stop <= #(dead_zone_s / PS) dn_pulse;
    if (dn_armed && enable && !hold)
      assert ($realtime * PS - dn_rise_s < period_s) else
        $error("model: DN on for %0.2f ns, longer than a reference period",
               ($realtime * PS - dn_rise_s) * 1e9);
  end

  always @(dn_stop)
    if (dn_stop == dn_pulse) begin
      dn_valid = 1'b0;
      dn_on    = 1'b0;
    end

  // ------------------------------------------------------ output current ---

  // UP falls to zero from vout_max to vdd, DN from vout_min to ground.
  always @(up_on or dn_on or hold or enable or trim or vout or vdd) begin
    up_factor = vout <= vout_max_v ? 1.0 : (vdd - vout) / (vdd - vout_max_v);
    dn_factor = vout >= vout_min_v ? 1.0 : vout / vout_min_v;
    if (up_factor < 0.0) up_factor = 0.0;
    if (dn_factor < 0.0) dn_factor = 0.0;
    if (enable && hold === 1'b0 && !$isunknown(trim))
      current = trim_gain[trim] * (up_on * up_a * up_factor - dn_on * down_a * dn_factor) - leak_a;
    else
      current = -leak_a;
  end

  // Operating point inside the output range at the start of each pulse.
  // The output and vctrl leave the range while the loop acquires, because
  // Icp R1 exceeds the supply, so the check is on C1 (vzero), where both
  // return between pulses.
  always @(posedge up_on or posedge dn_on)
    if (enable && !hold)
      assert (vzero >= vout_min_v && vzero <= vout_max_v) else
        $error("model: pump operating point %0.3f V outside %0.2f to %0.2f V",
               vzero, vout_min_v, vout_max_v);

endmodule
