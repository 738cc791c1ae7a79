* divider bench, top toggle rate, current and release delay
* ----------------------------------------------------------------------------
* divider.sp    feedback divider rate, current and release
* ----------------------------------------------------------------------------

.option method=trap

* stimulus, set from the control section
.param f_start    = 4.8e9
.param sweep_rate = 0
.param release    = 2n

* supplies
vchain  vdd    0  {vdd}
vload   vdd_load 0 {vdd}
vground vss    0  0

* bias mirror output of the bias block
ibias   vdd ibias 50u

* differential oscillator outputs, 0.3 V amplitude about 1.2 V, 100 Ohm each
bphase  phase     0 v = {f_start}*time + 0.5*{sweep_rate}*time*time
bfreq   frequency 0 v = ({f_start} + {sweep_rate}*time)*1e-9
bpos    source_p  0 v = 1.2 + 0.3*sin(2*pi*v(phase))
bneg    source_n  0 v = 1.2 - 0.3*sin(2*pi*v(phase))
rpos    source_p  inp 100
rneg    source_n  inn 100

* reset from a kit buffer, 50 ps ramp at its input
vreset  reset_source 0 pwl(0 0 {release} 0 {release+50p} {vdd})
xreset  reset_source vss vss vdd_load vdd_load rstb sky130_fd_sc_hd__buf_2

xdut    vdd vss inp inn ibias rstb fb tap divider

* detector flip-flop clock and monitor buffer as loads
xfbload  fb vss vdd_load vss vss vdd_load vdd_load fb_q sky130_fd_sc_hd__dfrtp_1
xtapload tap vss vss vdd_load vdd_load tap_out sky130_fd_sc_hd__buf_1
cfb     fb  vss 5f
ctap    tap vss 5f

.include $ROOT/spice/divider.spice

.control
set num_threads=1
save v(vdd) v(fb) v(tap) v(rstb) v(phase) v(frequency) i(vchain)

* every node of the divider's own devices, for the range rows
set nodes = ( ibias xdut.div2 xdut.div4 xdut.div8 xdut.div16 fb tap )
set nodes = ( $nodes xdut.div4b xdut.div8b xdut.div16b xdut.fbb xdut.tapb )
set nodes = ( $nodes xdut.xprescale.clockp xdut.xprescale.clockn xdut.xprescale.disable )
set nodes = ( $nodes xdut.xprescale.master_p xdut.xprescale.master_n xdut.xprescale.master_sense )
set nodes = ( $nodes xdut.xprescale.master_hold xdut.xprescale.master_foot xdut.xprescale.slave_p )
set nodes = ( $nodes xdut.xprescale.slave_n xdut.xprescale.slave_sense xdut.xprescale.slave_hold )
set nodes = ( $nodes xdut.xprescale.slave_foot xdut.xprescale.couple xdut.xprescale.header )
set nodes = ( $nodes xdut.xprescale.convert xdut.xprescale.restore xdut.xprescale.dummy )
set nodes = ( $nodes xdut.xprescale.dummy_out )
foreach stage xstage1 xstage2 xstage3 xstage4 xstage5
  foreach node sample_top a b eval state hold foot
    set nodes = ( $nodes xdut.{$stage}.{$node} )
  end
end
save $nodes

* sweep plan
let sweep_start   = 4.4e9
let sweep_stop    = 6.4e9
let sweep_periods = 32
let confirm_taps  = 3
let settle_cycles = 128
let release_run   = 4.8e9
let step          = 2e-12

* The sweep spends a whole number of fb periods, so its length follows from
* the mean input frequency.
let sweep_time = 32*sweep_periods/((sweep_start + sweep_stop)/2)
let sweep_rate = (sweep_stop - sweep_start)/sweep_time

* Periods that end within settle_cycles input cycles of release are the
* chain's start-up and are not judged, and the first edge of each output must
* come within them. The sweep starts below sweep_start so that its judged
* part begins near it, and each confirmation runs settle_cycles longer.
let settle_time = settle_cycles/sweep_start

let max_input = 0
let i_ma = 0
let first_edge_ns = 0
let release_input_cycles = 0
let confirmed = 0
let confirm_frequency = 0
let fb_times = vector(4)
let node_high_v = -99
let node_low_v = 99
let node_missing = 0
let broken = 0
let run = 0

* run 0 sweeps, runs 1 to 3 confirm, run 4 releases at 4.8 GHz
* The figure stops at the top of the sweep, 3.2 GHz at the first TSPC.
while run < 5

  if run = 0
    let frequency_now = sweep_start - sweep_rate*settle_time
    let rate_now      = sweep_rate
    let release_now   = 1e-9
    let stop_now      = release_now + settle_time + sweep_time
    let top_now       = sweep_stop
  end
  if (run > 0) & (run < 4)
    let frequency_now = confirm_frequency
    let rate_now      = 0
    let release_now   = 1e-9
    let stop_now      = release_now + (settle_cycles + (confirm_taps + 1)*64)/confirm_frequency
    let top_now       = confirm_frequency
  end
  if run = 4
    let frequency_now = release_run
    let rate_now      = 0
    let release_now   = 2e-9
    let stop_now      = release_now + 5*32/release_run
    let top_now       = release_run
  end
  let max_step = 1/(50*top_now)

  alterparam f_start    = $&frequency_now
  alterparam sweep_rate = $&rate_now
  alterparam release    = $&release_now
  reset
  tran $&step $&stop_now 0 $&max_step

  * A missing signal leaves signals at 0 and the bench without figures.
  let signals = 0
  let signals = length(v(fb))*length(v(tap))*length(v(rstb))*length(v(phase))*length(v(frequency))*length(i(vchain))
  if signals = 0
    let broken = 1
    break
  end

  * Node range from the third fb period of the release run on, the steady state.
  if run = 4
    let window = time ge (release_now + 2*32/release_run)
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

  linearize v(vdd) v(fb) v(tap) v(rstb) v(phase) v(frequency) i(vchain)
  let samples = length(time)
  let half    = v(vdd)[0]/2
  let times   = time[1,samples-1]
  let cycles  = v(phase)[1,samples-1]
  let ghz     = v(frequency)[1,samples-1]
  let late    = times[samples-2]

  * end of the start-up, in input cycles
  let settle_end = frequency_now*release_now + 0.5*rate_now*release_now*release_now + settle_cycles

  * walk the rising edges of fb, then of tap, checking every period
  let good_until = late
  let fb_edges   = 0
  let pass       = 0
  while pass < 2
    if pass = 0
      let level = v(fb) gt half
      let ratio = 32
    else
      let level = v(tap) gt half
      let ratio = 64
    end
    let rises = level[1,samples-1]*(1 - level[0,samples-2])
    let count = mean(rises)*length(rises)
    let previous_time  = 0
    let previous_cycle = 0
    let bad = 0
    let k = 0
    while (k < count - 0.5) & (bad = 0)
      let edge_time  = vecmin(rises*times + (1 - rises) + (times le previous_time))
      let edge_cycle = vecmin(cycles + 1e9*(times lt edge_time))
      if (k = 0) & (edge_cycle > settle_end)
        let bad = 1
        let good_until = 0
      end
      if (k > 0) & (edge_cycle > settle_end)
        if abs(edge_cycle - previous_cycle - ratio) > 0.5
          let bad = 1
          if previous_time < good_until
            let good_until = previous_time
          end
        end
      end
      if (pass = 0) & (k < 3.5)
        let fb_times[k] = edge_time
      end
      if bad = 0
        let previous_time  = edge_time
        let previous_cycle = edge_cycle
        let k = k + 1
      end
    end

    * A stage that stops leaves no wrong period, so the silence after the
    * last edge counts as a failure once it outlasts 1.5 periods.
    if bad = 0
      if count < 1.5
        let good_until = 0
      else
        let slowest = vecmin(ghz)*1e9
        if (late - previous_time > 1.5*ratio/slowest) & (previous_time < good_until)
          let good_until = previous_time
        end
      end
    end
    if pass = 0
      let fb_edges = k
    end
    let pass = pass + 1
  end
  let good_ghz = vecmin(ghz + 1e3*(times lt good_until))
  if good_until < 1.5e-9
    let good_ghz = 0
  end

  * sweep result, then confirm it at a fixed frequency
  if run = 0
    let max_input = good_ghz*1e9
    let confirm_frequency = max_input
    let run = 1
    if max_input < 1e9
      let run = 4
    end
  else
    if run < 4
      if good_until >= late
        let confirmed = confirm_frequency
        let run = 4
      else
        let confirm_frequency = 0.98*confirm_frequency
        let run = run + 1
      end
    else
      let run = 5
    end
  end

  * release delay and current over two fb periods
  if (run = 5) & (fb_edges > 3.5)
    let release_level = v(rstb)[1,samples-1] gt half
    let release_time  = vecmin(release_level*times + (1 - release_level)*1)
    let release_cycle = vecmin(cycles + 1e9*(times lt release_time))
    let first_cycle   = vecmin(cycles + 1e9*(times lt fb_times[0]))
    let window        = (times ge fb_times[1])*(times lt fb_times[3])
    let current       = -i(vchain)[1,samples-1]
    let i_ma          = mean(current*window)/mean(window)*1e3
    let first_edge_ns = (fb_times[0] - release_time)*1e9
    let release_input_cycles = first_cycle - release_cycle
  end

  destroy all
end

* A confirmation that fails three times leaves no rate at all.
let max_tspc_ghz = confirmed/2e9
let sweep_tspc_ghz = max_input/2e9
if broken = 1
  echo "divider signals missing, no figures"
else
  print max_tspc_ghz sweep_tspc_ghz i_ma first_edge_ns release_input_cycles

  * A node that is not found leaves the range rows without figures.
  if (node_missing = 0) & (node_high_v > -98)
    print node_high_v node_low_v
    echo "highest node $node_high_at, lowest node $node_low_at"
  else
    echo "node range not measured, $&node_missing nodes missing"
  end
end
.endc
.end
