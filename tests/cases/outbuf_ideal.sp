* outbuf bench case, ideal buffer outputs
* ----------------------------------------------------------------------------
* outbuf_ideal.sp    ideal buffer waveforms for the outbuf bench
* ----------------------------------------------------------------------------

* The test appends the .control section of benches/outbuf.sp, and sets the
* case parameters below by replacing their lines.

.param vdd = 1.8
.param cm=1.05 amp=0.2 f0=4.8e9

* case parameters
.param duty_i     = 0.45
.param duty_q     = 0.52
.param delay      = 40p
.param skew       = 1p
.param skew_slope = 10p
.param skew_freq  = 0
.param level      = 0.1
.param drop       = 0
.param load       = 750
.param cin        = 8f
.param i_peak     = 1.94
.param i_dip      = -0.09
.param q_peak     = 1.92
.param q_dip      = -0.11

* supply with a known load, the bias node alone
vsupply  vdd  0  {vdd}
rload    vdd  0  {load}

* tank outputs through 100 Ohm, Q lags I by a quarter period, as in the bench
vip  sip  0  sin({cm} {amp}  {f0} 0 0 0)            ac 1
vin  sin  0  sin({cm} {-amp} {f0} 0 0 0)            ac 1 180
vqp  sqp  0  sin({cm} {amp}  {f0} {0.25/f0} 0 0)
vqn  sqn  0  sin({cm} {-amp} {f0} {0.25/f0} 0 0)
rip  sip    ip_pin  100
rin  sin    in      100
rqp  sqp    qp      100
rqn  sqn    qn      100
vmip ip_pin ip      0
cip  ip     0       {cin}

* Outputs rise delay after ip crosses in, and their levels and skew move
* with the common mode, up in one case and down in another. The skew also
* moves with frequency, so the nominal case differs from every other one.
.param low  = {-0.03 - level*(cm - 1.05)}
.param high = {1.83 - drop + level*(cm - 1.05)}
.param lag  = {skew + skew_slope*(cm - 1.05)/0.45 + skew_freq*(f0 - 4.8e9)/0.5e9}
vclki clk_i 0 pulse({low} {high} {delay - 5p}            10p 10p {duty_i/f0 - 10p} {1/f0})
vclkq clk_q 0 pulse({low} {high} {delay - 5p + 0.25/f0 + lag} 10p 10p {duty_q/f0 - 10p} {1/f0})

* known signals for the measurement check, as in the bench
vri  ref_i  0  pulse(0 {vdd} {0.1/f0}     10p 10p {0.4/f0-10p} {1/f0})
vrq  ref_q  0  pulse(0 {vdd} {0.35/f0+3p} 10p 10p {0.4/f0-10p} {1/f0})
rri  ref_i  0  1k
rrq  ref_q  0  1k

* Inner nodes sit at 0.9 V, with one plateau at their extreme inside the
* window of every short case, and a decoy of 3 V and -1 V before it.
.subckt node_stub out peak=0.9 dip=0.9
bpeak out 0 v = 0.9 + ({peak} - 0.9)*u(time - 1.9n)*u(2.0n - time)
+ + ({dip} - 0.9)*u(time - 2.05n)*u(2.15n - time)
+ + 2.1*u(time - 0.5n)*u(0.6n - time) - 1.9*u(time - 0.6n)*u(0.7n - time)
rpeak out 0 1meg
.ends node_stub

.subckt buffer_stub peak=0.9 dip=0.9
xgate_p       gate_p       node_stub
xgate_n       gate_n       node_stub
xone_p        one_p        node_stub
xone_n        one_n        node_stub
xtwo_gate_p   two_gate_p   node_stub
xtwo_gate_n   two_gate_n   node_stub
xtwo_p        two_p        node_stub
xtwo_n        two_n        node_stub
xthree_gate_p three_gate_p node_stub
xthree_p      three_p      node_stub peak={peak} dip={dip}
.ends buffer_stub

xi    buffer_stub peak={i_peak} dip={i_dip}
xq    buffer_stub peak={q_peak} dip={q_dip}
xibuf ibuf node_stub
