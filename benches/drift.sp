* qvco drift over temperature and supply
* ----------------------------------------------------------------------------
* drift.sp    QVCO drift at a fixed code and vctrl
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

* control voltage at an offset from the park tap, 1 kOhm source
* The park tap follows temperature and supply with the varactor taps, so every
* run reads it from the tune_bias at its own conditions, as hold does.
Epark   park_copy  0  park  0  1
Vtune   tune  park_copy  0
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

* order detector, off after the order check as in lock
Xorder  vdd_load  0  i_p  i_n  q_p  q_n  icml  0  order_ok  order_det

* estimated output loads, a TSPC clock input and the 20 fF clock wire
Cdiv    div_out    0  5f
Cdummy  dummy_out  0  5f
Cclki   clk_i      0  20f
Cclkq   clk_q      0  20f

* wanted-order start
* The operating point is balanced, so .ic kicks the I tank and a 200 fC pulse
* into the Q tank 0.47 of a 4.8 GHz cycle later sets Q behind I. A start from
* the I kick alone can come up in the reversed order. The Q tank takes a
* nodeset, not an .ic, since an .ic holds its common mode off the operating
* point and leaves a slow frequency tail. Without either, the extracted bank
* at ss found a spurious point with the Q bank's plates above 100 V.
Iwanted  q_p  q_n  pwl(0 0 97.92p 0 102.92p 40m 107.92p 0)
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
* The band bits and the bias diodes take nodesets as well, the bits at mid
* supply for any code, since without them Newton's steps failed at -40 C and
* 1.89 V at tt and at -40 C and 1.71 V at ss.
.nodeset v(b4)={vdd/2} v(b3)={vdd/2} v(b2)={vdd/2} v(b1)={vdd/2} v(b0)={vdd/2}
.nodeset v(ibias_vco)=0.85 v(icml)=0.80 v(ibuf)=0.85

.options method=trap
.save v(i_p) v(i_n) v(q_p) v(q_n) v(tune) v(park) v(vdd_dig)
+ v(xvco.xbanki.x0p) v(xvco.xbanki.x0n) v(xvco.xbanki.x1p) v(xvco.xbanki.x1n)
+ v(xvco.xbanki.x2p) v(xvco.xbanki.x2n) v(xvco.xbanki.x3p) v(xvco.xbanki.x3n)
+ v(xvco.xbanki.x4p) v(xvco.xbanki.x4n)
+ v(xvco.xbankq.x0p) v(xvco.xbankq.x0n) v(xvco.xbankq.x1p) v(xvco.xbankq.x1n)
+ v(xvco.xbankq.x2p) v(xvco.xbankq.x2n) v(xvco.xbankq.x3p) v(xvco.xbankq.x3n)
+ v(xvco.xbankq.x4p) v(xvco.xbankq.x4n)

.control
set num_threads=1

* split of the runs
* A bench that splits the runs over parallel parts sets parts and part. Each
* part lands by itself, which is short and gives every part the same code,
* and prints its own runs. One last pass sets given, takes every part's
* results below the schedule and only reads them.
let parts = 1
let part  = 0
let given = 0

* schedule
* The landing run finds the band at 25 C and the corner's supply with vctrl
* at the park tap. The runs after it are at the landed code, each from its
* operating point, because a bit that turns off leaves its switch nodes near
* ground for tens of ns. Each of five conditions, 25 C at the corner's supply
* and the four ends of temperature and supply, takes a tuning curve of seven
* runs 0.15 V apart centred on its own park tap, and two more runs count the
* codes on either side of the landing at 25 C. A run's count takes six
* periods in its last 1.6 ns, whose halves must agree within 2 MHz, and in
* every counted period of a run or a landing step Q must lag I by 45 to 135
* degrees.
let startup   = 4.5n
let codewait  = 2n
let count     = 1n
let window    = 1.6n
let endstop   = 6.5n
let periods   = 6
let peak_min  = 0.05
let settle    = 2e6
let lag_min   = 45
let lag_max   = 135
let tick      = 1/(4.8e9*50)
let f48       = 4.8e9
let vstep     = 0.15
let points    = 7
let centre    = 3
let counted   = f48/512
let limit     = 0.1
let sets      = 5
let curves    = sets*points
let runs      = curves + 2
let frun      = vector(runs)*0 - 1
let prun      = vector(runs)*0 - 1
let set_temp  = vector(sets)*0 + 25
let set_vdd   = vector(sets)*0 + 1.71
let set_temp[1] = -40
let set_temp[2] = -40
let set_temp[3] = 105
let set_temp[4] = 105
let set_vdd[2]  = 1.89
let set_vdd[4]  = 1.89
let used_low  = vector(sets)*0 - 1
let used_high = vector(sets)*0 - 1
let used_mean = vector(sets)*0
let kvco      = vector(points - 1)*0
let node_high = -10
let node_low  = 10
let lag_low   = 360
let lag_high  = -360
let unsettled = 0
let failed    = 0
let code      = 16
let vsup      = 0
let step      = 0
let stage     = 0
let run_index = 0
let tnow      = startup
set nodes = ( i_p i_n q_p q_n xvco.xbanki.x0p xvco.xbanki.x0n xvco.xbanki.x1p xvco.xbanki.x1n xvco.xbanki.x2p xvco.xbanki.x2n xvco.xbanki.x3p xvco.xbanki.x3n xvco.xbanki.x4p xvco.xbanki.x4n xvco.xbankq.x0p xvco.xbankq.x0n xvco.xbankq.x1p xvco.xbankq.x1n xvco.xbankq.x2p xvco.xbankq.x2n xvco.xbankq.x3p xvco.xbankq.x3n xvco.xbankq.x4p xvco.xbankq.x4n )
set names = ( search cold_low cold_high hot_low hot_high )
* results given to the last pass

* landing run at 25 C
if given = 0
  option temp=25
  stop when time = $&tnow
  tran $&tick 20n 0 $&tick
  let vsup    = v(vdd_dig)[0]

  while failed = 0 & stage < 4 & step < 5

    * rising I crossings over three periods at the end of the window
    set place   = "in landing step $&step"
    let edges   = 4
    let tw      = tnow - count
    let te      = tnow
    let vd      = v(i_p) - v(i_n)
    let vq      = v(q_p) - v(q_n)
    let rises   = vector(edges)*0 - 1
    let edge    = 0
    while edge < edges
      let nth      = edge + 1
      let crossing = -1
      meas tran crossing when vd=0 rise=$&nth from=$&tw
      let rises[$&edge] = crossing
      let edge = edge + 1
    end
    if rises[0] < tw | vecmin(rises[1,edges - 1] - rises[0,edges - 2]) <= 0 | rises[edges - 1] > te
      echo "error: no frequency count $place"
      let failed = 1
      break
    end

    * lag of Q behind I in each period
    let edge = 0
    while edge < edges - 1
      let edge_time = rises[edge]
      let crossing  = -1
      meas tran crossing when vq=0 rise=1 from=$&edge_time
      let lag = (crossing - rises[edge])/(rises[edge + 1] - rises[edge])*360
      if crossing < edge_time | lag <= lag_min | lag >= lag_max
        echo "error: Q not 45 to 135 degrees behind I $place, period $&edge"
        let failed = 1
        break
      end
      let lag_low  = min(lag_low, lag)
      let lag_high = max(lag_high, lag)
      let edge = edge + 1
    end
    if failed = 1
      break
    end
    let fnow = (edges - 1)/(rises[edges - 1] - rises[0])

    * the nearer of two codes around a straight line of 1/f^2
    if stage = 3
      let stage = 4
      if abs(fnow - f48) > abs(flast - f48)
        let code = clast
      end
    end
    if stage = 2
      let slope = (1/fnow^2 - 1/fnear^2)/(code - cnear)
      let clast = code
      let flast = fnow
      let code  = min(max(floor(code + (1/f48^2 - 1/fnow^2)/slope + 0.5), 0), 31)
      let stage = 3
      if code = clast
        let stage = 4
      end
    end
    if stage = 1
      let slope = (1/fnow^2 - 1/ffirst^2)/(code - 16)
      let cnear = code
      let fnear = fnow
      let code  = min(max(floor(16 + (1/f48^2 - 1/ffirst^2)/slope + 0.5), 0), 31)
      if abs(code - 16) < abs(code - cnear) | code = cnear
        let cnear = 16
        let fnear = ffirst
      end
      if code = 16
        let cnear = 8
        let fnear = fnow
        if ffirst > f48
          let cnear = 24
        end
      end
      let stage = 2
    end
    if stage = 0
      let ffirst = fnow
      let code   = 8
      if fnow > f48
        let code = 24
      end
      let stage = 1
    end

    * next code
    if stage < 4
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
      let tnow = tnow + codewait
      stop when time = $&tnow
      resume
    end
    let step = step + 1
  end
  if failed = 0 & stage < 4
    echo "error: no landing after $&step steps"
    let failed = 1
  end
end

let set_vdd[0] = vsup

* runs at the landed code
* The gate feeds and bias nodes lag a vctrl step by several ns, so each point
* of a tuning curve is a run of its own from its operating point.
while given = 0 & failed = 0 & run_index < runs
  if run_index - parts*floor(run_index/parts) <> part
    let run_index = run_index + 1
    continue
  end
  destroy all
  delete all

  * settings of this run
  * Units are spelt out, because set lowercases its value.
  let rcode  = code
  let offset = 0
  let tset   = 25
  let vset   = vsup
  if run_index < curves
    let condition = floor(run_index/points)
    let offset    = (run_index - condition*points - centre)*vstep
    let tset      = set_temp[condition]
    let vset      = set_vdd[condition]
    set place = "at $&tset degrees and $&vset volts, $&offset V from the park tap"
  end
  if run_index = curves
    let rcode = code - 1
    if code = 0
      let rcode = 1
    end
    set place = "at code $&rcode beside the landing"
  end
  if run_index = curves + 1
    let rcode = code + 1
    if code = 31
      let rcode = 30
    end
    set place = "at code $&rcode beside the landing"
  end
  let b4v = vset*floor(rcode/16)
  let b3v = vset*(floor(rcode/8) - 2*floor(rcode/16))
  let b2v = vset*(floor(rcode/4) - 2*floor(rcode/8))
  let b1v = vset*(floor(rcode/2) - 2*floor(rcode/4))
  let b0v = vset*(rcode - 2*floor(rcode/2))
  option temp=$&tset
  alter vvco dc = $&vset
  alter vload dc = $&vset
  alter vdig dc = $&vset
  alter vcode4 dc = $&b4v
  alter vcode3 dc = $&b3v
  alter vcode2 dc = $&b2v
  alter vcode1 dc = $&b1v
  alter vcode0 dc = $&b0v
  alter vtune dc = $&offset
  tran $&tick $&endstop 0 $&tick

  * rising I crossings over six periods at the end of the run
  let edges   = periods + 1
  let tw      = endstop - window
  let te      = endstop
  let vd      = v(i_p) - v(i_n)
  let vq      = v(q_p) - v(q_n)

  * A tank that has died out leaves crossings of numerical noise, which a
  * count would read as a frequency.
  let peak = -10
  meas tran peak max vd from=$&tw to=$&te
  if peak < peak_min
    echo "error: the I tank peaks at $&peak V differential over the window $place, so the oscillator has stopped"
    let failed = 1
    break
  end

  let rises   = vector(edges)*0 - 1
  let edge    = 0
  while edge < edges
    let nth      = edge + 1
    let crossing = -1
    meas tran crossing when vd=0 rise=$&nth from=$&tw
    let rises[$&edge] = crossing
    let edge = edge + 1
  end
  if rises[0] < tw | vecmin(rises[1,edges - 1] - rises[0,edges - 2]) <= 0 | rises[edges - 1] > te
    echo "error: no frequency count $place"
    let failed = 1
    break
  end

  * lag of Q behind I in each period
  let edge = 0
  while edge < edges - 1
    let edge_time = rises[edge]
    let crossing  = -1
    meas tran crossing when vq=0 rise=1 from=$&edge_time
    let lag = (crossing - rises[edge])/(rises[edge + 1] - rises[edge])*360
    if crossing < edge_time | lag <= lag_min | lag >= lag_max
      echo "error: Q not 45 to 135 degrees behind I $place, period $&edge"
      let failed = 1
      break
    end
    let lag_low  = min(lag_low, lag)
    let lag_high = max(lag_high, lag)
    let edge = edge + 1
  end
  if failed = 1
    break
  end

  * frequency over the window and its two halves
  let half   = periods/2
  let first  = half/(rises[half] - rises[0])
  let second = half/(rises[periods] - rises[half])
  let unsettled = max(unsettled, abs(second - first))
  if abs(second - first) > settle
    let moved = (second - first)/1e6
    echo "error: frequency still moves $&moved MHz over the window $place"
    let failed = 1
    break
  end
  let frun[$&run_index] = periods/(rises[periods] - rises[0])

  * park tap at this run's temperature and supply
  let parked = -10
  meas tran parked avg v(park) from=$&tw to=$&te
  if parked < 0.1 | parked > vset
    echo "error: no park voltage $place"
    let failed = 1
    break
  end
  let prun[$&run_index] = parked

  * steady-state node range over the counted window
  foreach node $nodes
    let top    = -10
    let bottom = 10
    meas tran top max v($node) from=$&tw to=$&endstop
    meas tran bottom min v($node) from=$&tw to=$&endstop
    if top < -5 | bottom > 5
      echo "error: no range of $node $place"
      let failed = 1
    end
    let node_high = max(node_high, top)
    let node_low  = min(node_low, bottom)
  end
  let run_index = run_index + 1
end
if given = 0 & failed = 0 & run_index < runs
  echo "error: only $&run_index runs of $&runs simulated"
  let failed = 1
end

* results of one part
* A part prints its runs in full precision for the last pass and stops.
if parts > 1 & given = 0
  if failed = 0
    set numdgt = 12
    let part_code      = code
    let part_supply    = vsup
    let part_lag_low   = lag_low
    let part_lag_high  = lag_high
    let part_unsettled = unsettled
    let part_node_high = node_high
    let part_node_low  = node_low
    let part_total     = runs
    print part_total part_code part_supply part_lag_low part_lag_high part_unsettled
    print part_node_high part_node_low
    let index = part
    while index < runs
      let part_run       = index
      let part_frequency = frun[index]
      let part_park      = prun[index]
      print part_run part_frequency part_park
      let index = index + parts
    end
    echo "part done"
  end
  quit
end

* sweep tables for the reader
if failed = 0
  let condition = 0
  while condition < sets
    let tset  = set_temp[condition]
    let vset  = set_vdd[condition]
    let point = 0
    while point < points
      let vpoint = prun[condition*points + point] + (point - centre)*vstep
      let fpoint = frun[condition*points + point]/1e6
      echo "sweep at $&tset C and $&vset V, $&vpoint V: $&fpoint MHz"
      let point = point + 1
    end
    let condition = condition + 1
  end
end

* used range at each condition
* The widest range of sweep points that holds the park tap and keeps every
* segment's gain within 10% of the range's mean is taken.
let condition = 0
while failed = 0 & condition < sets
  let first = condition*points
  let point = 0
  while point < points - 1
    let kvco[$&point] = (frun[first + point + 1] - frun[first + point])/vstep
    let point = point + 1
  end
  let best_span = -1
  let low = 0
  while low < centre
    let high = centre + 1
    while high < points
      let mean  = mean(kvco[low,high - 1])
      let worst = vecmax(abs(kvco[low,high - 1] - mean))
      if mean > 0 & worst <= limit*mean & high - low > best_span
        let used_low[$&condition]  = low
        let used_high[$&condition] = high
        let used_mean[$&condition] = mean
        let best_span = high - low
      end
      let high = high + 1
    end
    let low = low + 1
  end
  if best_span < 0
    let tset = set_temp[condition]
    let vset = set_vdd[condition]
    echo "error: no range around the park tap holds its gain within 10% at $&tset degrees and $&vset volts"
    let failed = 1
  end
  let condition = condition + 1
end

* band step and search landing
* The search keeps the nearer of two bracketing codes and counts to one count
* of 512 in its window, so it lands within half the wider step beside the
* landed code plus that count.
if failed = 0
  let fmid    = frun[centre]
  let fstep   = max(abs(frun[curves] - fmid), abs(frun[curves + 1] - fmid))
  let landing = fstep/2 + counted
end

* margin over every pair of conditions
* A search at any condition leaves the target within the landing of that
* condition's frequency at its park tap, and at every condition the loop must
* reach it inside the used range, so each pair gives the nearer reach left.
if failed = 0
  let margin    = 1e12
  let worst_set = -1
  let worst_end = -1
  let from = 0
  while from < sets
    let fsearch = frun[from*points + centre]
    let to = 0
    while to < sets
      let ilow  = to*points + used_low[to]
      let ihigh = to*points + used_high[to]
      let flow  = frun[ilow]
      let fhigh = frun[ihigh]
      let left  = min(fsearch - landing - flow, fhigh - fsearch - landing)
      if left < margin
        let margin    = left
        let worst_set = from
        let worst_end = to
      end
      let to = to + 1
    end
    let from = from + 1
  end
end

* drift at the park voltage of the search
* Each end's curve is read at the 25 C park voltage by straight lines between
* its points, which must hold that voltage.
if failed = 0
  let vsearch = prun[centre]
  let fends   = vector(4)*0
  let condition = 1
  while condition < sets
    let first  = condition*points
    let origin = prun[first + centre] - centre*vstep
    let spot   = (vsearch - origin)/vstep
    if spot < 0 | spot > points - 1
      let tset = set_temp[condition]
      let vset = set_vdd[condition]
      echo "error: the 25 C park voltage lies outside the curve at $&tset degrees and $&vset volts"
      let failed = 1
      break
    end
    let below = min(floor(spot), points - 2)
    let slot  = condition - 1
    let fends[$&slot] = frun[first + below] + (spot - below)*(frun[first + below + 1] - frun[first + below])
    let condition = condition + 1
  end
end

* figures
* The worst drift is the largest difference between any two of the four
* ends at the search's park voltage, and the span takes 25 C in as well,
* because the tank's drift bows between the ends.
if failed = 0
  let worst        = (vecmax(fends) - vecmin(fends))/1e6
  let span         = (max(vecmax(fends), fmid) - min(vecmin(fends), fmid))/1e6
  let temp_drift   = max(abs(fends[2] - fends[0]), abs(fends[3] - fends[1]))/1e6
  let supply_drift = max(abs(fends[1] - fends[0]), abs(fends[3] - fends[2]))/1e6
  let ilow         = used_low[0]
  let ihigh        = used_high[0]
  let reach_low    = (fmid - frun[ilow])/1e6
  let reach_high   = (frun[ihigh] - fmid)/1e6
  let range_low    = vsearch + (used_low[0] - centre)*vstep
  let range_high   = vsearch + (used_high[0] - centre)*vstep
  let margin_mhz   = margin/1e6
  let landing_mhz  = landing/1e6
  let step_mhz     = fstep/1e6
  let f_search     = fmid/1e6
  let f_cold_low   = fends[0]/1e6
  let f_cold_high  = fends[1]/1e6
  let f_hot_low    = fends[2]/1e6
  let f_hot_high   = fends[3]/1e6
  let kvco_mean    = used_mean[0]/1e6
  let settling     = unsettled/1e6
  let narrowest    = 1e12
  echo "drift_code = $&code"
  echo "search_v = $&vsearch"
  echo "band_step_mhz = $&step_mhz"
  echo "landing_mhz = $&landing_mhz"
  echo "f_search_mhz = $&f_search"
  echo "f_cold_low_mhz = $&f_cold_low"
  echo "f_cold_high_mhz = $&f_cold_high"
  echo "f_hot_low_mhz = $&f_hot_low"
  echo "f_hot_high_mhz = $&f_hot_high"
  echo "drift_temp_mhz = $&temp_drift"
  echo "drift_supply_mhz = $&supply_drift"
  echo "drift_worst_mhz = $&worst"
  echo "drift_span_mhz = $&span"
  echo "kvco_mean_mhz_per_v = $&kvco_mean"
  echo "range_low_v = $&range_low"
  echo "range_high_v = $&range_high"
  echo "reach_low_mhz = $&reach_low"
  echo "reach_high_mhz = $&reach_high"
  let condition = 0
  foreach name $names
    let first   = condition*points
    let parked  = prun[first + centre]
    let lowest  = parked + (used_low[condition] - centre)*vstep
    let highest = parked + (used_high[condition] - centre)*vstep
    let gain    = used_mean[condition]/1e6
    let ilow    = first + used_low[condition]
    let ihigh   = first + used_high[condition]
    let used    = (frun[ihigh] - frun[ilow])/1e6
    let narrowest = min(narrowest, used)
    echo "park_v_$name = $&parked"
    echo "used_low_v_$name = $&lowest"
    echo "used_high_v_$name = $&highest"
    echo "kvco_mhz_per_v_$name = $&gain"
    echo "used_span_mhz_$name = $&used"
    let condition = condition + 1
  end
  echo "used_span_min_mhz = $&narrowest"
  echo "margin_search_set = $&worst_set"
  echo "margin_end_set = $&worst_end"
  echo "drift_margin_mhz = $&margin_mhz"
  echo "bank_node_high_v = $&node_high"
  echo "bank_node_low_v = $&node_low"
  echo "quadrature_lag_low_deg = $&lag_low"
  echo "quadrature_lag_high_deg = $&lag_high"
  echo "window_settling_mhz = $&settling"
end
.endc

.end
