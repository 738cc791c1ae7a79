* qvco bench case with an ideal oscillator and gain cell probe
* ----------------------------------------------------------------------------
* qvco_ideal.sp    known bands, gain, quadrature and probe phase for qvco.sp
* ----------------------------------------------------------------------------

* oscillator law, replaced by the test
* The frequency falls by f_step a code and rises by kvco a volt from 0.9 V.
.param f_zero  = 5.3e9
.param f_step  = 32e6
.param kvco    = 150e6
.param lag     = 88
.param swing   = 0.45
.param ramp    = 0
.param load    = 500
.param delay   = 10
.param node_high = 1.9
.param node_low  = -0.3
.param high_first = 1
.param low_first  = 1

* supplies
vvco    vdd_vco   0  1.8
vload   vdd_load  0  1.8
vdig    vdd_dig   0  1.8
rvco    vdd_vco   0  {load}

* band bits and control voltage the measurement sets
vcode4  code4  0  1.8
vcode3  code3  0  0
vcode2  code2  0  0
vcode1  code1  0  0
vcode0  code0  0  0
vtune   tune   0  0.9

* frequency and its phase in cycles
bfreq   frequency 0 v = f_zero - f_step*(16*v(code4) + 8*v(code3) + 4*v(code2)
+                 + 2*v(code1) + v(code0))/1.8 + kvco*(v(tune) - 0.9)
bphase  0 phase i = time > 0 ? v(frequency) : 0
cphase  phase 0 1
rphase  phase 0 1e15

* tanks, Q behind I by the lag
* With ramp above zero the swing grows in a straight line over ramp seconds,
* as a start-up would, and then holds.
bgrow   grow 0 v = ramp > 0 ? min(1, time/(ramp + 1e-30)) : 1
bip     i_p 0 v = 1 + swing*v(grow)*sin(2*pi*v(phase))
bin     i_n 0 v = 1 - swing*v(grow)*sin(2*pi*v(phase))
bqp     q_p 0 v = 1 + swing*v(grow)*sin(2*pi*v(phase) - pi*lag/180)
bqn     q_n 0 v = 1 - swing*v(grow)*sin(2*pi*v(phase) - pi*lag/180)

* internal nodes the range check reads
* A high and a low pulse sit on the first or the last node of the check, so
* the range is read as the worst in both orders.
.subckt first_varactor ground
bgp3 gp3 ground v = time > 10n && time < 11n ? 1.2 + high_first*(node_high - 1.2) : 1.2
bgn3 gn3 ground v = time > 14n && time < 15n ? 1.2 + low_first*(node_low - 1.2) : 1.2
vgp0 gp0 ground 0.6
vgn0 gn0 ground 0.6
.ends
.subckt second_varactor ground
vgp3 gp3 ground 1.2
vgp0 gp0 ground 0.6
.ends
.subckt gain ground
vtail tail ground 0.3
.ends
.subckt first_bank ground
vx4p x4p ground 0
vx3p x3p ground 0
vx0p x0p ground 0
.ends
.subckt last_bank ground
bx4p x4p ground v = (time > 12n && time < 13n ? (1 - high_first)*node_high : 0)
+                 + (time > 16n && time < 17n ? (1 - low_first)*node_low : 0)
.ends
.subckt oscillator ground
xvari  ground first_varactor
xvarq  ground second_varactor
xgaini ground gain
xbanki ground first_bank
xbankq ground last_bank
.ends
xvco 0 oscillator

* gain cell probe, the drawn current lags the coupling gate by the delay
.param clag = {tan(3.14159265*delay/180)/(2*3.14159265*4.8e9*1000)}
vprobep probe_p  0  1.0
vproben probe_n  0  1.0
vcplp   probe_cp 0  dc 1.0 ac 0.5
vcpln   probe_cn 0  dc 1.0 ac 0.5 180
rlagp   probe_cp lag_p 1k
clagp   lag_p    0     {clag}
rlagn   probe_cn lag_n 1k
clagn   lag_n    0     {clag}
gdrawp  probe_p 0 lag_p 0 1m
gdrawn  probe_n 0 lag_n 0 1m
