* grillquad output buffer pair bench
* ----------------------------------------------------------------------------
* outbuf_pair.sp    skew of the I and Q buffers from ideal quadrature
* ----------------------------------------------------------------------------

.param amp=0.45 f0=4.8e9

* supplies, the bias on its own
vsupply  vdd      0  {vdd}
vbias    vddbias  0  {vdd}
vground  vss      0  0

* bias block, ibuf shared by both buffers
xbias vddbias vss vddbias vddbias vddbias bias_vco bias_cml bias_rep ibuf bias
.nodeset v(xbias.vn)=0.75

* ideal tanks through 100 Ohm a side, Q lags I by a quarter period
vip  sip  0  sin(1.05 {amp}  {f0} 0 0 0)
vin  sin  0  sin(1.05 {-amp} {f0} 0 0 0)
vqp  sqp  0  sin(1.05 {amp}  {f0} {0.25/f0} 0 0)
vqn  sqn  0  sin(1.05 {-amp} {f0} {0.25/f0} 0 0)
rip  sip  ip  100
rin  sin  in  100
rqp  sqp  qp  100
rqn  sqn  qn  100

* buffers with the PHY load
xi  vdd vss ip in ibuf clk_i outbuf
xq  vdd vss qp qn ibuf clk_q outbuf
cli clk_i vss 20f
clq clk_q vss 20f

* known signals for the measurement check, rising 2 ps late, falling 1 ps early
vri  ref_i  0  pulse(0 {vdd} {0.1/f0}      10p 10p {0.5/f0-10p} {1/f0})
vrq  ref_q  0  pulse(0 {vdd} {0.35/f0+2p}  10p 10p {0.5/f0-13p} {1/f0})
rri  ref_i  0  1k
rrq  ref_q  0  1k

.control
set num_threads=1
option method=trap

* Skew is averaged over eight cycles from cycle 40, after the AC-coupled
* stages settle, and again from cycle 54 to show that they have.
compose windows values 40 54
let count = 8

let measure_ok = 1
let failed     = 0
let settle_ps  = 0
let i_ma       = 0
let rise_full  = 0
let fall_full  = 0
let rise_low   = 0
let fall_low   = 0
let k          = 0

foreach a 0.45 0.2
  alterparam amp=$a
  alterparam f0=4.8e9
  reset
  let period = 1/4.8e9
  let tstep  = period/200
  let tstop  = 64*period
  tran $&tstep $&tstop 0 $&tstep
  let vmid = v(vdd)[0]/2

  * the check signals first, then the buffers, in both windows
  let pass = 0
  foreach s ref clk
    let w = 0
    while w < 2
      let t       = windows[w]*period
      let sum_r   = 0
      let sum_f   = 0
      let c       = 0
      while c < count
        let ti  = -1
        let tq  = -1
        let tif = -1
        let tqf = -1
        meas tran ti  when v({$s}_i)=$&vmid rise=1 td=$&t
        meas tran tq  when v({$s}_q)=$&vmid rise=1 td=$&ti
        meas tran tif when v({$s}_i)=$&vmid fall=1 td=$&ti
        meas tran tqf when v({$s}_q)=$&vmid fall=1 td=$&tif
        if (ti < 0) | (tq < 0) | (tif < 0) | (tqf < 0)
          let failed = 1
          break
        end
        let sum_r = sum_r + tq - ti - period/4
        let sum_f = sum_f + tqf - tif - period/4
        let t     = ti + period/2
        let c     = c + 1
      end
      if failed = 1
        break
      end
      let skew_r = sum_r/count*1e12
      let skew_f = sum_f/count*1e12

      * the check signals must read back exactly in both windows
      if pass = 0
        if (abs(skew_r - 2) > 0.05) | (abs(skew_f + 1) > 0.05)
          let measure_ok = 0
        end
      end

      * buffers: the later window is the figure, the change between the
      * windows shows the settling
      if pass = 1
        if w = 0
          let first_r = skew_r
          let first_f = skew_f
        else
          let change  = max(abs(skew_r - first_r), abs(skew_f - first_f))
          if change > settle_ps
            let settle_ps = change
          end
        end
      end
      let w = w + 1
    end
    if failed = 1
      break
    end
    let pass = pass + 1
  end
  if failed = 1
    break
  end

  * supply current of both buffers over the last window, at full drive
  if k = 0
    let rise_full = skew_r
    let fall_full = skew_f
    let from = windows[1]*period
    let to   = from + count*period
    meas tran idd avg i(vsupply) from=$&from to=$&to
    let i_ma = -idd*1e3
  else
    let rise_low = skew_r
    let fall_low = skew_f
  end
  echo "case amp=$a rise=$&skew_r fall=$&skew_f"
  let k = k + 1
end

* A failed measure leaves only measure_ok and failed, so the rows fail.
if (failed = 0) & (measure_ok = 1)
  echo "skew_rise_ps = $&rise_full"
  echo "skew_fall_ps = $&fall_full"
  echo "skew_rise_low_ps = $&rise_low"
  echo "skew_fall_low_ps = $&fall_low"
  echo "settle_ps = $&settle_ps"
  echo "i_ma = $&i_ma"
end
echo "measure_ok = $&measure_ok"
echo "failed = $&failed"
.endc
.end
