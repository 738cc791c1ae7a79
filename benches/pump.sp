* pump.sp
* ----------------------------------------------------------------------------
* pump.sp    detector and pump current, Icp times R1, matching, offset
* ----------------------------------------------------------------------------

.param vstart = 0.9
.param holdon = 0

* supplies, irep from a kit resistor in place of the bias mirror
Vdd     vdd     0  {vdd}
Vdrive  vdrive  0  {vdd}
Vbias   vbias   0  {vdd}
Xrep    vbias   irep  0  sky130_fd_pr__res_high_po W=0.69 L=43
* trim code 01 is nominal
Vtrim0  trim0   0  {vdd}
Vtrim1  trim1   0  0
Vhold   hold    0  {holdon * vdd}

* pump reference and park tap
Xtaps  vdd  0  vdd  tap3 tap2 tap1 tap0  park  vreference  tune_bias
* The tune_bias leaf takes nodesets at its -40 C operating point on its
* bandgap core, amplifier, start-up and tap string. From a guess at 25 C
* values its PNPs carry too little current at -40 C, Newton's steps fail, and
* the gmin stepping after them can settle with the bandgap hundreds of volts
* below ground, where the kit's xhigh_po resistors read negative.
.nodeset v(xtaps.pg)={vdd - 0.70} v(xtaps.d1)={vdd - 0.83}
.nodeset v(xtaps.nbias)=0.78 v(xtaps.tail)=0.23 v(xtaps.s)=0.01
.nodeset v(xtaps.na)=0.815 v(xtaps.nb)=0.817 v(xtaps.ne)=0.772
.nodeset v(xtaps.vrefu)=0.45 v(xtaps.pz)=0.79
.nodeset v(xtaps.s0)=0.82 v(xtaps.sp)=0.93 v(xtaps.s1)=1.05
.nodeset v(xtaps.sm)=1.16 v(xtaps.s2)=1.27 v(xtaps.sn)=1.38
.nodeset v(xtaps.top)=1.50

* reference and feedback through kit buffers
Vref  refsource  0  PULSE(0 {vdd} 1n 50p 50p 3.2833n 6.6667n)
Vfb   fbsource   0  PWL(0 0  1.0000n 0  1.0500n {vdd}  4.3333n {vdd}
+ 4.3833n 0  7.6667n 0  7.7167n {vdd}  11.0000n {vdd}
+ 11.0501n 0  14.3334n 0  14.3834n {vdd}  17.6668n {vdd}
+ 17.7168n 0  21.1001n 0  21.1501n {vdd}  24.4335n {vdd}
+ 24.4835n 0  27.5668n 0  27.6168n {vdd}  30.9001n {vdd}
+ 30.9501n 0  34.6335n 0  34.6835n {vdd}  37.9669n {vdd}
+ 38.0168n 0  40.7002n 0  40.7502n {vdd}  44.0336n {vdd}
+ 44.0836n 0  47.6919n 0  47.7419n {vdd}  51.0252n {vdd}
+ 51.0752n 0  54.3086n 0  54.3586n {vdd}  57.6420n {vdd}
+ 57.6919n 0  61.0003n 0  61.0503n {vdd}  64.3336n {vdd}
+ 64.3836n 0  67.6670n 0  67.7170n {vdd}  71.0003n {vdd}
+ 71.0503n 0)
Xrefdrive  refsource  0 0 vdrive vdrive  ref  sky130_fd_sc_hd__buf_2
Xfbdrive   fbsource   0 0 vdrive vdrive  fb   sky130_fd_sc_hd__buf_2

* detector, pump and filter
Xpfd     vdd 0 ref fb up upb dn dnb                       pfd
Xcp      vdd 0 up upb dn dnb irep trim1 trim0 hold park vreference vout   cp
Vmeter   vout  vin  0
Xfilter  vdd 0 vin vctrl                                  loop_filter

* Both cores' varactors load vctrl with 0.89 pF at lock. The cells themselves
* would triple the run time and moved the tt offset by 0.05 ps.
Cvaractor  vctrl  0  0.89p

* R1 geometry on its own at the filter's bias
Vrtop     rtop     0  {vstart + 0.05}
Vrbottom  rbottom  0  {vstart - 0.05}
Xr1a  rtop   r1ab    0  sky130_fd_pr__res_high_po W=1.41 L=13.38
Xr1b  r1ab   r1bc    0  sky130_fd_pr__res_high_po W=1.41 L=13.38
Xr1c  r1bc   r1cd    0  sky130_fd_pr__res_high_po W=1.41 L=13.38
Xr1d  r1cd   rbottom 0  sky130_fd_pr__res_high_po W=1.41 L=13.38

.ic v(vin)={vstart} v(vout)={vstart} v(vctrl)={vstart} v(xfilter.zero)={vstart}
.options method=trap

.control
set num_threads=1
set failed = 0
set worst = 0

foreach start 0.9 0.5 1.3 0.81 0.6 1.1
  alterparam vstart = $start
  reset
  tran 2p 60.1n 0 10p

  * charge of each cycle, from 1 ns before its reference edge
  let q0 = 1e30
  let q1 = 1e30
  let q2 = 1e30
  let q3 = 1e30
  let q4 = 1e30
  let q5 = 1e30
  let q6 = 1e30
  let vmid = 1e30
  let iddq = 1e30
  let rtest = 1e30
  meas tran q0   integ i(vmeter)  from=13.3334n to=20.0001n
  meas tran q1   integ i(vmeter)  from=20.0001n to=26.6668n
  meas tran q2   integ i(vmeter)  from=26.6668n to=33.3335n
  meas tran q3   integ i(vmeter)  from=33.3335n to=40.0002n
  meas tran q4   integ i(vmeter)  from=40.0002n to=46.6669n
  meas tran q5   integ i(vmeter)  from=46.6669n to=53.3336n
  meas tran q6   integ i(vmeter)  from=53.3336n to=60.0003n
  meas tran vmid avg   v(vin)      from=20.0001n to=46.6669n
  meas tran iddq avg   i(vdd)      from=13.3334n to=20.0001n
  meas tran rtest avg  i(vrtop)    from=1n       to=60n

  * measures present and sane
  if q0 > 1e29 or q1 > 1e29 or q2 > 1e29 or q3 > 1e29 or q4 > 1e29 or q5 > 1e29 or q6 > 1e29
    echo pump: a charge measure failed at vstart $start
    set failed = 1
  end
  if vmid > 1e29 or iddq > 1e29 or rtest > 1e29
    echo pump: a voltage, supply or resistor measure failed at vstart $start
    set failed = 1
  end

  * currents from the charge difference of 100 and 300 ps offsets
  let iup = (q3 - q1) / 200p
  let idn = (q2 - q4) / 200p
  let mismatch = 200 * (iup - idn) / (iup + idn)
  if iup < 20u or iup > 1m or idn < 20u or idn > 1m
    echo pump: currents out of range at vstart $start
    set failed = 1
  end
  echo "pump: vstart $start vin $&vmid up $&iup down $&idn mismatch $&mismatch"
  if abs(mismatch) > abs($worst)
    set worst = "$&mismatch"
  end

  * offset where the net charge of a cycle is zero, positive when fb leads
  let offset = 1e12 * q0 / ((iup + idn) / 2)
  echo "pump: vstart $start offset $&offset ps"
  if $start = 0.81
    set offset081 = "$&offset"
  end
  if $start = 0.6
    set offset06 = "$&offset"
  end
  if $start = 1.1
    set offset11 = "$&offset"
  end

  if $start = 0.5
    set mismatch05 = "$&mismatch"
  end
  if $start = 1.3
    set mismatch13 = "$&mismatch"
  end

  if $start = 0.9
    let r1 = -0.1 / rtest
    set icp = "$&iup"
    set mismatch09 = "$&mismatch"
    set r1value = "$&r1"
    set vmid09 = "$&vmid"
    set supply = "$&iddq"

    * zero offset charge and the 25 ps steps either side
    set offset = "$&q0"
    set gainup = "$&q5"
    set gaindn = "$&q6"
  end
end

* where hold parks the output, from the operating point with hold high
alterparam holdon = 1
reset
op
let park = 1e30
let park = v(vin)
if park > 1e29
  echo pump: the hold operating point gave no output voltage
  set failed = 1
end
set parkvalue = "$&park"

* designed Icp R1 from tools/loop_filter_design.py
let icp_r1_design = 1.612

if $failed = 0
  let icp_ua           = $icp * 1e6
  let r1_kohm          = $r1value / 1e3
  let icp_r1_v         = $icp * $r1value
  let icp_r1_error_pct = 100 * (icp_r1_v / icp_r1_design - 1)
  let mismatch_pct     = $mismatch09
  let mismatch_worst_pct = $worst
  let mismatch_low_pct   = $mismatch05
  let mismatch_high_pct  = $mismatch13
  let hold_park_v        = $parkvalue
  let i_ma             = -$supply * 1e3
  let vout_v           = $vmid09
  let static_offset_ps      = $offset081
  let static_offset_low_ps  = $offset06
  let static_offset_high_ps = $offset11
  let deadzone_up_pct  = 100 * ($gainup - $offset) / (25p * $icp)
  let deadzone_dn_pct  = 100 * ($offset - $gaindn) / (25p * $icp)
  echo "icp_ua = $&icp_ua"
  echo "r1_kohm = $&r1_kohm"
  echo "icp_r1_v = $&icp_r1_v"
  echo "icp_r1_error_pct = $&icp_r1_error_pct"
  echo "mismatch_pct = $&mismatch_pct"
  echo "mismatch_worst_pct = $&mismatch_worst_pct"
  echo "mismatch_low_pct = $&mismatch_low_pct"
  echo "mismatch_high_pct = $&mismatch_high_pct"
  echo "hold_park_v = $&hold_park_v"
  echo "i_ma = $&i_ma"
  echo "vout_v = $&vout_v"
  echo "static_offset_ps = $&static_offset_ps"
  echo "static_offset_low_ps = $&static_offset_low_ps"
  echo "static_offset_high_ps = $&static_offset_high_ps"
  echo "deadzone_up_pct = $&deadzone_up_pct"
  echo "deadzone_dn_pct = $&deadzone_dn_pct"
else
  echo pump: figures withheld because a measure failed
end
.endc

.end
