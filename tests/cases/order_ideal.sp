* order bench case with ideal tanks and detector
* ----------------------------------------------------------------------------
* order_ideal.sp    known tank phases and order_ok for order.sp's measurement
* ----------------------------------------------------------------------------

* schedule of the bench, replaced by the test
.param t_restart = 30.2n

* waveforms, replaced by the test
.param f_first      = 4.6e9
.param f_second     = 4.75e9
.param lag_first    = 270
.param lag_second   = 90
.param swing        = 0.25
.param left         = 0.5m
.param level_first  = 0
.param level_second = 1.8
.param wake_delay   = 0.5n

* supplies and the driver input the measurement sets
vsupply vdd     0 1.8
vdig    vdd_dig 0 1.8
vens    en_source 0 pwl(0 1.8 1 1.8)
rens    en_source en_vco 1k
cens    en_vco 0 1f
rivco   vdd ivco 1k
civco   ivco 0 1p

* injection envelope the measurement sets
* The first start holds its swing only while the injection is on, as the
* QVCO at W2/W1 = 0.4 holds the reversed order.
vhold   hold 0 pwl(0 0 1 0)
rhold   hold 0 1k

* noise sources the measurement fills in, each into its own load
inoiseip 0 noise_ip pwl(0 0 1 0)
inoisein 0 noise_in pwl(0 0 1 0)
inoiseqp 0 noise_qp pwl(0 0 1 0)
inoiseqn 0 noise_qn pwl(0 0 1 0)
rnoiseip noise_ip 0 1
rnoisein noise_in 0 1
rnoiseqp noise_qp 0 1
rnoiseqn noise_qn 0 1

* tank phase in cycles, first start then restart
* The tanks stay at the left swing until wake_delay after en_vco rises again.
.param t_wake = {t_restart + wake_delay}
bphase phase 0 v = time < t_wake ? f_first*time : f_first*t_wake + f_second*(time - t_wake)
benv   envelope 0 v = time < t_wake ? (v(hold) > 0.5 ? swing : left/2) : swing
blag   lag 0 v = time < t_wake ? lag_first : lag_second

* tanks, Q behind I by the lag
bip    i_p 0 v = 1 + v(envelope)*sin(2*pi*v(phase))
bin    i_n 0 v = 1 - v(envelope)*sin(2*pi*v(phase))
bqp    q_p 0 v = 1 + v(envelope)*sin(2*pi*v(phase) - pi*v(lag)/180)
bqn    q_n 0 v = 1 - v(envelope)*sin(2*pi*v(phase) - pi*v(lag)/180)

* detector output
border order_ok 0 v = time < t_restart ? level_first : level_second
