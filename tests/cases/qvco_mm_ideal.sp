* qvco_mm bench case with ideal tanks, buffers and detector
* ----------------------------------------------------------------------------
* qvco_mm_ideal.sp    known quadrature, skew, order and levels for qvco_mm.sp
* ----------------------------------------------------------------------------

* The test appends the .control section of benches/qvco_mm.sp, and sets the
* case parameters below by replacing their lines. The sign of the Q kick
* tells the three transients apart, negative in the first, positive in the
* second and zero in the third.

* oscillator law
* The frequency falls by f_step a code and rises by kvco a volt from 0.9 V.
.param f_zero = 5.3e9
.param f_step = 32e6
.param kvco   = 150e6

* lag of Q behind I at the tanks in each transient
.param lag_wanted   = 91.2
.param lag_reversed = 270
.param lag_restart  = 90

* tank swings a side, the restart's for both tanks
.param swing_i       = 0.45
.param swing_q       = 0.47
.param swing_restart = 0.48
.param wake_restart  = 0
.param fade_reversed = 1

* buffers, delay of the I chain, Q chain less I chain, duty and levels
.param delay     = 150p
.param skew      = 0.6p
.param rate_q    = 1
.param duty_i    = 0.5
.param duty_q    = 0.5
.param duty_half = 0.5
.param high_i    = 1.85
.param low_i     = -0.05
.param high_q    = 1.85
.param low_q     = -0.05
.param high_half = 1.85
.param low_half  = -0.05

* order_ok in each transient
.param level_wanted   = 1.8
.param level_reversed = 0
.param level_restart  = 1.8

* mismatch flag, as the header's mc_mm_switch sets it
.param mc_mm_switch = 0
vmismatch mismatch 0 {mc_mm_switch}

* supplies, enable driver input and kicks the measurement sets
vsupply vdd       0  1.8
vdig    vdd_dig   0  1.8
vens    en_source 0  pwl(0 1.8 1 1.8)
rens    en_source 0  1k
vtune   tune      0  0.9
vkicki  kick_i    0  0
vkickq  kick_q    0  0
vrate   kick_rate 0  4.7e9

* band bits the measurement sets
vcode4  code4  0  1.8
vcode3  code3  0  0
vcode2  code2  0  0
vcode1  code1  0  0
vcode0  code0  0  0

* noise sources the measurement fills in, each into its own load
inoiseip 0 noise_ip pwl(0 0 1 0)
inoisein 0 noise_in pwl(0 0 1 0)
inoiseqp 0 noise_qp pwl(0 0 1 0)
inoiseqn 0 noise_qn pwl(0 0 1 0)
rnoiseip noise_ip 0 1
rnoisein noise_in 0 1
rnoiseqp noise_qp 0 1
rnoiseqn noise_qn 0 1

* frequency and its phase in cycles
bfreq   frequency 0 v = f_zero - f_step*(16*v(code4) + 8*v(code3) + 4*v(code2)
+                 + 2*v(code1) + v(code0))/1.8 + kvco*(v(tune) - 0.9)
bphase  0 phase i = time > 0 ? v(frequency) : 0
cphase  phase 0 1
rphase  phase 0 1e15

* lag, swings and detector level of the transient
* The reversed tanks swing fade_reversed of their swing, and the restarted
* ones a hundredth of theirs until wake_restart.
blag    lag    0 v = v(kick_q) < -0.5 ? lag_wanted : (v(kick_q) > 0.5 ? lag_reversed : lag_restart)
bswingi swingi 0 v = v(kick_q) < -0.5 ? swing_i : (v(kick_q) > 0.5 ? swing_i*fade_reversed : swing_restart*(time > wake_restart ? 1 : 0.01))
bswingq swingq 0 v = v(kick_q) < -0.5 ? swing_q : (v(kick_q) > 0.5 ? swing_q*fade_reversed : swing_restart*(time > wake_restart ? 1 : 0.01))
border  order_ok 0 v = v(kick_q) < -0.5 ? level_wanted : (v(kick_q) > 0.5 ? level_reversed : level_restart)

* tanks, Q behind I by the lag
bip     i_p 0 v = 1 + v(swingi)*sin(2*pi*v(phase))
bin     i_n 0 v = 1 - v(swingi)*sin(2*pi*v(phase))
bqp     q_p 0 v = 1 + v(swingq)*sin(2*pi*(v(phase) - v(lag)/360))
bqn     q_n 0 v = 1 - v(swingq)*sin(2*pi*(v(phase) - v(lag)/360))

* buffer outputs
* Each clock rises where its phase passes a whole cycle and falls a duty
* later, with smooth edges of about 20 ps. The I clock follows the I tank by
* the delay, the Q clock the Q tank by the delay and the skew, and the half
* swing clock the I tank by the delay.
bphasei xi 0 v = v(phase) - v(frequency)*delay
bphaseq xq 0 v = rate_q*(v(phase) - v(lag)/360 - v(frequency)*(delay + skew))
bclki   clk_i    0 v = low_i + (high_i - low_i)/2*(1 + tanh(3*(cos(2*pi*(v(xi) - duty_i/2)) - cos(pi*duty_i))))
bclkq   clk_q    0 v = low_q + (high_q - low_q)/2*(1 + tanh(3*(cos(2*pi*(v(xq) - duty_q/2)) - cos(pi*duty_q))))
bclkh   clk_half 0 v = low_half + (high_half - low_half)/2*(1 + tanh(3*(cos(2*pi*(v(xi) - duty_half/2)) - cos(pi*duty_half))))
