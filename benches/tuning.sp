* qvco tuning curves
* ----------------------------------------------------------------------------
* tuning.sp    QVCO tuning curves over band codes
* ----------------------------------------------------------------------------

.include $ROOT/spice/qvco.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/oscillator_path.spice

* supplies
Vsupply  vdd     0  {vdd}
Vbench   vbench  0  {vdd}

* bias and oscillator path under its loop loads
Xbias  vdd 0 en_bias en_vco en_div ivco icml irep ibuf  bias
Xpath  vdd 0 vctrl band4 band3 band2 band1 band0 ivco icml ibuf en_bias en_div
+      park vref fb tap75 clk_i clk_q order_ok  oscillator_path

* pump replica diode estimate
Xirep  irep irep 0 0  sky130_fd_pr__nfet_01v8  W=2 L=1

* enables through kit drivers
Ven_bias  en_bias_in  0  {vdd}
Ven_vco   en_vco_in   0  {vdd}
Ven_div   en_div_in   0  {vdd}
Xen_bias  en_bias_in  0 0 vbench vbench  en_bias  sky130_fd_sc_hd__buf_1
Xen_vco   en_vco_in   0 0 vbench vbench  en_vco   sky130_fd_sc_hd__buf_1
Xen_div   en_div_in   0 0 vbench vbench  en_div   sky130_fd_sc_hd__buf_1

* band bits through kit drivers, code 0 at start-up
Vband4  band4_in  0  0
Vband3  band3_in  0  0
Vband2  band2_in  0  0
Vband1  band1_in  0  0
Vband0  band0_in  0  0
Xband4  band4_in  0 0 vbench vbench  band4  sky130_fd_sc_hd__buf_1
Xband3  band3_in  0 0 vbench vbench  band3  sky130_fd_sc_hd__buf_1
Xband2  band2_in  0 0 vbench vbench  band2  sky130_fd_sc_hd__buf_1
Xband1  band1_in  0 0 vbench vbench  band1  sky130_fd_sc_hd__buf_1
Xband0  band0_in  0 0 vbench vbench  band0  sky130_fd_sc_hd__buf_1

* control voltage, 1 kOhm source
* A 0.35 um res_high_po measures about 1 kOhm in its two heads alone (1.88 kOhm
* at L = 0.92), so the source is drawn 0.69 um wide.
Vtune  tune  0  0.3
Xtune  tune  vctrl  0  sky130_fd_pr__res_high_po  W=0.69 L=1.0

* clock wires and divider output loads
Cclk_i  clk_i  0  20f
Cclk_q  clk_q  0  20f
Xfb     fb     0 0 vbench vbench  fb_load     sky130_fd_sc_hd__buf_1
Xtap75  tap75  0 0 vbench vbench  tap75_load  sky130_fd_sc_hd__buf_1

* A nodeset starts the Q tank near its common mode, since without one the
* extracted bank found a spurious operating point at ss.
.ic      v(xpath.i_p)=1.0      v(xpath.i_n)=0.8
.nodeset v(xpath.q_p)={vdd/2}  v(xpath.q_n)={vdd/2}
* The tune_bias leaf takes nodesets at its -40 C operating point on its
* bandgap core, amplifier and start-up, its tap string and its outputs. From
* an all-zero guess its mirror drives the varactor gates past the rails, where
* the varactor model's cosh overflows. From a guess at 25 C values its PNPs
* carry too little current at -40 C, Newton's steps fail, and the gmin
* stepping after them can settle with the bandgap hundreds of volts below
* ground, where the kit's xhigh_po resistors read negative.
.nodeset v(xpath.xvco.xtaps.pg)={vdd - 0.70} v(xpath.xvco.xtaps.d1)={vdd - 0.83}
.nodeset v(xpath.xvco.xtaps.nbias)=0.78 v(xpath.xvco.xtaps.tail)=0.23 v(xpath.xvco.xtaps.s)=0.01
.nodeset v(xpath.xvco.xtaps.na)=0.815 v(xpath.xvco.xtaps.nb)=0.817 v(xpath.xvco.xtaps.ne)=0.772
.nodeset v(xpath.xvco.xtaps.vrefu)=0.45 v(xpath.xvco.xtaps.pz)=0.79
.nodeset v(xpath.xvco.xtaps.s0)=0.82 v(xpath.xvco.xtaps.sp)=0.93 v(xpath.xvco.xtaps.s1)=1.05
.nodeset v(xpath.xvco.xtaps.sm)=1.16 v(xpath.xvco.xtaps.s2)=1.27 v(xpath.xvco.xtaps.sn)=1.38
.nodeset v(xpath.xvco.xtaps.top)=1.50
.nodeset v(xpath.xvco.tap0)=0.82 v(xpath.xvco.tap1)=1.05 v(xpath.xvco.tap2)=1.27 v(xpath.xvco.tap3)=1.50
.options method=trap
.save v(xpath.i_p) v(xpath.i_n) v(vctrl) v(vbench)

.control
set num_threads=1

* schedule
* Every second code sweeps vctrl downwards, so each step moves either the
* code or vctrl and never both at once.
compose codes values 0 4 8 12 16 20 24 28 31
compose tunes values 0.3 0.5 0.7 0.9 1.1 1.3 1.5
let start   = 5n
let settle  = 3.5n
let count   = 3n
let tick    = 1/(4.8e9*50)
let ncodes  = length(codes)
let ntunes  = length(tunes)
let last    = ncodes*ntunes
let period  = settle + count
let tstop   = start + last*period
let failed  = 0
let fmax    = 0
let fmin    = 1e12

echo "code vctrl_v frequency_ghz vctrl_mean_v" > tuning.txt

let k    = 0
let code = codes[0]
let vset = tunes[0]
let tend = start + period
stop when time = $&tend
tran $&tick $&tstop 0 $&tick
let vsup = v(vbench)[0]

while k < last

  * count whole periods over the window
  let vd = v(xpath.i_p) - v(xpath.i_n)
  let tw = tend - count
  let edge1 = -1
  let edge2 = -1
  let edgen = -1
  let level = -1
  meas tran edge1 when vd=0 rise=1 from=$&tw to=$&tend
  meas tran edge2 when vd=0 rise=2 from=$&tw to=$&tend
  meas tran edgen when vd=0 rise=last from=$&tw to=$&tend
  meas tran level avg v(vctrl) from=$&tw to=$&tend
  if edge1 < tw | edge2 <= edge1 | edgen <= edge2
    echo "error: no frequency count at code $&code and vctrl $&vset"
    let failed = 1
    break
  end
  let cycles = floor((edgen - edge1)/(edge2 - edge1) + 0.5)
  if cycles < 10
    echo "error: only $&cycles periods at code $&code and vctrl $&vset"
    let failed = 1
    break
  end

  * vctrl near its setting
  * The varactor bias network leaves vctrl several mV short for some ns after
  * each step, so the limit only catches a step that never arrived and the
  * table keeps the mean for the reader.
  if abs(level - vset) > 50m
    echo "error: vctrl at $&level V for a setting of $&vset V"
    let failed = 1
    break
  end

  * table row
  let fghz = cycles/(edgen - edge1)/1e9
  echo "$&code $&vset $&fghz $&level" >> tuning.txt
  if fghz > fmax
    let fmax = fghz
  end
  if fghz < fmin
    let fmin = fghz
  end

  * next setting
  let k = k + 1
  if k < last
    let row    = floor(k/ntunes)
    let column = k - row*ntunes
    if row - 2*floor(row/2) = 1
      let column = ntunes - 1 - column
    end
    let code = codes[row]
    let vset = tunes[column]
    let b4v  = vsup*floor(code/16)
    let b3v  = vsup*(floor(code/8) - 2*floor(code/16))
    let b2v  = vsup*(floor(code/4) - 2*floor(code/8))
    let b1v  = vsup*(floor(code/2) - 2*floor(code/4))
    let b0v  = vsup*(code - 2*floor(code/2))
    alter vband4 dc = $&b4v
    alter vband3 dc = $&b3v
    alter vband2 dc = $&b2v
    alter vband1 dc = $&b1v
    alter vband0 dc = $&b0v
    alter vtune dc = $&vset
    let tend = tend + period
    if k < last - 1
      stop when time = $&tend
    end
    resume
  end
end

* figures
* A broken sweep leaves a line in the table that no reader takes for a point.
if failed = 1
  echo "sweep failed after $&k points" >> tuning.txt
end
if failed = 0
  echo "points = $&k"
  echo "f_max_ghz = $&fmax"
  echo "f_min_ghz = $&fmin"
end
.endc

.end
