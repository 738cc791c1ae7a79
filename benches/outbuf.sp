* grillquad output buffer bench
* ----------------------------------------------------------------------------
* outbuf.sp    I and Q output buffers in quadrature
* ----------------------------------------------------------------------------

.param cm=1.05 amp=0.2 f0=4.8e9

* supplies, the bias on its own
vsupply  vdd      0  {vdd}
vbias    vddbias  0  {vdd}
vground  vss      0  0

* bias block, ibuf shared by both buffers
xbias vddbias vss vddbias vddbias vddbias bias_vco bias_cml bias_rep ibuf bias
.nodeset v(xbias.vn)=0.75

* tank outputs through 100 Ohm, Q lags I by a quarter period
vip  sip  0  sin({cm} {amp}  {f0} 0 0 0)            ac 1
vin  sin  0  sin({cm} {-amp} {f0} 0 0 0)            ac 1 180
vqp  sqp  0  sin({cm} {amp}  {f0} {0.25/f0} 0 0)
vqn  sqn  0  sin({cm} {-amp} {f0} {0.25/f0} 0 0)
rip  sip    ip_pin  100
rin  sin    in      100
rqp  sqp    qp      100
rqn  sqn    qn      100
vmip ip_pin ip      0

* buffers with the PHY load
xi  vdd vss ip in ibuf clk_i outbuf
xq  vdd vss qp qn ibuf clk_q outbuf
cli clk_i vss 20f
clq clk_q vss 20f

* known signals for the measurement check, 40 % duty and 3 ps late
vri  ref_i  0  pulse(0 {vdd} {0.1/f0}     10p 10p {0.4/f0-10p} {1/f0})
vrq  ref_q  0  pulse(0 {vdd} {0.35/f0+3p} 10p 10p {0.4/f0-10p} {1/f0})
rri  ref_i  0  1k
rrq  ref_q  0  1k

.control
set num_threads=1
option method=trap

* every node of the buffers' own devices, for the range rows
set nodes = ( ibuf clk_i clk_q )
foreach side xi xq
  foreach node gate_p gate_n one_p one_n two_gate_p two_gate_n two_p two_n three_gate_p three_p
    set nodes = ( $nodes {$side}.{$node} )
  end
end

* cases of common mode, single-ended peak, frequency and length
* The last case is the nominal drive alone, whose skew under mismatch is the
* delay mismatch of the two chains. It runs 84 cycles, because the bias of
* the AC-coupled stages settles over about 70 cycles and moves the skew of a
* mismatched pair by up to a third until then.
set cms = ( 0.6 1.5 0.6 1.5 1.05 1.05 1.05 )
compose amps    values 0.2   0.2   0.45  0.4   0.2   0.2   0.2
compose fs      values 4.8e9 4.8e9 4.8e9 4.8e9 4.4e9 5.3e9 4.8e9
compose cycles  values 12    12    12    12    12    12    84
compose nominal values 0     0     0     0     0     0     1

let vlow_v       = -1
let vhigh_v      = 9
let duty_min_pct = 100
let duty_max_pct = 0
let skew_ps      = 0
let skew_nominal = 0
let nominal_seen = 0
let delay_ps     = 0
let i_ma         = 0
let measure_ok   = 1
let node_high_v  = -99
let node_low_v   = 99
let node_missing = 0
let supply_v     = 0
let failed       = 0
let k            = 0

foreach cm $cms
  let f = fs[k]
  let a = amps[k]
  alterparam cm=$cm
  alterparam amp=$&a
  alterparam f0=$&f
  reset
  let period = 1/f
  let tstep  = period/100
  let tstop  = cycles[k]*period
  tran $&tstep $&tstop
  let vmid     = v(vdd)[0]/2
  let supply_v = v(vdd)[0]
  let start = (cycles[k] - 5)*period

  * one cycle of each pair, the check signals first
  let pass = 0
  foreach s ref clk
    let tr = -1
    let tf = -1
    let tn = -1
    let tq = -1
    let tqf = -1
    meas tran tr  when v({$s}_i)=$&vmid rise=1 td=$&start
    meas tran tf  when v({$s}_i)=$&vmid fall=1 td=$&tr
    meas tran tn  when v({$s}_i)=$&vmid rise=1 td=$&tf
    meas tran tq  when v({$s}_q)=$&vmid rise=1 td=$&tr
    meas tran tqf when v({$s}_q)=$&vmid fall=1 td=$&tq
    if (tr < 0) | (tf < 0) | (tn < 0) | (tq < 0) | (tqf < 0)
      let failed = 1
      break
    end
    let cycle  = tn - tr
    let duty_i = (tf - tr)/cycle*100
    let duty_q = (tqf - tq)/cycle*100
    let skew   = (tq - tr - cycle/4)*1e12
    meas tran low_i  min v({$s}_i) from=$&tr to=$&tn
    meas tran high_i max v({$s}_i) from=$&tr to=$&tn
    meas tran low_q  min v({$s}_q) from=$&tq to=$&tq+cycle
    meas tran high_q max v({$s}_q) from=$&tq to=$&tq+cycle

    * the check signals must read back exactly
    if pass = 0
      if (abs(duty_i - 40) > 0.5) | (abs(duty_q - 40) > 0.5) | (abs(skew - 3) > 0.5)
        let measure_ok = 0
      end
      if abs(cycle*f - 1) > 0.01
        let measure_ok = 0
      end
    end

    if pass = 1
      if abs(cycle*f - 1) > 0.01
        let failed = 1
      end
      let low  = max(low_i, low_q)
      let high = min(high_i, high_q)
      if low > vlow_v
        let vlow_v = low
      end
      if high < vhigh_v
        let vhigh_v = high
      end
      let dmin = min(duty_i, duty_q)
      let dmax = max(duty_i, duty_q)
      if dmin < duty_min_pct
        let duty_min_pct = dmin
      end
      if dmax > duty_max_pct
        let duty_max_pct = dmax
      end
      if abs(skew) > abs(skew_ps)
        let skew_ps = skew
      end
      if nominal[k] = 1
        let skew_nominal = skew
        let nominal_seen = nominal_seen + 1
      end

      * The chain delay can pass a period, so it reads modulo the period.
      let back = tr - period
      let tin = -1
      meas tran tin when v(ip)=v(in) rise=1 td=$&back
      if tin < 0
        let failed = 1
      end
      let delay = (tr - tin)*1e12
      if delay < 0
        let delay = delay + period*1e12
      end
      if delay > delay_ps
        let delay_ps = delay
      end

      * supply current of one buffer over whole cycles
      let cycles_end = tr + 4*cycle
      meas tran idd avg i(vsupply) from=$&tr to=$&cycles_end
      let current = -idd/2*1e3
      if current > i_ma
        let i_ma = current
      end
      echo "case cm=$cm amp=$&a f=$&f duty_i=$&duty_i duty_q=$&duty_q skew=$&skew delay=$&delay"

      * node range over the same steady-state window
      let window = time ge start
      foreach node $nodes
        let peak = -99
        let dip  = 99
        let peak = vecmax(v($node)*window - 99*(1 - window))
        let dip  = vecmin(v($node)*window + 99*(1 - window))
        if (peak < -98) | (dip > 98)
          let node_missing = node_missing + 1
        end
        if (peak > node_high_v) & (peak < 98)
          let node_high_v = peak
          set node_high_at = $node
        end
        if (dip < node_low_v) & (dip > -98)
          let node_low_v = dip
          set node_low_at = $node
        end
      end
    end
    let pass = pass + 1
  end
  let k = k + 1
end

* input capacitance at 4.8 GHz, differential drive
alterparam cm=1.05
alterparam amp=0.2
alterparam f0=4.8e9
reset
ac lin 1 4.8e9 4.8e9
let cin_ff = imag(i(vmip)/v(ip))/(2*pi*frequency)*1e15

* A failed measure leaves only measure_ok and failed, so the rows fail.
if (failed = 0) & (measure_ok = 1)
  echo "vlow_v = $&vlow_v"
  echo "vhigh_v = $&vhigh_v"
  echo "duty_min_pct = $&duty_min_pct"
  echo "duty_max_pct = $&duty_max_pct"
  echo "skew_ps = $&skew_ps"
  if nominal_seen = 1
    echo "skew_nominal_ps = $&skew_nominal"
  end
  echo "delay_ps = $&delay_ps"
  echo "i_ma = $&i_ma"
  echo "cin_ff = $&cin_ff"

  * 1 where both outputs pass 10% and 90% of vdd in every case
  let levels_ok = (vlow_v lt 0.1*supply_v) & (vhigh_v gt 0.9*supply_v)
  echo "levels_ok = $&levels_ok"
end

* A node that is not found leaves the range rows without figures.
if (failed = 0) & (measure_ok = 1) & (node_missing = 0) & (node_high_v > -98)
  echo "node_high_v = $&node_high_v"
  echo "node_low_v = $&node_low_v"
  echo "highest node $node_high_at, lowest node $node_low_at"
end
echo "measure_ok = $&measure_ok"
echo "failed = $&failed"
.endc
.end
