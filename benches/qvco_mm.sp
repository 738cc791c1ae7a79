* qvco_mm bench, quadrature under mismatch with the loads and buffers
* ----------------------------------------------------------------------------
* qvco_mm.sp    QVCO quadrature, buffer match and order under mismatch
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

* control voltage, 1 kOhm source
vtune   tune  0  0.9
xtune   tune  vctrl  0  sky130_fd_pr__res_high_po  W=0.69 L=1.0

* band bits through kit drivers, code 16 at start-up
vcode4  code4  0  {vdd}
vcode3  code3  0  0
vcode2  code2  0  0
vcode1  code1  0  0
vcode0  code0  0  0
xbit4   code4  0  0  vdd_dig  vdd_dig  b4  sky130_fd_sc_hd__buf_2
xbit3   code3  0  0  vdd_dig  vdd_dig  b3  sky130_fd_sc_hd__buf_2
xbit2   code2  0  0  vdd_dig  vdd_dig  b2  sky130_fd_sc_hd__buf_2
xbit1   code1  0  0  vdd_dig  vdd_dig  b1  sky130_fd_sc_hd__buf_2
xbit0   code0  0  0  vdd_dig  vdd_dig  b0  sky130_fd_sc_hd__buf_2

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

* margin buffer on half the I swing
* A third buffer takes the I tank's common mode and half its differential
* swing from ideal sources, with its bias gate copied from ibuf, so it loads
* neither the tank nor the bias of the two real buffers.
bhalfp  half_p 0 v = (v(i_p) + v(i_n))/2 + (v(i_p) - v(i_n))/4
bhalfn  half_n 0 v = (v(i_p) + v(i_n))/2 - (v(i_p) - v(i_n))/4
ehalf   ibias_half 0 ibuf 0 1
xbufh   vdd 0 half_p half_n ibias_half clk_half  outbuf
cclkh   clk_half  0  20f

* start kicks
* Five cycles of differential current under a raised-cosine envelope start
* the oscillator from its balanced point in the order that the sign of the Q
* kick sets, Q behind I for a negative sign. The smooth envelope starts both
* tanks and both buffers alike, so the buffers' slow self-bias settles
* without a skew of its own. The control section sets signs and rate.
vkicki  kick_i    0  0
vkickq  kick_q    0  0
vrate   kick_rate 0  4.7e9
bkickip 0   i_p i = time*v(kick_rate) < 5 ? v(kick_i)*2m*sin(pi*time*v(kick_rate)/5)**2*sin(2*pi*v(kick_rate)*time) : 0
bkickin i_n 0   i = time*v(kick_rate) < 5 ? v(kick_i)*2m*sin(pi*time*v(kick_rate)/5)**2*sin(2*pi*v(kick_rate)*time) : 0
bkickqp 0   q_p i = time*v(kick_rate) < 5 ? v(kick_q)*2m*sin(pi*time*v(kick_rate)/5)**2*cos(2*pi*v(kick_rate)*time) : 0
bkickqn q_n 0   i = time*v(kick_rate) < 5 ? v(kick_q)*2m*sin(pi*time*v(kick_rate)/5)**2*cos(2*pi*v(kick_rate)*time) : 0

* tank noise at the start from rest
* A noiseless start from rest would rest on the start-up kick alone, so each
* tank node takes a seeded Gaussian current for the first 6 ns, as in the
* order bench. The control section fills it in.
inoiseip i_p 0 pwl(0 0 1 0)
inoisein i_n 0 pwl(0 0 1 0)
inoiseqp q_p 0 pwl(0 0 1 0)
inoiseqn q_n 0 pwl(0 0 1 0)

* mismatch flag
* The header sets mc_mm_switch to 1 in a mismatch sample, and the control
* section reads it through this source to start only the nominal run from
* the reversed order.
vmismatch mismatch 0 {mc_mm_switch}

* balanced start
* A nodeset at mid supply on both tanks keeps the operating point balanced,
* since without one the extracted bank found a spurious point at ss.
.nodeset v(i_p)={vdd/2}  v(i_n)={vdd/2}  v(q_p)={vdd/2}  v(q_n)={vdd/2}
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
* The band bits take nodesets at mid supply for any code, since without them
* Newton's steps through their kit drivers failed at ff, -40 °C and 1.89 V
* after a code change, and the gmin stepping then overflowed the varactor.
.nodeset v(b4)={vdd/2} v(b3)={vdd/2} v(b2)={vdd/2} v(b1)={vdd/2} v(b0)={vdd/2}
* The operating point runs with gmin at 1e-10 S, because at the default in
* some mismatch samples at tt and ff Newton's steps still overflowed the
* varactor model's cosh before gmin stepping found the same point.
.option gmin=1e-10

.include $ROOT/spice/qvco.spice

.control
set num_threads=1

* figures kept over the three transients
* Vectors made before the first transient live in the constants plot, which
* every later plot reads and writes. Each transient ends on a stop short of
* its end time, because one that ran to its end took a last step of 5e-24 s
* and failed, and a reset between them clears the stop and the alterations.
let vsup          = @vdig[dc]
let mismatch      = -1
let mismatch      = @vmismatch[dc]
let vmid          = vsup/2
let failed        = 0
let order_failed  = 0
let code          = -1
let f_lock        = -1
let period        = -1
let lag_tank      = -1
let lag_out       = -1
let change_out    = 0
let swing_min     = -1
let high_min      = 99
let low_max       = -99
let duty_min      = 99
let duty_max      = -99
let half_high_min = 99
let half_low_max  = -99
let half_duty     = -1
let half_toggles  = -1
let lock_level    = -1
let lags          = vector(2) - 1
let levels        = vector(2) - 1
let swings        = vector(2) - 1
let rate          = -1
let w             = 0
let t_last        = 0
let t_over        = 0
let t_max         = 0
let t_end         = 0
let again         = 0
let pass          = 0

* schedule of the quadrature run
* A wanted-order kick starts the oscillator. The band search at mid vctrl
* counts two periods at the end of 2.5 ns after each code change, because
* the drawn bank's bits 3 and 4 take up to 1.8 ns to switch. The chosen code
* settles for 4 ns from its last change, as a one-code step moved the
* quadrature by 0.14 degrees that had not died out 2.5 ns later, before a
* window of 15 cycles of its counted frequency gives the quadrature from its
* first 12. A neighbour that the search has counted already takes no step of
* its own.
let t_step   = 4p
let startup  = 1.8n
let codewait = 2.5n
let count    = 0.7n
let settle   = 4n
let cycles   = 12
let spare    = 3
let f_floor  = 4e9
let window   = (cycles + spare)/f_floor
let f48      = 4.8e9
let mid      = 0.9
let fband    = vector(32)*0 - 1
let sar      = 0
let bit      = 16
let trial    = 16
let step     = 0
let decide   = 0
let now_code = 16
let t_change = 0
let tnow     = startup
let t_end    = startup + 5*codewait + settle + window
let t_over   = t_end + 20p

* schedule of the order runs
* The second run kicks the oscillator into the reversed order at the
* locking code, near that order's frequency 3% below the wanted one. The
* third restarts it from rest, en_vco low at the operating point and raised
* through its driver as after the sequencer's 1 us off time, with seeded
* noise on each tank. Neither needs fine timing, so both take larger steps,
* and their last nanosecond gives the order at the tanks and the detector.
* A restart that has not grown and settled by 13 ns runs on to 25 ns, as the
* sequencer waits far longer before it reads order_ok.
let t_on       = 0.2n
let noise_rms  = 1.5u
let noise_gap  = 25p
let noise_n    = 240
let ends       = vector(2)
let ends[0]    = 4.2n
let ends[1]    = 13n
let steps      = vector(2)
let steps[0]   = 8p
let steps[1]   = 16p
let order_wait = 1n
let t_late     = 25n

* ----------------------------------------------------------- quadrature ---

if mismatch <> 0 & mismatch <> 1
  echo "error: mc_mm_switch reads $&mismatch, neither 0 nor 1"
  let failed = 1
end

save v(i_p) v(i_n) v(q_p) v(q_n) v(clk_i) v(clk_q) v(clk_half) v(order_ok)
alter vkicki dc = 1
alter vkickq dc = -1
alter vtune dc = $&mid
stop when time = $&tnow
if failed = 0
  tran $&t_step $&t_over 0 $&t_step
end

while failed = 0 & step < 6

  * frequency over two periods at the end of the count
  let vd = v(i_p) - v(i_n)
  let tw = tnow - count
  let n1 = -1
  let n2 = -1
  meas tran n1 when vd=0 rise=1 from=$&tw
  meas tran n2 when vd=0 rise=3 from=$&tw
  if n1 < 0 | n2 < 0 | n2 > tnow
    echo "error: no frequency count in search step $&step"
    let failed = 1
    break
  end
  let fnow = 2/(n2 - n1)

  * band search, largest code still at or above 4.8 GHz, then its neighbour
  let fband[$&trial] = fnow
  let decide = 1
  if step < 5
    let decide = 0
    if fnow >= f48
      let sar = trial
    end
    let bit = bit/2
    let trial = sar + bit
    if step = 4
      let trial = sar + 1
      if fband[sar] < 0
        let trial = sar
      end
      if trial > 31
        let trial = 31
      end
      if fband[$&trial] >= 0
        let decide = 1
      end
    end
    let set_code = trial
  end
  if decide = 1
    let code = sar
    if sar < 31
      if fband[sar + 1] >= 0 & abs(fband[sar + 1] - f48) < abs(fband[sar] - f48)
        let code = sar + 1
      end
    end
    let set_code = code
    let step = 5
  end

  * next code through the drivers
  if set_code <> now_code
    let b4v = vsup*floor(set_code/16)
    let b3v = vsup*(floor(set_code/8) - 2*floor(set_code/16))
    let b2v = vsup*(floor(set_code/4) - 2*floor(set_code/8))
    let b1v = vsup*(floor(set_code/2) - 2*floor(set_code/4))
    let b0v = vsup*(set_code - 2*floor(set_code/2))
    alter vcode4 dc = $&b4v
    alter vcode3 dc = $&b3v
    alter vcode2 dc = $&b2v
    alter vcode1 dc = $&b1v
    alter vcode0 dc = $&b0v
    let now_code = set_code
    let t_change = tnow
  end

  * next count, or the settling and the window at the chosen code
  if decide = 0
    let tnow = tnow + codewait
    stop when time = $&tnow
  else
    let window = (cycles + spare)/max(fband[$&code], f_floor)
    let t_end  = max(t_change + settle, tnow) + window
    stop when time = $&t_end
  end
  resume
  let step = step + 1
end

* I cycles of the window
* Every edge time is taken from the window's start, as a trig at that time
* and a targ at the edge, because meas keeps seven digits and an absolute
* time near 10 ns would lose all below 0.01 ps.
if failed = 0
  let vd = v(i_p) - v(i_n)
  let vq = v(q_p) - v(q_n)
  let t_w0 = t_end - window
  let ti = vector(cycles + 1)*0 - 1
  let k = 0
  while k <= cycles
    let rank = k + 1
    let edge = -1
    meas tran edge trig at=$&t_w0 targ vd val=0 rise=$&rank td=$&t_w0
    let ti[$&k] = edge
    let k = k + 1
  end
  if ti[0] < 0 | ti[cycles] < 0 | ti[cycles] > window
    echo "error: fewer than $&cycles I cycles in the window"
    let failed = 1
  end
end

* lags, duty and levels by cycle
* Each lag runs from an I edge to the next Q edge, at the tanks and at the
* buffer outputs apart, so the buffers' own delay of about a period drops
* out and their skew is the difference of the two lags.
if failed = 0
  let period    = (ti[cycles] - ti[0])/cycles
  let f_lock    = 1/period
  let tank_lags = vector(cycles)
  let out_lags  = vector(cycles)
  let duty_i    = vector(cycles)
  let duty_q    = vector(cycles)
  let duty_h    = vector(cycles)

  * tank swing over the window, which a missing buffer edge reports
  let window_top = -10
  meas tran window_top max vd from=$&t_w0 to=$&t_end
  let window_swing = window_top/2

  * half-swing clock over the window
  * A half-swing buffer that never crosses mid supply is a result, which
  * sets half_swing_ok to 0 and leaves the other figures, but a missing
  * half-swing clock fails.
  let half_top    = -10
  let half_bottom = 10
  meas tran half_top    max v(clk_half) from=$&t_w0 to=$&t_end
  meas tran half_bottom min v(clk_half) from=$&t_w0 to=$&t_end
  if half_top < -1 | half_bottom > 9
    echo "error: no half-swing clock in the window"
    let failed = 1
  end
  let half_toggles = 0
  if half_top > vmid & half_bottom < vmid
    let half_toggles = 1
  end

  let k = 0
  while failed = 0 & k < cycles
    let t_a  = ti[k]
    let t_b  = ti[k + 1]
    let at_a = t_w0 + t_a
    let at_b = t_w0 + t_b
    let t_q  = -1
    let t_ci = -1
    let t_cq = -1
    let t_ch = -1
    let t_fi = -1
    let t_fq = -1
    let t_fh = -1
    meas tran t_q  trig at=$&t_w0 targ vq val=0 rise=1 td=$&at_a
    meas tran t_ci trig at=$&t_w0 targ v(clk_i) val=$&vmid rise=1 td=$&at_a
    if half_toggles = 1
      meas tran t_ch trig at=$&t_w0 targ v(clk_half) val=$&vmid rise=1 td=$&at_a
      let at_ch = t_w0 + t_ch
      if t_ch >= 0
        meas tran t_fh trig at=$&t_w0 targ v(clk_half) val=$&vmid fall=1 td=$&at_ch
      end
    else
      let t_ch = t_ci
      let t_fh = t_ci
    end
    if t_ci < 0 | t_ch < 0
      echo "error: a buffer edge is missing in cycle $&k, with the I tank at $&window_swing V a side"
      let failed = 1
      break
    end
    let at_ci = t_w0 + t_ci
    meas tran t_cq trig at=$&t_w0 targ v(clk_q) val=$&vmid rise=1 td=$&at_ci
    meas tran t_fi trig at=$&t_w0 targ v(clk_i) val=$&vmid fall=1 td=$&at_ci
    if t_cq < 0
      echo "error: a Q buffer edge is missing in cycle $&k, with the I tank at $&window_swing V a side"
      let failed = 1
      break
    end
    let at_cq = t_w0 + t_cq
    meas tran t_fq trig at=$&t_w0 targ v(clk_q) val=$&vmid fall=1 td=$&at_cq
    if t_q < 0 | t_fi < 0 | t_fq < 0 | t_fh < 0
      echo "error: a tank edge or a falling buffer edge is missing in cycle $&k"
      let failed = 1
      break
    end

    * An edge within a rounding of the start of its search may count a
    * cycle later, which leaves its lag unchanged.
    if t_q - t_a > period | t_ci - t_a > 1.01*period | t_ch - t_a > 1.01*period | t_cq - t_ci > period
      echo "error: a tank or buffer edge comes a cycle late in cycle $&k"
      let failed = 1
      break
    end
    let tank_lags[$&k] = t_q - t_a
    let out_lags[$&k]  = t_cq - t_ci
    let duty_i[$&k]    = 100*(t_fi - t_ci)/period
    let duty_q[$&k]    = 100*(t_fq - t_cq)/period
    let duty_h[$&k]    = 100*(t_fh - t_ch)/period

    * tank swing a side and clock levels
    let top_i    = -10
    let bottom_i = 10
    let top_q    = -10
    let bottom_q = 10
    meas tran top_i    max vd from=$&at_a to=$&at_b
    meas tran bottom_i min vd from=$&at_a to=$&at_b
    meas tran top_q    max vq from=$&at_a to=$&at_b
    meas tran bottom_q min vq from=$&at_a to=$&at_b
    let swing = min(top_i - bottom_i, top_q - bottom_q)/4
    if swing_min < 0 | swing < swing_min
      let swing_min = swing
    end
    foreach clock clk_i clk_q
      let high = -10
      let low  = 10
      meas tran high max v($clock) from=$&at_a to=$&at_b
      meas tran low  min v($clock) from=$&at_a to=$&at_b
      let high_min = min(high_min, high)
      let low_max  = max(low_max, low)
    end
    let high = -10
    let low  = 10
    meas tran high max v(clk_half) from=$&at_a to=$&at_b
    meas tran low  min v(clk_half) from=$&at_a to=$&at_b
    let half_high_min = min(half_high_min, high)
    let half_low_max  = max(half_low_max, low)
    let k = k + 1
  end
end

* each clock runs at the tank's period over the window
if failed = 0
  set clocks = ( clk_i clk_q )
  if half_toggles = 1
    set clocks = ( clk_i clk_q clk_half )
  end
  foreach clock $clocks
    let first = -1
    let last  = -1
    let rank  = cycles + 1
    meas tran first trig at=$&t_w0 targ v($clock) val=$&vmid rise=1 td=$&t_w0
    meas tran last  trig at=$&t_w0 targ v($clock) val=$&vmid rise=$&rank td=$&t_w0
    if first < 0 | last < 0
      echo "error: $clock has too few edges"
      let failed = 1
    else
      if abs((last - first)/cycles - period) > 0.01*period
        echo "error: $clock does not run at the tank's period"
        let failed = 1
      end
    end
  end
end

* window means, and the quadrature's drift from its first to its last half
if failed = 0
  let half       = floor(cycles/2)
  let early      = half - 1
  let late       = cycles - half
  let last       = cycles - 1
  let lag_tank   = mean(tank_lags)
  let lag_out    = mean(out_lags)
  let change_out = (mean(out_lags[$&late,$&last]) - mean(out_lags[0,$&early]))*360/period
  let duty_min   = min(mean(duty_i), mean(duty_q))
  let duty_max   = max(mean(duty_i), mean(duty_q))
  let half_duty  = mean(duty_h)
  let lock_level = -10
  meas tran lock_level avg v(order_ok) from=$&t_w0 to=$&t_end
  if lock_level < -1
    echo "error: no order_ok in the window"
    let failed = 1
  end
end

* -------------------------------------------------------- order runs ---

* A mismatch sample skips the reversed start, since the nominal run shows
* the detector and the restart runs in every sample.
if failed = 0
  let rate = 0.97*f_lock
  let w    = mismatch
  while w < 2
    delete all
    reset
    save v(i_p) v(i_n) v(q_p) v(q_n) v(order_ok)

    * locking code at mid vctrl
    let b4v = vsup*floor(code/16)
    let b3v = vsup*(floor(code/8) - 2*floor(code/16))
    let b2v = vsup*(floor(code/4) - 2*floor(code/8))
    let b1v = vsup*(floor(code/2) - 2*floor(code/4))
    let b0v = vsup*(code - 2*floor(code/2))
    alter vcode4 dc = $&b4v
    alter vcode3 dc = $&b3v
    alter vcode2 dc = $&b2v
    alter vcode1 dc = $&b1v
    alter vcode0 dc = $&b0v
    alter vtune dc = $&mid

    * reversed kick
    if w = 0
      alter vkicki dc = 1
      alter vkickq dc = 1
      alter vrate dc = $&rate
    end

    * start from rest, en_vco raised and seeded tank noise
    if w = 1
      let t_rise = t_on + 50p
      alter @vens[pwl] = [ 0 0 $&t_on 0 $&t_rise $&vsup ]
      foreach source inoiseip inoisein inoiseqp inoiseqn
        let k = 0
        set points = ( 0 0 )
        while k < noise_n
          let t_k = t_on + k*noise_gap
          let i_k = sgauss(0)*noise_rms
          set points = ( $points $&t_k $&i_k )
          let k = k + 1
        end
        let t_k = t_on + noise_n*noise_gap
        alter @$source[pwl] = [ $points $&t_k 0 ]
      end
    end

    * run, and the order, level and swing of its last nanosecond
    let t_last = ends[w]
    let t_over = t_last + 20p
    let t_max  = steps[w]
    stop when time = $&t_last
    if w = 1
      let t_over = t_late + 20p
      stop when time = $&t_late
    end
    tran $&t_max $&t_over 0 $&t_max
    let again = 1
    let pass  = 0
    while again = 1
      let again = 0
      let vd = v(i_p) - v(i_n)
      let vq = v(q_p) - v(q_n)
      let t_begin = t_last - order_wait
      let n1  = -1
      let n2  = -1
      let nq  = -1
      let ok  = -10
      let top = -10
      meas tran n1 when vd=0 rise=1 from=$&t_begin to=$&t_last
      meas tran n2 when vd=0 rise=2 from=$&t_begin to=$&t_last
      if n1 < 0 | n2 <= n1
        echo "error: no I cycle in the last window of order run $&w"
        let order_failed = 1
      else
        meas tran nq  when vq=0 rise=1 from=$&n1 to=$&n2
        meas tran ok  avg v(order_ok) from=$&t_begin to=$&t_last
        meas tran top max vd from=$&t_begin to=$&t_last
        if nq < 0 | ok < -1 | top < -1
          echo "error: no Q crossing, order_ok or swing in order run $&w"
          let order_failed = 1
        else
          let lags[w]   = 360*(nq - n1)/(n2 - n1)
          let levels[w] = ok/vsup
          let swings[w] = top
        end
      end

      * late restart
      if w = 1 & pass = 0 & order_failed = 0
        if swings[1] < 0.3 | levels[1] < 0.9 | abs(lags[1] - 90) > 20
          let t_last = t_late
          let again  = 1
          resume
        end
      end
      let pass = pass + 1
    end
    let w = w + 1
  end
end

* ------------------------------------------------------------- figures ---

if failed = 0
  let f_lock_ghz       = f_lock/1e9
  let quad_error_deg   = lag_out/period*360 - 90
  let tank_error_deg   = lag_tank/period*360 - 90
  let buffer_skew_ps   = (lag_out - lag_tank)*1e12
  let lock_order_level = lock_level/vsup
  let clk_levels_ok    = 0
  let half_swing_ok    = 0
  if high_min > 0.9*vsup & low_max < 0.1*vsup
    let clk_levels_ok = 1
  end
  if half_high_min > 0.9*vsup & half_low_max < 0.1*vsup
    let half_swing_ok = 1
  end
  echo "code_lock = $&code"
  echo "f_lock_ghz = $&f_lock_ghz"
  echo "quad_error_deg = $&quad_error_deg"
  echo "tank_error_deg = $&tank_error_deg"
  echo "buffer_skew_ps = $&buffer_skew_ps"
  echo "quad_change_deg = $&change_out"
  echo "tank_swing_min_v = $&swing_min"
  echo "clk_high_min_v = $&high_min"
  echo "clk_low_max_v = $&low_max"
  echo "clk_duty_min_pct = $&duty_min"
  echo "clk_duty_max_pct = $&duty_max"
  echo "clk_levels_ok = $&clk_levels_ok"
  echo "half_swing_high_min_v = $&half_high_min"
  echo "half_swing_low_max_v = $&half_low_max"
  echo "half_swing_toggles = $&half_toggles"
  if half_toggles = 1
    echo "half_swing_duty_pct = $&half_duty"
  end
  echo "half_swing_ok = $&half_swing_ok"
  echo "lock_order_level = $&lock_order_level"
end

if failed = 0 & order_failed = 0
  let reversed_lag   = lags[0]
  let restart_lag    = lags[1]
  let reversed_level = levels[0]
  let restart_level  = levels[1]
  let reversed_swing = swings[0]
  let restart_swing  = swings[1]
  let restart_end    = t_last*1e9
  let was_reversed   = 0
  let is_wanted      = 0
  let detect_low     = 0
  let detect_high    = 0
  let start_ok       = 0
  if abs(reversed_lag - 270) <= 20 & reversed_swing > 0.3
    let was_reversed = 1
  end
  if abs(restart_lag - 90) <= 20 & restart_swing > 0.3
    let is_wanted = 1
  end
  if reversed_level < 0.1
    let detect_low = 1
  end
  if restart_level > 0.9
    let detect_high = 1
  end
  if was_reversed = 1 & is_wanted = 1 & detect_low = 1 & detect_high = 1
    let start_ok = 1
  end
  echo "restart_lag_deg = $&restart_lag"
  echo "restart_order_level = $&restart_level"
  echo "restart_swing_v = $&restart_swing"
  echo "restart_window_end_ns = $&restart_end"
  echo "order_high_when_wanted = $&detect_high"
  if mismatch = 0
    echo "reversed_lag_deg = $&reversed_lag"
    echo "reversed_order_level = $&reversed_level"
    echo "reversed_swing_v = $&reversed_swing"
    echo "order_low_when_reversed = $&detect_low"
    echo "reversed_start_ok = $&start_ok"
  else
    echo "note: a mismatch sample does not start from the reversed order"
  end
end
.endc

.end
