* grillquad bias bench
* ----------------------------------------------------------------------------
* bias.sp    bias start-up, output currents and enables
* ----------------------------------------------------------------------------

* supply ramp then steady state
vsupply  vdd  0  pwl(0 0 10u {vdd})
vground  vss  0  0

* enables follow the supply, then drop one at a time
ven   en_source      0  pwl(0 0 10u {vdd} 30u {vdd} 30.002u 0 35u 0 35.002u {vdd})
vvco  en_vco_source  0  pwl(0 0 10u {vdd} 20u {vdd} 20.002u 0 24u 0 24.002u {vdd})
vdiv  en_div_source  0  pwl(0 0 10u {vdd} 25u {vdd} 25.002u 0 29u 0 29.002u {vdd})
ren   en_source      en      1k
rvco  en_vco_source  en_vco  1k
rdiv  en_div_source  en_div  1k

xbias vdd vss en en_vco en_div ivco icml irep ibuf bias

* ammeters
vmvco  ivco  ivco_load  0
vmcml  icml  icml_load  0
vmrep  irep  irep_load  0
vmbuf  ibuf  ibuf_load  0

* consumer diodes, two on each shared output
xdvco1  ivco_load  ivco_load  vss  vss  sky130_fd_pr__nfet_01v8  W=4  L=0.5  nf=1
xdvco2  ivco_load  ivco_load  vss  vss  sky130_fd_pr__nfet_01v8  W=4  L=0.5  nf=1
xdcml1  icml_load  icml_load  vss  vss  sky130_fd_pr__nfet_01v8  W=4  L=0.5  nf=1
xdcml2  icml_load  icml_load  vss  vss  sky130_fd_pr__nfet_01v8  W=4  L=0.5  nf=1
xdrep   irep_load  irep_load  vss  vss  sky130_fd_pr__nfet_01v8  W=4  L=0.5  nf=1
xdbuf1  ibuf_load  ibuf_load  vss  vss  sky130_fd_pr__nfet_01v8  W=4  L=0.5  nf=1
xdbuf2  ibuf_load  ibuf_load  vss  vss  sky130_fd_pr__nfet_01v8  W=4  L=0.5  nf=1

.control
set num_threads=1
option method=trap
tran 10n 40u uic
set failed = 0

* every measure starts at a value no run can give
let ivco_a         = 1e30
let icml_a         = 1e30
let irep_a         = 1e30
let ibuf_a         = 1e30
let idd_a          = 1e30
let kick_v         = 1e30
let ivco_gated_a   = 1e30
let icml_gated_a   = 1e30
let ioff_vco       = 1e30
let ioff_cml       = 1e30
let ioff_rep       = 1e30
let ioff_buf       = 1e30
let idd_off        = 1e30
let ivco_restart_a = 1e30

* steady state after the ramp
meas tran ivco_a  avg i(vmvco)      from=18u to=19u
meas tran icml_a  avg i(vmcml)      from=18u to=19u
meas tran irep_a  avg i(vmrep)      from=18u to=19u
meas tran ibuf_a  avg i(vmbuf)      from=18u to=19u
meas tran idd_a   avg i(vsupply)    from=18u to=19u
meas tran kick_v  avg v(xbias.kick) from=18u to=19u

* one gate at a time
meas tran ivco_gated_a  avg i(vmvco)  from=23u to=24u
meas tran icml_gated_a  avg i(vmcml)  from=28u to=29u

* whole block off
meas tran ioff_vco  avg i(vmvco)    from=34u to=35u
meas tran ioff_cml  avg i(vmcml)    from=34u to=35u
meas tran ioff_rep  avg i(vmrep)    from=34u to=35u
meas tran ioff_buf  avg i(vmbuf)    from=34u to=35u
meas tran idd_off   avg i(vsupply)  from=34u to=35u

* restart on enable
meas tran ivco_restart_a  avg i(vmvco)  from=39u to=40u

* measures present
if ivco_a > 1e29 or icml_a > 1e29 or irep_a > 1e29 or ibuf_a > 1e29 or idd_a > 1e29 or kick_v > 1e29
  echo bias: a steady-state measure failed
  set failed = 1
end
if ivco_gated_a > 1e29 or icml_gated_a > 1e29 or ivco_restart_a > 1e29
  echo bias: a gated or restart measure failed
  set failed = 1
end
if ioff_vco > 1e29 or ioff_cml > 1e29 or ioff_rep > 1e29 or ioff_buf > 1e29 or idd_off > 1e29
  echo bias: an off-state measure failed
  set failed = 1
end

if $failed = 0

  * figures
  let ivco_ua          = ivco_a * 1e6
  let icml_ua          = icml_a * 1e6
  let irep_ua          = irep_a * 1e6
  let ibuf_ua          = ibuf_a * 1e6
  let icore_ua         = (-idd_a - ivco_a - icml_a - irep_a - ibuf_a) * 1e6
  let ivco_gated_ua    = ivco_gated_a * 1e6
  let icml_gated_ua    = icml_gated_a * 1e6
  let ioff_ua          = (abs(ioff_vco) + abs(ioff_cml) + abs(ioff_rep) + abs(ioff_buf)) * 1e6
  let idd_off_ua       = -idd_off * 1e6
  let ivco_restart_ua  = ivco_restart_a * 1e6

  * The core counts as started above 5 uA, a tenth of its nominal draw and far
  * above the nanoamps of the zero state, with the start-up path released.
  let startup_ok = 0
  if (icore_ua > 5) & (kick_v < 0.1)
    let startup_ok = 1
  end
  let restart_ok = 0
  if ivco_restart_ua > 0.5 * ivco_ua
    let restart_ok = 1
  end

  print ivco_ua icml_ua irep_ua ibuf_ua icore_ua startup_ok
  print ivco_gated_ua icml_gated_ua ioff_ua idd_off_ua ivco_restart_ua restart_ok
else
  echo bias: figures withheld because a measure failed
end
.endc
.end
