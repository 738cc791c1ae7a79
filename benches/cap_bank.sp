* grillquad band bank bench
* ----------------------------------------------------------------------------
* cap_bank.sp    band bank capacitance and step linearity by code
* ----------------------------------------------------------------------------

* The QVCO bench's cm_v is 1.0 V at tt on the schematic, so the tank nodes
* are held there.
.param cm = 1.0

* supply for the bit levels
vsupply  vdd  0  {vdd}

* tank nodes, driven differentially
vp  outp  0  dc {cm}  ac 0.5
vn  outn  0  dc {cm}  ac 0.5 180

* band bits at ideal levels, set by the measurement
vb4  b4  0  0
vb3  b3  0  0
vb2  b2  0  0
vb1  b1  0  0
vb0  b0  0  0

* bank
xbank  outp outn b4 b3 b2 b1 b0 0  cap_bank

.control
set num_threads=1

* bit level
* Vectors that outlive an analysis are made before the first one and set by
* index, because destroy all takes every vector of the analysis plots.
let f0      = 4.8e9
let vsup    = vector(1)*0
let cap     = vector(32)*0
let code    = 0
op
let vsup[0] = v(vdd)
destroy all

* capacitance of every code
* The differential current (i(vp) - i(vn))/2 of a 1 V differential drive
* gives the capacitance across the tank, with each node's load to ground
* counted at half, as the tank sees it.
while code < 32
  let b4v = vsup*floor(code/16)
  let b3v = vsup*(floor(code/8) - 2*floor(code/16))
  let b2v = vsup*(floor(code/4) - 2*floor(code/8))
  let b1v = vsup*(floor(code/2) - 2*floor(code/4))
  let b0v = vsup*(code - 2*floor(code/2))
  alter vb4 dc = $&b4v
  alter vb3 dc = $&b3v
  alter vb2 dc = $&b2v
  alter vb1 dc = $&b1v
  alter vb0 dc = $&b0v
  ac lin 1 $&f0 $&f0
  let cap[$&code] = imag(-(i(vp) - i(vn))/2)/(2*pi*f0)
  destroy all
  let code = code + 1
end

* every code measured
let failed = 0
let code   = 0
while code < 32
  if cap[code] > 0
  else
    echo "error: no capacitance at code $&code"
    let failed = 1
  end
  let code = code + 1
end

* steps against their mean
* The worst step is named by its lower code, so code 15 is the step from
* 15 to 16.
if failed = 0
  let mean = (cap[31] - cap[0])/31
  if mean > 0
    let worst = 0
    let worst_code = -1
    let k = 0
    while k < 31
      let step = cap[k + 1] - cap[k]
      let error = abs(step - mean)/mean
      if error > worst | worst_code < 0
        let worst = error
        let worst_code = k
      end
      let k = k + 1
    end
    let lsb_ff   = mean*1e15
    let range_ff = (cap[31] - cap[0])*1e15
    let c0_ff    = cap[0]*1e15
    let c31_ff   = cap[31]*1e15
    echo "dnl_max_lsb = $&worst"
    echo "worst_code = $&worst_code"
    echo "lsb_ff = $&lsb_ff"
    echo "range_ff = $&range_ff"
    echo "c0_ff = $&c0_ff"
    echo "c31_ff = $&c31_ff"
  else
    echo "error: the capacitance does not rise with the code"
  end
end
.endc

.end
