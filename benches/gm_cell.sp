* gain cell current phase
* ----------------------------------------------------------------------------
* gm_cell.sp    gain cell current phase in quadrature drive
* ----------------------------------------------------------------------------

* The outputs swing at the QVCO's own swing at the corner, which
* benches/gm_cell.py writes into the swing parameter from its table by
* SIGNOFF_CORNER (amp_diff_v of the qvco bench, halved), and the coupling
* gates follow 90 degrees behind, as q_p and q_n do in the I core. The value
* below is used only where the deck runs without the script.
* The common mode is found where the cell's net DC output current is zero,
* as the coil leaves it to the cell in the QVCO.

* supply and tail bias, half of the QVCO's 100 uA
Vgm     vdd   0      {vdd}
Itail   vdd   itail  50u

* drive
.param fosc  = 4.8e9
.param swing = 0.48
Vcm     cm    0  1.0
Boutp   drive_outp  0  v = v(cm) + swing*sin(2*pi*fosc*time)
Boutn   drive_outn  0  v = v(cm) - swing*sin(2*pi*fosc*time)
Bcplp   drive_cplp  0  v = v(cm) - swing*cos(2*pi*fosc*time)
Bcpln   drive_cpln  0  v = v(cm) + swing*cos(2*pi*fosc*time)

* current the cell delivers at each output
Voutp   outp  drive_outp  0
Voutn   outn  drive_outn  0
Vcplp   cplp  drive_cplp  0
Vcpln   cpln  drive_cpln  0

Xgm     vdd  0  outp  outn  cplp  cpln  itail  gm_cell

.control
set num_threads=1

* waves kept
* A device's drain current [id] is its channel current, without the charge
* currents of its capacitances, which belong to the tank.
save v(outp) v(outn) v(cplp) v(cpln) i(voutp) i(voutn) i(vcplp) i(vcpln)
save v(xgm.cross_gate_p) v(xgm.cross_gate_n) v(xgm.couple_gate_p) v(xgm.couple_gate_n)
* device currents saved
save @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xgm.xm3.msky130_fd_pr__pfet_01v8[id] @m.xgm.xm4.msky130_fd_pr__pfet_01v8[id]
save @m.xgm.xm5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xgm.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xgm.xm7.msky130_fd_pr__pfet_01v8[id] @m.xgm.xm8.msky130_fd_pr__pfet_01v8[id]
* end of device currents saved

* Phases are read over the last four periods of a 24-period run, after the
* tail and gate nodes have settled. The frequency repeats the deck's fosc.
* Each run opens a new plot, so the search keeps its state in variables.
let fosc   = 4.8e9
let period = 1/fosc
let tstop  = 24*period
let tfrom  = 20*period
let tstep  = period/400
set failed = 0

* common mode
* The net DC current of the outputs falls as the common mode rises, so a
* secant search from 1.0 V and 1.1 V finds its zero within 5 uA.
set cm_old = 1.0
set cm_new = 1.1
set dc_old = 0
set found  = 0
set runs   = 0
while $runs < 8
  if $runs = 0
    set cm_now = $cm_old
  else
    set cm_now = $cm_new
  end
  alter vcm dc = $cm_now
  tran $&tstep $&tstop 0 $&tstep
  let dc_now = 1
  let net = i(voutp) + i(voutn)
  meas tran dc_now avg net from=$&tfrom to=$&tstop
  if dc_now = 1
    echo "error: no DC output current in run $runs"
    set failed = 1
    break
  end
  if $runs = 0
    set dc_old = "$&dc_now"
  else
    if abs(dc_now) < 5e-6
      set found = 1
      break
    end
    let dc_before = $dc_old
    if dc_now = dc_before
      echo "error: the DC output current does not follow the common mode"
      set failed = 1
      break
    end
    let cm_before = $cm_old
    let cm_last   = $cm_new
    let cm_next   = cm_last - dc_now*(cm_last - cm_before)/(dc_now - dc_before)
    set cm_old = $cm_new
    set dc_old = "$&dc_now"
    set cm_new = "$&cm_next"
    if cm_next < 0.3 | cm_next > 1.6
      echo "error: common mode search left 0.3 to 1.6 V"
      set failed = 1
      break
    end
  end
  let runs_next = $runs + 1
  set runs = "$&runs_next"
end
if $failed = 0 & $found = 0
  echo "error: common mode search did not converge"
  set failed = 1
end

* waveforms, delivered into the tank as positive
* Each device is read into its own vector first, so that a missing one
* leaves ok at zero.
if $failed = 0
  let ok = 0
  * device currents read
  let drain_n1 = @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  let drain_n2 = @m.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
  let drain_p3 = @m.xgm.xm3.msky130_fd_pr__pfet_01v8[id]
  let drain_p4 = @m.xgm.xm4.msky130_fd_pr__pfet_01v8[id]
  let drain_n5 = @m.xgm.xm5.msky130_fd_pr__nfet_01v8_lvt[id]
  let drain_n6 = @m.xgm.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
  let drain_p7 = @m.xgm.xm7.msky130_fd_pr__pfet_01v8[id]
  let drain_p8 = @m.xgm.xm8.msky130_fd_pr__pfet_01v8[id]
  let devices  = length(drain_n1) + length(drain_n2) + length(drain_p3) + length(drain_p4) + length(drain_n5) + length(drain_n6) + length(drain_p7) + length(drain_p8)
  * end of device currents read
  let gcross   = v(xgm.cross_gate_p) - v(xgm.cross_gate_n)
  let gcouple  = v(xgm.couple_gate_p) - v(xgm.couple_gate_n)
  let vd       = v(outp) - v(outn)
  let vcouple  = v(cplp) - v(cpln)
  let terminal = (i(voutp) - i(voutn))/2
  let inputs   = (i(vcplp) - i(vcpln))/2
  let ok = devices + length(gcross) + length(gcouple) + length(vd) + length(vcouple) + length(terminal) + length(inputs)
  if ok = 0
    echo "error: a device current, gate node or drive is missing"
    set failed = 1
  end
end
if $failed = 0
  * device currents summed
  let cross    = (drain_p3 - drain_p4 - drain_n1 + drain_n2)/2
  let coupling = (drain_p7 - drain_p8 - drain_n5 + drain_n6)/2
  * end of device currents summed
  let summed   = cross + coupling
end

* fundamentals
* Each waveform's sine and cosine parts give its amplitude and its phase
* against the differential output, positive when it leads.
if $failed = 0
  let cs = cos(2*pi*fosc*time)
  let sn = sin(2*pi*fosc*time)
  let base_c = 0
  let base_s = 0
  let part = vd*cs
  meas tran base_c integ part from=$&tfrom to=$&tstop
  let part = vd*sn
  meas tran base_s integ part from=$&tfrom to=$&tstop
  let vd_amp = 2*sqrt(base_c^2 + base_s^2)/(tstop - tfrom)
  if vd_amp < 0.05
    echo "error: the differential output does not swing"
    set failed = 1
  end
end
if $failed = 0
  foreach wave summed cross coupling terminal inputs vcouple gcross gcouple
    let part_c = 0
    let part_s = 0
    let part = $wave*cs
    meas tran part_c integ part from=$&tfrom to=$&tstop
    let part = $wave*sn
    meas tran part_s integ part from=$&tfrom to=$&tstop
    let dot  = part_s*base_s + part_c*base_c
    let turn = part_c*base_s - part_s*base_c
    if dot > 0
      let angle = 180/pi*atan(turn/dot)
    else
      if dot < 0
        let angle = 180/pi*atan(turn/dot) + 180
        if angle > 180
          let angle = angle - 360
        end
      else
        let angle = 90
        if turn < 0
          let angle = -90
        end
      end
    end
    let amp_$wave   = 2*sqrt(part_c^2 + part_s^2)/(tstop - tfrom)
    let angle_$wave = angle
  end
  if amp_summed < 1e-6 | amp_cross < 1e-7 | amp_coupling < 1e-7 | amp_gcross < 1e-3 | amp_gcouple < 1e-3
    echo "error: a channel current or gate swing is missing"
    set failed = 1
  end
end

* figures
* The terminal phase takes every capacitance of the cell with it and is
* printed for reference. The conductances are the in-phase current the cell
* gives its own tank and the loss it puts on the other tank through the
* coupling gates, per volt of swing. Their sum against the tank's loss sets
* the swing.
if $failed = 0
  let current_phase_deg   = angle_summed
  let cross_phase_deg     = angle_cross
  let coupling_phase_deg  = angle_coupling
  let terminal_phase_deg  = angle_terminal
  let cross_gate_lag_deg  = -angle_gcross
  let couple_gate_lag_deg = angle_vcouple - angle_gcouple
  let current_ma          = amp_summed*1e3
  let coupling_ratio      = amp_coupling/amp_cross
  let swing_diff_v        = vd_amp
  let output_ms  = 2e3*amp_terminal*cos(angle_terminal*pi/180)/vd_amp
  let input_ms   = 2e3*amp_inputs*cos((angle_inputs - angle_vcouple)*pi/180)/amp_vcouple
  let net_ms     = output_ms + input_ms
  echo "current_phase_deg = $&current_phase_deg"
  echo "cross_phase_deg = $&cross_phase_deg"
  echo "coupling_phase_deg = $&coupling_phase_deg"
  echo "terminal_phase_deg = $&terminal_phase_deg"
  echo "cross_gate_lag_deg = $&cross_gate_lag_deg"
  echo "couple_gate_lag_deg = $&couple_gate_lag_deg"
  echo "current_ma = $&current_ma"
  echo "coupling_ratio = $&coupling_ratio"
  echo "swing_diff_v = $&swing_diff_v"
  echo "output_ms = $&output_ms"
  echo "input_ms = $&input_ms"
  echo "net_ms = $&net_ms"
  echo "cm_v = $cm_now"
end
.endc

.end
