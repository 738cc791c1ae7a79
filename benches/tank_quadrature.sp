* tank_quadrature bench, nominal quadrature of the tanks at one code
* ----------------------------------------------------------------------------
* tank_quadrature.sp    lag of Q behind I at the tanks, one code
* ----------------------------------------------------------------------------

* The QVCO runs with the load set of the qvco_mm bench at a fixed band code
* near 4.8 GHz, so that one-sided perturbations of a device group can be
* read against it. The band search and the order runs are left out.

.option method=trap

* supplies
vsupply vdd      0  {vdd}
vdig    vdd_dig  0  {vdd}

* bias, with en_vco from a kit driver
xbias   vdd 0 vdd_dig en_vco vdd_dig ivco icml irep ibuf  bias
xirep   irep irep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
vens    en_source 0 {vdd}
xenvco  en_source 0 0 vdd_dig vdd_dig en_vco  sky130_fd_sc_hd__buf_2

* control voltage, 1 kOhm source
vtune   tune  0  0.9
xtune   tune  vctrl  0  sky130_fd_pr__res_high_po  W=0.69 L=1.0

* band bits through kit drivers, code 17
* Code 12 at 0.9 V read 4.945 GHz at tt on the extracted cells, and the
* band falls about 30 MHz a code.
vcode4  code4  0  {vdd}
vcode3  code3  0  0
vcode2  code2  0  0
vcode1  code1  0  0
vcode0  code0  0  {vdd}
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

* wanted-order start
* Both tanks take an initial condition, since one on the I tank alone gave
* a spurious operating point at ss (R36). Five cycles of differential
* current under a raised-cosine envelope then start Q behind I, as in the
* qvco_mm bench.
.ic v(i_p)=1.1 v(i_n)=0.9 v(q_p)=1.0 v(q_n)=1.0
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
bkickip 0   i_p i = time*4.7e9 < 5 ? 2m*sin(pi*time*4.7e9/5)**2*sin(2*pi*4.7e9*time) : 0
bkickin i_n 0   i = time*4.7e9 < 5 ? 2m*sin(pi*time*4.7e9/5)**2*sin(2*pi*4.7e9*time) : 0
bkickqp 0   q_p i = time*4.7e9 < 5 ? -2m*sin(pi*time*4.7e9/5)**2*cos(2*pi*4.7e9*time) : 0
bkickqn q_n 0   i = time*4.7e9 < 5 ? -2m*sin(pi*time*4.7e9/5)**2*cos(2*pi*4.7e9*time) : 0

.include $ROOT/spice/qvco.spice

.control
set num_threads=1

* schedule
* The tanks settle for 12 ns, then the lag is read over 16 whole I cycles.
* The transient ends on a stop short of its end, as in the qvco_mm bench.
let t_step = 4p
let settle = 12n
let cycles = 16
let failed = 0

* run
let t_read = settle + (cycles + 2)/4.2e9
let t_over = t_read + 20p
save v(i_p) v(i_n) v(q_p) v(q_n)
stop when time = $&t_read
tran $&t_step $&t_over 0 $&t_step

* I edges of the window
* Each edge is a trig at the window's start and a targ at the edge, because
* meas keeps seven digits (design notes 1.13).
let vd = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let ti = vector(cycles + 1)*0 - 1
let k = 0
while k <= cycles
  let rank = k + 1
  let edge = -1
  meas tran edge trig at=$&settle targ vd val=0 rise=$&rank td=$&settle
  let ti[$&k] = edge
  let k = k + 1
end
if ti[0] < 0 | ti[cycles] <= ti[0]
  echo "error: fewer than $&cycles I cycles after the settling time"
  let failed = 1
end

* lag of Q by cycle
if failed = 0
  let period = (ti[cycles] - ti[0])/cycles
  let lags = vector(cycles)
  let k = 0
  while k < cycles
    let at_a = settle + ti[k]
    let t_q = -1
    meas tran t_q trig at=$&settle targ vq val=0 rise=1 td=$&at_a
    if t_q < 0
      echo "error: no Q edge in cycle $&k"
      let failed = 1
      break
    end
    if t_q - ti[k] > period
      echo "error: a Q edge comes a cycle late in cycle $&k"
      let failed = 1
      break
    end
    let lags[$&k] = t_q - ti[k]
    let k = k + 1
  end
end

* swing a side over the window
if failed = 0
  let t_end  = settle + ti[cycles]
  let top    = -10
  let bottom = 10
  meas tran top    max vd from=$&settle to=$&t_end
  meas tran bottom min vd from=$&settle to=$&t_end
  if top < -1 | bottom > 1
    echo "error: no swing over the window"
    let failed = 1
  end
end

* figures
if failed = 0
  let f_ghz          = 1e-9/period
  let tank_error_deg = mean(lags)/period*360 - 90
  let half           = floor(cycles/2)
  let early          = half - 1
  let late           = cycles - half
  let last           = cycles - 1
  let drift_deg      = (mean(lags[$&late,$&last]) - mean(lags[0,$&early]))*360/period
  let swing_v        = (top - bottom)/2
  echo "tank_f_ghz = $&f_ghz"
  echo "tank_error_deg = $&tank_error_deg"
  echo "tank_drift_deg = $&drift_deg"
  echo "tank_swing_v = $&swing_v"
end
.endc

.end
