closing_known.sp
* ----------------------------------------------------------------------------
* closing_known.sp    feedback edges with a known decaying phase error
* ----------------------------------------------------------------------------

* The reference rises at first + k × period. The feedback rises when
* time - first - error(time) is a whole number of periods, with
* error(t) = final + (step - final) × exp(-(t - first) / tau), positive when
* the feedback lags. vctrl rises by 50 mV with the same time constant, the way
* that shortens a lagging error.

.param vdd    = 1.8
.param period = {1/150e6}
.param first  = 6n
.param edge   = 100p
.param step   = 500p
.param final  = 10p
.param tau    = 150n

vref  ref  0  pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
bfb   fb   0  v = {vdd}/2*(1+tanh(30*sin(2*pi*(time-{first}-({final}+({step}-{final})*exp(-(time-{first})/{tau})))/{period})))
bctl  vctrl 0 v = 0.8 + 0.05*(1-exp(-max(time-{first},0)/{tau}))

.control
set filetype=binary
tran 5p 1.006u 0 5p
write $outfile v(ref) v(fb) v(vctrl)
.endc
.end
