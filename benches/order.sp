* order bench, reversed start, detection and restart
* ----------------------------------------------------------------------------
* order.sp    quadrature order detection and restart from rest
* ----------------------------------------------------------------------------

.option method=trap

* supplies
vsupply vdd      0  {vdd}
vdig    vdd_dig  0  {vdd}

* bias, with en_vco from a kit driver whose input the control section sets
xbias   vdd 0 vdd_dig en_vco vdd_dig ivco icml irep ibuf  bias
xirep   irep irep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
vens    en_source 0 pwl(0 {vdd} 1 {vdd})
xenvco  en_source 0 0 vdd_dig vdd_dig en_vco  sky130_fd_sc_hd__buf_2

* control voltage, 1 kOhm source, and code 16
vtune   tune  0  0.9
xtune   tune  vctrl  0  sky130_fd_pr__res_high_po  W=0.69 L=1.0
vbit4   b4 0 {vdd}
vbit3   b3 0 0
vbit2   b2 0 0
vbit1   b1 0 0
vbit0   b0 0 0

* oscillator
xvco    vdd 0 vctrl b4 b3 b2 b1 b0 ivco vdd_dig park vref i_p i_n q_p q_n  qvco

* loads, prescaler on I, its dummy on Q, order detector and both buffers
xdiv    vdd 0 i_p i_n icml vdd_dig div_out  cml_div2
xdummy  vdd 0 q_p q_n icml vdd_dig dummy_out  cml_div2
xorder  vdd 0 i_p i_n q_p q_n icml vdd_dig order_ok  order_det
xbufi   vdd 0 i_p i_n ibuf clk_i  outbuf
xbufq   vdd 0 q_p q_n ibuf clk_q  outbuf
cdiv    div_out   0  5f
cdummy  dummy_out 0  5f
cclki   clk_i     0  20f
cclkq   clk_q     0  20f
corder  order_ok  0  5f

* reversed order held by injection
* At W2/W1 = 0.4 the reversed order decays to the wanted one within a few
* cycles, so the bench holds it. Each tank node takes 3 mA of differential
* current at 4.6 GHz, Q a quarter cycle ahead of I, under an envelope that the
* control section ramps in over 1 ns and cuts when en_vco falls.
vhold   hold 0 pwl(0 0 1 0)
bholdip 0   i_p i = 3m*v(hold)*sin(2*pi*4.6e9*time)
bholdin i_n 0   i = 3m*v(hold)*sin(2*pi*4.6e9*time)
bholdqp 0   q_p i = 3m*v(hold)*cos(2*pi*4.6e9*time)
bholdqn q_n 0   i = 3m*v(hold)*cos(2*pi*4.6e9*time)

* balanced start on both tanks
* A nodeset on one tank alone gave the extracted bank a spurious operating
* point at ss, so all four tank nodes start near their common mode.
.nodeset v(i_p)=1.0 v(i_n)=1.0 v(q_p)=1.0 v(q_n)=1.0
* The tune_bias leaf takes nodesets at its -40 C operating point on its
* bandgap core, amplifier and start-up, its tap string and its outputs. From
* an all-zero guess its mirror drives the varactor gates past the rails, where
* the varactor model's cosh overflows. From a guess at 25 C values its PNPs
* carry too little current at -40 C, Newton's steps fail, and the gmin
* stepping after them can settle with the bandgap hundreds of volts below
* ground, where the kit's xhigh_po resistors read negative.
.nodeset v(xvco.xtaps.pg)={vdd - 0.70} v(xvco.xtaps.d1)={vdd - 0.83}
.nodeset v(xvco.xtaps.nbias)=0.78 v(xvco.xtaps.tail)=0.23 v(xvco.xtaps.s)=0.01
.nodeset v(xvco.xtaps.na)=0.815 v(xvco.xtaps.nb)=0.817 v(xvco.xtaps.ne)=0.772
.nodeset v(xvco.xtaps.vrefu)=0.45 v(xvco.xtaps.pz)=0.79
.nodeset v(xvco.xtaps.s0)=0.82 v(xvco.xtaps.sp)=0.93 v(xvco.xtaps.s1)=1.05
.nodeset v(xvco.xtaps.sm)=1.16 v(xvco.xtaps.s2)=1.27 v(xvco.xtaps.sn)=1.38
.nodeset v(xvco.xtaps.top)=1.50
.nodeset v(xvco.tap0)=0.82 v(xvco.tap1)=1.05 v(xvco.tap2)=1.27 v(xvco.tap3)=1.50
* The operating point runs with gmin at 1e-10 S, because at the default at ff
* Newton's steps overflowed the varactor model's cosh before gmin stepping
* found the same point.
.option gmin=1e-10

* tank noise at the restart
* A noiseless restart would stay at the balanced point, so each tank node
* takes a seeded Gaussian current, filled in by the control section, for the
* first 6 ns after the restart. Samples 25 ps apart of 1.5 uA rms give about
* 11 pA/rtHz, against 6.4 pA/rtHz for the tank loss of 400 Ohm a node, which
* leaves room for the cross pairs' channel noise at start-up.
inoiseip i_p 0 pwl(0 0 1 0)
inoisein i_n 0 pwl(0 0 1 0)
inoiseqp q_p 0 pwl(0 0 1 0)
inoiseqn q_n 0 pwl(0 0 1 0)

.include $ROOT/spice/qvco.spice

.control
set num_threads=1
save v(i_p) v(i_n) v(q_p) v(q_n) v(order_ok) v(en_vco) v(ivco) i(vsupply)

* schedule
* The sequencer holds en_vco low for 1 us. The bench holds it low for 40 ns,
* by which time the tank has decayed far below the restart noise and the
* oscillator bias has fallen below the start-up kick's threshold, so the
* restart runs the same turn-on sequence, only sooner. The bias falls slowly,
* and at ss and -40 C the kick is armed again only about 30 ns after en_vco
* falls. The lagged gain cell grows slowly at ss, so the last window ends
* 384 cycles after the restart. Hold, settling and windows are counted in
* cycles. The restart sits 2 ps off the 4 ps grid, because a restart at
* 45.2 ns took a step of 5e-24 s and stalled the run.
let f_hold        = 4.6e9
let f_wanted      = 4.8e9
let hold_cycles   = 24
let settle_cycles = 384
let window_cycles = 5
let t_drop        = hold_cycles/f_hold
let t_off         = 40.002n
let t_settle      = settle_cycles/f_wanted
let window        = window_cycles/f_wanted
let noise_rms     = 1.5u
let noise_gap     = 25p
let noise_n       = 240
let t_restart     = t_drop + t_off
let t_stop        = t_restart + t_settle
let vsup          = @vdig[dc]
let failed        = 0

* en_vco off and on again through the driver
let t_fall = t_drop + 50p
let t_rise = t_restart + 50p
alter @vens[pwl] = [ 0 $&vsup $&t_drop $&vsup $&t_fall 0 $&t_restart 0 $&t_rise $&vsup ]

* injection on from the start, off as en_vco falls
let t_full = 1n
alter @vhold[pwl] = [ 0 0 $&t_full 1 $&t_drop 1 $&t_fall 0 ]

* seeded tank noise from the restart
* The run's seed option seeds sgauss, so each sample draws its own noise.
foreach source inoiseip inoisein inoiseqp inoiseqn
  let k = 0
  set points = ( 0 0 )
  while k < noise_n
    let t_k = t_restart + k*noise_gap
    let i_k = sgauss(0)*noise_rms
    set points = ( $points $&t_k $&i_k )
    let k = k + 1
  end
  let t_k = t_restart + noise_n*noise_gap
  alter @$source[pwl] = [ $points $&t_k 0 ]
end

* The run ends 2 ps past the last window, because a last step of a few
* attoseconds onto a whole number of steps stalled the varactor bias.
let t_run = t_stop + 2p
tran 4p $&t_run 0 4p
let vd = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)

* order in the last window of each start
* Lag is the delay of Q's rising zero crossing after I's, in degrees of the
* period, 90 in the wanted order and 270 in the reversed one.
let ends = vector(2)
let ends[0] = t_drop
let ends[1] = t_stop
let lags = vector(2) - 1
let levels = vector(2) - 1
let swings = vector(2) - 1
let freqs = vector(2) - 1
let w = 0
while w < 2
  let t_end = ends[w]
  let t_begin = t_end - window
  let n1 = -1
  let n2 = -1
  let nq = -1
  let ok = -10
  let top = -10
  meas tran n1 when vd=0 rise=1 from=$&t_begin to=$&t_end
  meas tran n2 when vd=0 rise=3 from=$&t_begin to=$&t_end
  if n1 < 0 | n2 <= n1
    echo "error: no I crossings before $&t_end"
    let failed = 1
  else
    let period = (n2 - n1)/2
    let t_q = n1 + period
    meas tran nq when vq=0 rise=1 from=$&n1 to=$&t_q
    meas tran ok avg v(order_ok) from=$&t_begin to=$&t_end
    meas tran top max vd from=$&t_begin to=$&t_end
    if nq < 0 | ok < -1 | top < -1
      echo "error: no Q crossing, order_ok or swing before $&t_end"
      let failed = 1
    else
      let lags[w] = 360*(nq - n1)/period
      let levels[w] = ok
      let swings[w] = top
      let freqs[w] = 1/period
    end
  end
  let w = w + 1
end

* tank left from the first start
let t_begin = t_restart - window
let high_i = 10
let low_i = -10
let high_q = 10
let low_q = -10
meas tran high_i max vd from=$&t_begin to=$&t_restart
meas tran low_i min vd from=$&t_begin to=$&t_restart
meas tran high_q max vq from=$&t_begin to=$&t_restart
meas tran low_q min vq from=$&t_begin to=$&t_restart

* restart time, to the first 0.3 V of I swing
* The time is measured only where the swing gets there, because a failed
* measure would void the run's other figures.
let grown_top = -10
let t_grown = -1
meas tran grown_top max vd from=$&t_restart to=$&t_stop
if grown_top >= 0.3
  meas tran t_grown when vd=0.3 rise=1 from=$&t_restart to=$&t_stop
end

* oscillator bias left at the restart
let bias_left = -10
meas tran bias_left find v(ivco) at=$&t_restart
if bias_left < -1
  echo "error: no oscillator bias at the restart"
  let failed = 1
end

* figures
if failed = 0
  let left = abs(high_i)
  if abs(low_i) > left
    let left = abs(low_i)
  end
  if abs(high_q) > left
    let left = abs(high_q)
  end
  if abs(low_q) > left
    let left = abs(low_q)
  end
  let reversed_lag = lags[0]
  let restart_lag = lags[1]
  let reversed_level = levels[0]/vsup
  let restart_level = levels[1]/vsup
  let was_reversed = 0
  let is_wanted = 0
  let detect = 0
  let start = 0
  if abs(reversed_lag - 270) <= 20
    let was_reversed = 1
  end
  if abs(restart_lag - 90) <= 20
    let is_wanted = 1
  end
  if was_reversed = 1 & is_wanted = 1 & swings[0] > 0.3 & reversed_level < 0.1 & restart_level > 0.9
    let detect = 1
  end
  if is_wanted = 1 & left < 1m & swings[1] > 0.3
    let start = 1
  end
  let left_mv = left*1e3
  let reversed_ghz = freqs[0]/1e9
  let restart_ghz = freqs[1]/1e9
  let reversed_swing = swings[0]
  let restart_swing = swings[1]
  echo "reversed_lag_deg = $&reversed_lag"
  echo "restart_lag_deg = $&restart_lag"
  echo "reversed_order_ok_level = $&reversed_level"
  echo "restart_order_ok_level = $&restart_level"
  echo "reversed_ghz = $&reversed_ghz"
  echo "restart_ghz = $&restart_ghz"
  echo "reversed_swing_v = $&reversed_swing"
  echo "restart_swing_v = $&restart_swing"
  echo "tank_left_mv = $&left_mv"
  if t_grown > t_restart
    let restart_ns = (t_grown - t_restart)*1e9
    echo "restart_ns = $&restart_ns"
  else
    echo "restart reached no 0.3 V of I swing"
  end
  echo "bias_left_v = $&bias_left"
  echo "order_detect_ok = $&detect"
  echo "order_start_ok = $&start"
end
.endc

.end
