* divider bench case, ideal divider outputs
* ----------------------------------------------------------------------------
* divider_ideal.sp    ideal divider waveforms for the divider bench
* ----------------------------------------------------------------------------

* The test appends the .control section of benches/divider.sp, and sets the
* case parameters below by replacing their lines.

.param vdd        = 1.8
.param f_start    = 4.8e9
.param sweep_rate = 0
.param release    = 2n

* case parameters
.param fb_ratio      = 32
.param tap_ratio     = 64
.param fb_stop       = 5.6e9
.param tap_stop      = 9e9
.param load          = 1.2k
.param prescale_peak = 1.93
.param prescale_dip  = -0.02
.param stage_peak    = 1.91
.param stage_dip     = -0.05
.param start_delay   = 0
.param slip_at       = 1e6
.param slip          = 0

* supply with a known load
vchain  vdd 0 {vdd}
rload   vdd 0 {load}

* input phase as the bench defines it
bphase  phase     0 v = {f_start}*time + 0.5*{sweep_rate}*time*time
bfreq   frequency 0 v = ({f_start} + {sweep_rate}*time)*1e-9

* ideal reset, 50 ps ramp
vreset  rstb 0 pwl(0 0 {release} 0 {release+50p} {vdd})

* input cycles since the start of the release ramp
belapsed elapsed 0 v = v(phase) - {f_start}*{release} - 0.5*{sweep_rate}*{release}*{release}

* The count starts start_delay cycles late and loses slip cycles at slip_at.
bcount  count 0 v = u(v(rstb) - {vdd}/2)*max(0, v(elapsed) - {start_delay} - {slip}*u(v(elapsed) - {slip_at}))

* Each output rises half a period after release and stops above its rate.
bfb  fb  0 v = {vdd}*u(v(rstb) - {vdd}/2)*u({fb_stop} - 1e9*v(frequency))
+ *u(v(count)/{fb_ratio} - floor(v(count)/{fb_ratio}) - 0.5)
btap tap 0 v = {vdd}*u(v(rstb) - {vdd}/2)*u({tap_stop} - 1e9*v(frequency))
+ *u(v(count)/{tap_ratio} - floor(v(count)/{tap_ratio}) - 0.5)
rfb  fb  0 1meg
rtap tap 0 1meg

* Inner nodes sit at 0.9 V, with one plateau at their extreme from 20 to
* 21 ns, inside the release run's window, and a decoy of 3 V and -1 V from
* 5 to 6 ns, before it.
.subckt node_stub out peak=0.9 dip=0.9
bpeak out 0 v = 0.9 + ({peak} - 0.9)*u(time - 20n)*u(21n - time)
+ + ({dip} - 0.9)*u(time - 21.5n)*u(22.5n - time)
+ + 2.1*u(time - 5n)*u(5.5n - time) - 1.9*u(time - 5.5n)*u(6n - time)
rpeak out 0 1meg
.ends node_stub

.subckt prescale_stub peak=0.9 dip=0.9
xclockp       clockp       node_stub
xclockn       clockn       node_stub
xdisable      disable      node_stub
xmaster_p     master_p     node_stub peak={peak} dip={dip}
xmaster_n     master_n     node_stub
xmaster_sense master_sense node_stub
xmaster_hold  master_hold  node_stub
xmaster_foot  master_foot  node_stub
xslave_p      slave_p      node_stub
xslave_n      slave_n      node_stub
xslave_sense  slave_sense  node_stub
xslave_hold   slave_hold   node_stub
xslave_foot   slave_foot   node_stub
xcouple       couple       node_stub
xheader       header       node_stub
xconvert      convert      node_stub
xrestore      restore      node_stub
xdummy        dummy        node_stub
xdummy_out    dummy_out    node_stub
.ends prescale_stub

.subckt stage_stub peak=0.9 dip=0.9
xsample_top sample_top node_stub
xa          a          node_stub
xb          b          node_stub
xeval       eval       node_stub
xstate      state      node_stub
xhold       hold       node_stub
xfoot       foot       node_stub peak={peak} dip={dip}
.ends stage_stub

.subckt divider_stub
xprescale prescale_stub peak={prescale_peak} dip={prescale_dip}
xstage1   stage_stub
xstage2   stage_stub
xstage3   stage_stub
xstage4   stage_stub
xstage5   stage_stub peak={stage_peak} dip={stage_dip}
xdiv2     div2   node_stub
xdiv4     div4   node_stub
xdiv8     div8   node_stub
xdiv16    div16  node_stub
xdiv4b    div4b  node_stub
xdiv8b    div8b  node_stub
xdiv16b   div16b node_stub
xfbb      fbb    node_stub
xtapb     tapb   node_stub
.ends divider_stub

xdut divider_stub
xibias ibias node_stub
