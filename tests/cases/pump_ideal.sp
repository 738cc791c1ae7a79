pump_ideal.sp
* ----------------------------------------------------------------------------
* pump_ideal.sp    ideal pump with known currents for the pump deck
* ----------------------------------------------------------------------------

* The measurement part of benches/pump.sp is appended to this deck. It
* replaces detector and pump by UP and DN current windows at the pump deck's
* own edge times: each UP window runs from the reference edge to 300 ps after
* the later edge plus 20 ps, each DN window from the feedback edge to 300 ps
* after the later edge. UP is 210 uA at every vout, and DN follows from the
* UP less DN mismatch set for each start voltage below. With hold high the
* output is parked at vpark through 1 kOhm against a 35 kOhm leak to ground,
* so it settles at 35/36 of vpark.

.param vdd    = 1.8
.param vstart = 0.9
.param iup    = 210u
.param mlow   = -12
.param mhigh  = 6
.param holdon = 0
.param vpark  = 0.72
.param mism   = {abs(vstart-0.5) < 1e-3 ? mlow : abs(vstart-1.3) < 1e-3 ? mhigh : abs(vstart-0.9) < 1e-3 ? 1.5 : abs(vstart-0.81) < 1e-3 ? 2 : abs(vstart-0.6) < 1e-3 ? 3 : -1}
.param idn    = {iup*(200-mism)/(200+mism)}

* supply of 0.4 mA
Vdd      vdd  0  {vdd}
Rsupply  vdd  0  4.5k

* UP and DN windows, one a cycle, reference edges at 1 ns + k × 6.6667 ns
Vupw  upw  0  PWL(0 0
+ 1.0000n 0   1.0010n 1   1.3200n 1   1.3210n 0
+ 7.6667n 0   7.6677n 1   7.9867n 1   7.9877n 0
+ 14.3334n 0  14.3344n 1  14.6534n 1  14.6544n 0
+ 21.0001n 0  21.0011n 1  21.4201n 1  21.4211n 0
+ 27.6668n 0  27.6678n 1  27.9868n 1  27.9878n 0
+ 34.3335n 0  34.3345n 1  34.9535n 1  34.9545n 0
+ 41.0002n 0  41.0012n 1  41.3202n 1  41.3212n 0
+ 47.6669n 0  47.6679n 1  48.0119n 1  48.0129n 0
+ 54.3336n 0  54.3346n 1  54.6536n 1  54.6546n 0
+ 61.0003n 0  61.0013n 1  61.3203n 1  61.3213n 0)
Vdnw  dnw  0  PWL(0 0
+ 1.0000n 0   1.0010n 1   1.3000n 1   1.3010n 0
+ 7.6667n 0   7.6677n 1   7.9667n 1   7.9677n 0
+ 14.3334n 0  14.3344n 1  14.6334n 1  14.6344n 0
+ 21.1001n 0  21.1011n 1  21.4001n 1  21.4011n 0
+ 27.5668n 0  27.5678n 1  27.9668n 1  27.9678n 0
+ 34.6335n 0  34.6345n 1  34.9335n 1  34.9345n 0
+ 40.7002n 0  40.7012n 1  41.3002n 1  41.3012n 0
+ 47.6919n 0  47.6929n 1  47.9919n 1  47.9929n 0
+ 54.3086n 0  54.3096n 1  54.6336n 1  54.6346n 0
+ 61.0003n 0  61.0013n 1  61.3003n 1  61.3013n 0)

* ideal pump into a large filter capacitor
Bpump   0     vout  I = {iup}*v(upw) - {idn}*v(dnw)
Vmeter  vout  vin   0
Cfilter vin   0     10n

* park in hold
Vpark   park  0     {vpark}
Rpark   vin   park  {holdon > 0.5 ? 1e3 : 1e12}
Rleak   vin   0     {holdon > 0.5 ? 35e3 : 1e12}

* R1 of 13.43 kOhm at the filter's bias
Vrtop     rtop     0  {vstart + 0.05}
Vrbottom  rbottom  0  {vstart - 0.05}
Rr1       rtop     rbottom  13.43k

.ic v(vin)={vstart} v(vout)={vstart}
.options method=trap
