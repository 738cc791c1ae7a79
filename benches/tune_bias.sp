* grillquad tune bias bench
* ----------------------------------------------------------------------------
* tune_bias.sp    taps, park and pump reference over temperature and supply
* ----------------------------------------------------------------------------

* supply, and en raised after 100 ns as the sequencer raises en_bias
* The dc value holds en high for the noise analysis.
vsupply  vdd  0  dc {vdd} ac 1
ven      en   0  dc {vdd} pwl(0 0 100n 0 110n {vdd})

xtaps vdd 0 en tap3 tap2 tap1 tap0 park vref tune_bias

* The leaf takes nodesets at its -40 C operating point on its bandgap core,
* amplifier, start-up and tap string, as in every deck that holds it. From a
* guess at 25 C values its PNPs carry too little current at -40 C, Newton's
* steps fail, and the gmin stepping after them can settle with the bandgap
* hundreds of volts below ground, where the kit's xhigh_po resistors read
* negative.
.nodeset v(xtaps.pg)={vdd - 0.70} v(xtaps.d1)={vdd - 0.83}
.nodeset v(xtaps.nbias)=0.78 v(xtaps.tail)=0.23 v(xtaps.s)=0.01
.nodeset v(xtaps.na)=0.815 v(xtaps.nb)=0.817 v(xtaps.ne)=0.772
.nodeset v(xtaps.vrefu)=0.45 v(xtaps.pz)=0.79
.nodeset v(xtaps.s0)=0.82 v(xtaps.sp)=0.93 v(xtaps.s1)=1.05
.nodeset v(xtaps.sm)=1.16 v(xtaps.s2)=1.27 v(xtaps.sn)=1.38
.nodeset v(xtaps.top)=1.50
.nodeset v(tap0)=0.82 v(tap1)=1.05 v(tap2)=1.27 v(tap3)=1.50

* gate loads of the varactor feeds and the pump's reference input
ctap3  tap3  0  10f
ctap2  tap2  0  10f
ctap1  tap1  0  10f
ctap0  tap0  0  10f
cpark  park  0  10f
cvref  vref  0  10f

.control
set num_threads=1
option method=trap

* schedule
* Each of the six ends of temperature and supply starts from en low and reads
* the outputs over the last 0.5 us of 12 us, 14 filter time constants after
* en rises. The noise runs at 25 C and the corner's supply.
let stop    = 12u
let window  = 0.5u
let failed  = 0
let temps   = vector(3)
let temps[0] = -40
let temps[1] = 25
let temps[2] = 105
let supplies = vector(2)
let supplies[0] = 1.71
let supplies[1] = 1.89
let vref_low  = 10
let vref_high = -10
let outputs   = vector(5)
let lows      = vector(5)*0 + 10
let highs     = vector(5)*0 - 10
let coldsum   = vector(5)*0
let hotsum    = vector(5)*0
let pushed    = vector(5)*0
let lastrun   = vector(5)*0
set outs = ( tap3 tap2 tap1 tap0 park )

* supply current at the corner's own temperature and supply
* Vectors made before the first analysis outlive the runs' plots.
let vnominal = @vsupply[dc]
let heard    = vector(3)
op
let idd = -i(vsupply)*1e6
echo "idd_ua = $&idd"
destroy all

let it = 0
while it < 3
  let iv = 0
  while iv < 2
    let tset = temps[it]
    let vset = supplies[iv]
    option temp=$&tset
    alter vsupply dc = $&vset
    alter @ven[pwl] = [ 0 0 100n 0 110n $&vset ]
    tran 5n $&stop 0 5n
    let from = stop - window
    let reading = 10
    meas tran reading avg v(vref) from=$&from to=$&stop
    if reading < 0.05 | reading > vset
      echo "error: no vref at $&tset C and $&vset V"
      let failed = 1
    end
    let vref_low  = min(vref_low, reading)
    let vref_high = max(vref_high, reading)
    echo "vref at $&tset C and $&vset V: $&reading V"
    let k = 0
    foreach out $outs
      let reading = 10
      meas tran reading avg v($out) from=$&from to=$&stop
      if reading < 0.05 | reading > vset
        echo "error: no $out at $&tset C and $&vset V"
        let failed = 1
      end
      echo "$out at $&tset C and $&vset V: $&reading V"
      let lows[$&k]  = min(lows[k], reading)
      let highs[$&k] = max(highs[k], reading)
      if it = 0
        let coldsum[$&k] = coldsum[k] + reading/2
      end
      if it = 2
        let hotsum[$&k] = hotsum[k] + reading/2
      end
      if iv = 0
        let lastrun[$&k] = reading
      end
      if iv = 1
        let pushed[$&k] = max(pushed[k], abs(reading - lastrun[k]))
      end
      let k = k + 1
    end
    destroy all
    let iv = iv + 1
  end
  let it = it + 1
end

* figures over temperature and supply
if failed = 0
  let mid        = (vref_high + vref_low)/2
  let vref_pct   = (vref_high - vref_low)/2/mid*100
  let vref_error = max(vref_high - 0.45, 0.45 - vref_low)/0.45*100
  echo "vref_low_v = $&vref_low"
  echo "vref_high_v = $&vref_high"
  echo "vref_spread_pct = $&vref_pct"
  echo "vref_error_pct = $&vref_error"
  let k = 0
  foreach out $outs
    let slope = (hotsum[k] - coldsum[k])/145*1e3
    let push  = pushed[k]*1e3
    let lowk  = lows[k]
    let highk = highs[k]
    echo "low_v_$out = $&lowk"
    echo "high_v_$out = $&highk"
    echo "slope_mv_per_k_$out = $&slope"
    echo "supply_mv_$out = $&push"
    let k = k + 1
  end
end

* noise at 25 C and the corner's supply
* The decade sweep puts 100 kHz, 1 MHz and 10 MHz at points 10, 20 and 30.
option temp=25
alter vsupply dc = $&vnominal
if failed = 0
  * Each noise run adds a spectrum and an integral plot, so the k-th spectrum
  * is plot noise 2k + 1.
  let spectrum = 1
  foreach out $outs
    noise v($out) vsupply dec 10 10k 100meg
    let heard[0] = -1
    let heard[1] = -1
    let heard[2] = -1
    setplot noise$&spectrum
    if length(onoise_spectrum) > 30
      if abs(frequency[20] - 1e6) < 1
        let heard[0] = onoise_spectrum[10]
        let heard[1] = onoise_spectrum[20]
        let heard[2] = onoise_spectrum[30]
      end
    end
    if heard[1] < 0
      echo "error: no noise spectrum of $out"
      let failed = 1
      break
    end
    let n100k = heard[0]*1e9
    let n1m   = heard[1]*1e9
    let n10m  = heard[2]*1e9
    echo "noise_100k_nv_$out = $&n100k"
    echo "noise_1m_nv_$out = $&n1m"
    echo "noise_10m_nv_$out = $&n10m"
    let spectrum = spectrum + 2
  end
end
.endc

.end
