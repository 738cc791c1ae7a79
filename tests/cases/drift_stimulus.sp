drift stimulus with a known frequency law
* ----------------------------------------------------------------------------
* drift_stimulus.sp    ideal QVCO stand-in for the drift deck's measurement
* ----------------------------------------------------------------------------

* The frequency is 1/f^2 straight in the band code, or bowed by bandq, a gain of 150 MHz/V from
* 0.45 V below to 0.3 V above the park tap and 100 MHz/V beyond, and a known
* law in temperature and supply. The park tap sits at pbase and moves by
* ptemp a kelvin and pvdd a volt, and the tuning curve moves with it. Q lags I by qlag
* degrees, or by coldlag below 0 C, and above 50 C the frequency rises by
* hottail MHz a ns. The test edits the parameters below.
.param vdd      = 1.8
.param tlin     = -0.2e6
.param tquad    = 0
.param vcoef    = -30e6
.param swing    = 0.4
.param bankhigh = 1.85
.param banklow  = -0.07
.param bandq    = 0
.param lag      = 1e-15
.param qlag     = 90
.param coldlag  = 90
.param hottail  = 0
.param pbase    = 0.9
.param ptemp    = 0
.param pvdd     = 0
.temp 25

* supplies and controls of the deck
Vvco    vdd_vco   0  {vdd}
Vload   vdd_load  0  {vdd}
Vdig    vdd_dig   0  {vdd}
Epark   park_copy 0  park  0  1
Vtune   tune      park_copy  0
Vcode4  code4  0  {vdd}
Vcode3  code3  0  0
Vcode2  code2  0  0
Vcode1  code1  0  0
Vcode0  code0  0  0

* park tap
Bpark   park  0  V = pbase + ptemp*(temper - 25) + pvdd*(v(vdd_vco) - 1.8)

* vctrl as the tank sees it, after the lag of the gate feeds
Rlag    tune  tune_lag  1k
Clag    tune_lag  0  {lag/1k}

* band code from the bit levels
Bcode stim_code 0 V = (v(code4) > 0.5*v(vdd_dig) ? 16 : 0) + (v(code3) > 0.5*v(vdd_dig) ? 8 : 0)
+ + (v(code2) > 0.5*v(vdd_dig) ? 4 : 0) + (v(code1) > 0.5*v(vdd_dig) ? 2 : 0)
+ + (v(code0) > 0.5*v(vdd_dig) ? 1 : 0)

* frequency law in MHz
Bband stim_band 0 V = 1e-6/sqrt(1/(5.3e9*5.3e9) + v(stim_code)*(1/(4.4e9*4.4e9) - 1/(5.3e9*5.3e9))/31
+ + bandq*v(stim_code)*(v(stim_code) - 31))
Btune stim_tune 0 V = 150*min(max(v(tune_lag) - v(park), -0.45), 0.3)
+ + 100*(v(tune_lag) - v(park) - min(max(v(tune_lag) - v(park), -0.45), 0.3))
Bdrift stim_drift 0 V = (tlin*(temper - 25) + tquad*(temper - 25)*(temper - 25) + vcoef*(v(vdd_vco) - 1.8))*1e-6
Btail stim_tail 0 V = (temper > 50 ? hottail : 0)*time*1e9
Bfreq stim_freq 0 V = v(stim_band) + v(stim_tune) + v(stim_drift) + v(stim_tail)

* phase in cycles, the integral of the frequency
Bphase 0 stim_phase I = v(stim_freq)
Cphase stim_phase 0 1u
.ic v(stim_phase)=0
.options reltol=1e-6

* quadrature outputs and bank nodes
* The node range is read inside the banks, so their nodes are internal.
.subckt bank_stub ref high=0.9 low=0.9
Bx0p x0p 0 V = 0.9 + 0.3*sin(2*pi*1e9*time)
Bx0n x0n 0 V = low + 0.01 - 0.01*sin(2*pi*1e9*time)
Bx1p x1p 0 V = 0.9 + 0.3*sin(2*pi*1e9*time)
Bx1n x1n 0 V = 0.9 - 0.3*sin(2*pi*1e9*time)
Bx2p x2p 0 V = 0.9 + 0.3*sin(2*pi*1e9*time)
Bx2n x2n 0 V = 0.9 - 0.3*sin(2*pi*1e9*time)
Bx3p x3p 0 V = 0.9 + 0.3*sin(2*pi*1e9*time)
Bx3n x3n 0 V = 0.9 - 0.3*sin(2*pi*1e9*time)
Bx4p x4p 0 V = (high + 0.6)/2 + (high - 0.6)/2*sin(2*pi*1e9*time)
Bx4n x4n 0 V = 0.9 - 0.3*sin(2*pi*1e9*time)
Rref ref 0 1k
.ends bank_stub

.subckt qvco_stub stim_phase i_p i_n q_p q_n
Bip i_p 0 V = 0.9 + swing*sin(2*pi*v(stim_phase))
Bin i_n 0 V = 0.9 - swing*sin(2*pi*v(stim_phase))
Bqp q_p 0 V = 0.9 + swing*sin(2*pi*(v(stim_phase) - (temper < 0 ? coldlag : qlag)/360))
Bqn q_n 0 V = 0.9 - swing*sin(2*pi*(v(stim_phase) - (temper < 0 ? coldlag : qlag)/360))
Xbanki refi bank_stub low={banklow}
Xbankq refq bank_stub high={bankhigh}
.ends qvco_stub

Xvco stim_phase i_p i_n q_p q_n qvco_stub
