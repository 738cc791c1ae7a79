* qvco band sweep
* ----------------------------------------------------------------------------
* qvco.sp    QVCO bands, gain and quadrature under its loads
* ----------------------------------------------------------------------------

.include $ROOT/spice/qvco.spice

* supplies
Vvco    vdd_vco   0  {vdd}
Vload   vdd_load  0  {vdd}
Vdig    vdd_dig   0  {vdd}

* bias currents, each shared by two consumer diodes
Ivco    vdd_load  ibias_vco  100u
Icml    vdd_load  icml       100u
Ibuf    vdd_load  ibuf       100u

* control voltage, 1 kOhm source
Vtune   tune  0  0.9
Xtune   tune  vctrl  0  sky130_fd_pr__res_high_po  W=0.69 L=1.0

* band bits through kit drivers, code 16 at start-up
Vcode4  code4  0  {vdd}
Vcode3  code3  0  0
Vcode2  code2  0  0
Vcode1  code1  0  0
Vcode0  code0  0  0
Xbit4   code4  0  0  vdd_dig  vdd_dig  b4  sky130_fd_sc_hd__buf_2
Xbit3   code3  0  0  vdd_dig  vdd_dig  b3  sky130_fd_sc_hd__buf_2
Xbit2   code2  0  0  vdd_dig  vdd_dig  b2  sky130_fd_sc_hd__buf_2
Xbit1   code1  0  0  vdd_dig  vdd_dig  b1  sky130_fd_sc_hd__buf_2
Xbit0   code0  0  0  vdd_dig  vdd_dig  b0  sky130_fd_sc_hd__buf_2

* oscillator
Xvco    vdd_vco  0  vctrl  b4 b3 b2 b1 b0  ibias_vco  vdd_vco park vref
+       i_p i_n q_p q_n  qvco

* loads, divider and buffer on I, matched dummy and buffer on Q
Xdiv    vdd_load  0  i_p  i_n  icml  vdd_dig  div_out  cml_div2
Xdummy  vdd_load  0  q_p  q_n  icml  vdd_dig  dummy_out  cml_div2
Xbufi   vdd_load  0  i_p  i_n  ibuf  clk_i  outbuf
Xbufq   vdd_load  0  q_p  q_n  ibuf  clk_q  outbuf

* order detector, one clock and one data load on each phase
Xorder  vdd_load  0  i_p  i_n  q_p  q_n  icml  vdd_dig  order_ok  order_det

* estimated output loads, a TSPC clock input and the 20 fF clock wire
Cdiv    div_out    0  5f
Cdummy  dummy_out  0  5f
Cclki   clk_i      0  20f
Cclkq   clk_q      0  20f

* gain cell delay probe, outputs held and coupling gates driven
Iprobe  vdd_load  ibias_probe  50u
Vprobep probe_p  0  1.0
Vproben probe_n  0  1.0
Vcplp   probe_cp 0  dc 1.0 ac 0.5
Vcpln   probe_cn 0  dc 1.0 ac 0.5 180
Xprobe  vdd_load  0  probe_p  probe_n  probe_cp  probe_cn  ibias_probe  gm_cell

* A nodeset starts the Q tank near its common mode, since without one the
* extracted bank found a spurious operating point at ss.
.ic      v(i_p)=1.1      v(i_n)=0.9
.nodeset v(q_p)={vdd/2}  v(q_n)={vdd/2}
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

.control
set num_threads=1

* gain cell delay at 4.8 GHz
* The drain current drawn from the held outputs follows the coupling gate
* voltage, so its lag behind that voltage is the delay phase.
ac lin 1 4.8g 4.8g
let drawn = (i(vproben) - i(vprobep))/2
let dphi = -180/pi*cph(drawn)
let ratio = tan(dphi*pi/180)
echo "dphi_deg = $&dphi"
echo "w2_over_w1_target = $&ratio"
destroy all

* schedule
* The code that needs the gain is only known once the band search ends, so
* each setting is applied at a stop by altering the driver inputs, and the
* next stop is set from the kind of step. A vctrl step kicks the coupled
* varactor gates, which recover in about 2 ns, so those settings wait longer.
* The count window takes four rises at any phase down to 3.64 GHz, below the
* lowest band at ss.
let startup  = 5n
let codewait = 2n
let tunewait = 3.5n
let count    = 1.1n
let f48      = 4.8e9
let lo       = 0.47
let mid      = 0.9
let hi       = 1.33
let fband    = vector(32)*0 - 1
let failed   = 0
let sar      = 0
let bit      = 16
let trial    = 16
let code     = 16
let step     = 0
let tnow     = startup
let tlast    = 40n
stop when time = $&tnow

tran 4p $&tlast 0 4p
let vsup = v(vdd_dig)[0]

while step < 10

  * frequency over the last three periods of the window
  let vd = v(i_p) - v(i_n)
  let vq = v(q_p) - v(q_n)
  let tw = tnow - count
  let n1 = -1
  let n2 = -1
  meas tran n1 when vd=0 rise=1 from=$&tw
  meas tran n2 when vd=0 rise=4 from=$&tw
  if n1 < 0 | n2 < 0 | n2 > tnow
    echo "error: no frequency count in step $&step"
    let failed = 1
    break
  end
  let fnow = 3/(n2 - n1)

  * band search at mid, largest code still at or above 4.8 GHz
  if step < 5
    let fband[$&trial] = fnow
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
    end
    let set_code = trial
    let set_tune = mid
    let wait = codewait
  end
  if step = 5
    let fband[$&trial] = fnow
    let code = sar
    if sar < 31
      if abs(fband[sar + 1] - f48) < abs(fband[sar] - f48)
        let code = sar + 1
      end
    end
    let set_code = code
    let set_tune = mid
    let wait = codewait
  end

  * quadrature, amplitude and current at the chosen code and mid
  if step = 6
    let fmid = fnow
    let nq = -1
    meas tran nq when vq=0 rise=1 from=$&n1
    if nq < 0
      echo "error: no Q crossing"
      let failed = 1
      break
    end
    let lag = (nq - n1)*fnow*360
    if lag > 180
      let lag = lag - 360
    end
    let amp = -1
    let cm = -1
    let supply = 1
    meas tran amp max vd from=$&n1 to=$&n2
    meas tran cm avg v(i_p) from=$&n1 to=$&n2
    meas tran supply avg i(vvco) from=$&n1 to=$&n2
    if amp < 0 | cm < 0 | supply > 0
      echo "error: amplitude or current not measured"
      let failed = 1
      break
    end
    let set_code = code
    let set_tune = lo
    let wait = tunewait
  end
  if step = 7
    let flo = fnow
    let set_code = 31
    let set_tune = lo
    let wait = codewait
  end
  if step = 8
    let fmin = fnow
    let set_code = 0
    let set_tune = hi
    let wait = tunewait
  end
  if step = 9
    let fmax = fnow
    let set_code = code
    let set_tune = hi
    let wait = codewait
  end

  * next setting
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
  alter vtune dc = $&set_tune
  let tnow = tnow + wait
  stop when time = $&tnow
  resume
  let step = step + 1
end

* last window, chosen code at hi
if failed = 0
  let vd = v(i_p) - v(i_n)
  let tw = tnow - count
  let n1 = -1
  let n2 = -1
  meas tran n1 when vd=0 rise=1 from=$&tw
  meas tran n2 when vd=0 rise=4 from=$&tw
  if n1 < 0 | n2 < 0 | n2 > tnow
    echo "error: no frequency count in the last step"
    let failed = 1
  else
    let fhi = 3/(n2 - n1)
  end
end

* start-up
* The differential peak swing amp_diff_v is read at the chosen code and mid.
* Start-up is read before the first stop, at code 16 and mid, from the peak
* of vd in windows of 0.25 ns: swing_5ns_v is the peak of the last window,
* and startup_ns the end of the last window whose peak is below 80% of it
* (0 if none is), so that a swing still growing at the stop reads near 5 ns.
if failed = 0
  let vd = v(i_p) - v(i_n)
  let win = 0.25n
  let nwin = floor(startup/win + 0.5)
  let peaks = vector(nwin)*0
  let k = 0
  while k < nwin
    let w0 = k*win
    let w1 = w0 + win
    let pk = -10
    meas tran pk max vd from=$&w0 to=$&w1
    let peaks[$&k] = pk
    let k = k + 1
  end
  let swing_5ns_v = peaks[nwin - 1]
  let startup_ns = 0
  let k = 0
  while k < nwin
    if peaks[k] < 0.8*swing_5ns_v
      let startup_ns = (k + 1)*win*1e9
    end
    let k = k + 1
  end
end

* figures
if failed = 0
  let fmax_g  = fmax/1e9
  let fmin_g  = fmin/1e9
  let fmid_g  = fmid/1e9
  let kvco    = (fhi - flo)/(hi - lo)/1e6
  let amp_v   = amp
  let cm_v    = cm
  let i_ma    = -supply*1e3
  if f48 < fmid
    let tune48 = lo + (mid - lo)*(f48 - flo)/(fmid - flo)
  else
    let tune48 = mid + (hi - mid)*(f48 - fmid)/(fhi - fmid)
  end
  echo "f_max_ghz = $&fmax_g"
  echo "f_min_ghz = $&fmin_g"
  echo "f_mid_ghz = $&fmid_g"
  echo "kvco_mhz_per_v = $&kvco"
  echo "code_48 = $&code"
  echo "vctrl_48_v = $&tune48"
  echo "quad_lag_deg = $&lag"
  echo "amp_diff_v = $&amp_v"
  echo "swing_5ns_v = $&swing_5ns_v"
  echo "startup_ns = $&startup_ns"
  echo "cm_v = $&cm_v"
  echo "i_ma = $&i_ma"
end

* node range after start-up
let vmax = 0
let vmin = 10
foreach node i_p i_n q_p q_n xvco.xvari.gp3 xvco.xvari.gn3 xvco.xvari.gp0 xvco.xvari.gn0 xvco.xvarq.gp3 xvco.xvarq.gp0 xvco.xgaini.tail xvco.xbanki.x4p xvco.xbanki.x3p xvco.xbanki.x0p xvco.xbankq.x4p
  let top = -10
  let bottom = 10
  meas tran top max v($node) from=$&startup to=$&tnow
  meas tran bottom min v($node) from=$&startup to=$&tnow
  if top > vmax
    let vmax = top
  end
  if bottom < vmin
    let vmin = bottom
  end
end
echo "vmax_v = $&vmax"
echo "vmin_v = $&vmin"
.endc

.end
