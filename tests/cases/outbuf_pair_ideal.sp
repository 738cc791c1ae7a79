* outbuf pair bench case, ideal buffer outputs
* ----------------------------------------------------------------------------
* outbuf_pair_ideal.sp    ideal I and Q outputs for the pair bench
* ----------------------------------------------------------------------------

* The test appends the .control section of benches/outbuf_pair.sp, and sets
* the case parameters below by replacing their lines.

.param vdd = 1.8
.param amp=0.45 f0=4.8e9

* case parameters, skews in seconds at full and at low drive
.param rise_full = 1p
.param fall_full = -0.5p
.param rise_low  = 2p
.param fall_low  = 3p
.param drift     = 0
.param delay     = 60p
.param load      = 900

* supply with a known load
vsupply  vdd  0  {vdd}
rload    vdd  0  {load}

* Q lags I by a quarter period plus lag. An offset inside the tanh moves its
* rising edge earlier and its falling edge later by the same time, and drift
* moves both by drift seconds a nanosecond.
.param low_drive = {amp < 0.3 ? 1 : 0}
.param rise_skew = {rise_full + low_drive*(rise_low - rise_full)}
.param fall_skew = {fall_full + low_drive*(fall_low - fall_full)}
.param lag       = {(rise_skew + fall_skew)/2}
.param shift     = {sin(3.14159265*f0*(fall_skew - rise_skew))}
bclki clk_i 0 v = {vdd}/2*(1 + tanh(5*sin(2*pi*f0*(time - delay))))
bclkq clk_q 0 v = {vdd}/2*(1 + tanh(5*(sin(2*pi*f0*(time - delay - 0.25/f0 - lag - drift*time*1e9)) + shift)))
rclki clk_i 0 1meg
rclkq clk_q 0 1meg

* known signals for the measurement check, as in the bench
vri  ref_i  0  pulse(0 {vdd} {0.1/f0}      10p 10p {0.5/f0-10p} {1/f0})
vrq  ref_q  0  pulse(0 {vdd} {0.35/f0+2p}  10p 10p {0.5/f0-13p} {1/f0})
rri  ref_i  0  1k
rrq  ref_q  0  1k
