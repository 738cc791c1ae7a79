tune_bias_ideal.sp
* ----------------------------------------------------------------------------
* tune_bias_ideal.sp    tap network with a known law for its deck
* ----------------------------------------------------------------------------

* The bench's netlist and measurement are appended to this deck. Each output
* is an ideal law behind a 100 kOhm resistor and 2 pF, so its noise is the
* resistor's alone, and the block draws a fixed 30 uA while en is high.
.param vdd    = 1.8
.param base   = 0.70
.param tslope = -1.85m
.param vslope = 0.02
.param vrefq  = 1e-7
.param vrefv  = 0.01
.temp 25

.subckt tune_bias vdd vss en tap3 tap2 tap1 tap0 park vref
Bon    on    vss  V = v(en, vss) > 0.5*v(vdd, vss) ? 1 : 0
Bbase  lawb  vss  V = v(on)*(base + tslope*(temper - 25) + vslope*(v(vdd, vss) - 1.8))
B3     law3  vss  V = v(lawb) + 0.72*v(on)
B2     law2  vss  V = v(lawb) + 0.48*v(on)
B1     law1  vss  V = v(lawb) + 0.24*v(on)
Bp     lawp  vss  V = v(lawb) + 0.12*v(on)
Bref   lawr  vss  V = v(on)*(0.45 + vrefq*(temper - 25)*(temper - 25) + vrefv*(v(vdd, vss) - 1.8))
R3     law3  tap3  100k
R2     law2  tap2  100k
R1     law1  tap1  100k
R0     lawb  tap0  100k
Rp     lawp  park  100k
Rr     lawr  vref  100k
C3     tap3  vss  2p
C2     tap2  vss  2p
C1     tap1  vss  2p
C0     tap0  vss  2p
Cp     park  vss  2p
Cr     vref  vss  2p
Gdd    vdd   vss  on  vss  30u
.ends

* supply, and en raised after 100 ns as the sequencer raises en_bias
* The dc value holds en high for the noise analysis.
vsupply  vdd  0  dc {vdd} ac 1
ven      en   0  dc {vdd} pwl(0 0 100n 0 110n {vdd})

xtaps vdd 0 en tap3 tap2 tap1 tap0 park vref tune_bias

* gate loads of the varactor feeds and the pump's reference input
ctap3  tap3  0  10f
ctap2  tap2  0  10f
ctap1  tap1  0  10f
ctap0  tap0  0  10f
cpark  park  0  10f
cvref  vref  0  10f
