.. ----------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=======================
grillquad design notes
=======================

1 Design failures
=================

Each failure met while the blocks were designed is kept below with its cause
and its fix. Open failures say so. All were found on schematics.

1.1 Bias
--------

**Weak PMOS mirror.** The 4x mirror outputs went into triode and gave 72 uA
instead of 100 uA. A pfet_01v8 at L = 1 um needs about 1.3 V of gate drive at
25 uA in this kit. The mirrors were changed to pfet_01v8_lvt at L = 1 um.

**NMOS output gates.** Gating switches in series with the outputs had their
source near the consumer's diode at about 0.8 V, so body effect left too little
drive and the outputs stopped at 73 uA. The gates are now PMOS switches at the
mirror drains, driven from local inverters.

1.2 Output buffer
-----------------

**Tail in the first stage.** A tail mirrored from ibias under the self-biased
first inverter moved its trip point away from the next stage's and gave a
duty cycle of 32%. The tail was removed.

**Gain at ss (open).** At ss a 0.2 V peak input does not toggle the six-stage
chain at 4.8 GHz. With 0.4 V peak it gives 48% duty. The QVCO swing decides
whether this case arises in the loop.

**Overshoot at ff (open).** At ff the output reaches 2.0 V, past the 1.95 V
limit on any node, through the gate-drain capacitance of the last stage into
the 20 fF load.

1.3 Detector and pump
---------------------

**Model bin of a wide pfet.** A pfet_01v8 of W = 6 um, nf = 2 and L = 1 um
stops ngspice with a negative saturation velocity in its bin. It is drawn as
two instances of W = 3 um, nf = 1.

**Icp·R1 low at ss.** The first cut delivered 8.5% too little charge at ss and
5.4% at tt. The drain of the wide UP source follows vout across the small C2,
and that charge went to the dummy node. UP now has 73 units instead of 69 and
the DN diode is 7.5 um wide.

**Static offset of 29 ps.** The series pull-up of a nor2_1 turned the DN output
switch on late. A nor2_2 brought the offset to 8 ps at tt.

**Replica amplifier offset.** Unequal drain voltages in the L = 1 um load
mirrors gave 30 mV. L = 4 um brought it to 9 mV.

1.4 Quadrature VCO
------------------

**Varactor 900 times too large.** The kit's varactor symbol writes VM both as
the model's multiplier and as m, which squares it. Each varactor is drawn at
VM = 1 and repeated.

**Slow varactor gates.** With 100 kOhm gate feeds a vctrl step kicked the
coupled gates above the rail to 2.17 V and they took about 30 ns to recover,
which put a pole near the loop bandwidth into Kvco. The feeds are 3.3 kOhm from
an 18 kOhm divider with 0.5 pF of decoupling, and recover in 1 to 2 ns.

**Narrow tuning curve.** A single gate bias peaked the gain near 1.15 V and
spread it by about ±35%. Two varactor groups biased 0.6 V apart flatten it.

**Tank too fast and voltage-limited.** The first tank of 1.2 nH with 2.5 mA a
core ran at 6.5 GHz at code 0, and its nodes reached 1.83 V at tt. The coil is
2.4 nH with a fixed 0.16 pF MIM, and each core draws 1.75 mA.

**No headroom with regular PMOS.** A regular pfet_01v8 needs more than 1 V of
source-gate voltage, so a complementary core with a tail did not fit at 1.71 V.
Both cross pairs are LVT devices.

**Quadrature disturbed by a uic start.** A start from zero with uic left the
quadrature settling slowly from 110° to 92°, which corrupted the frequency
reads. Benches start from the operating point with an .ic kick on I.

**Bank switch nodes below ground (open).** When a bit turns off, its switch
nodes start at 0 V and dip to about -0.6 V until the 100 kOhm bias recharges
them. The cap_bank cell has no supply port for a pull-up, so the fix needs an
interface change.

**Kvco low at the ends (open).** Over 0.47 to 1.33 V the mean gain is 131 MHz/V
at tt against the 145 MHz/V planned, while the local gain at 4.8 GHz is near
180 MHz/V. The tuning curve is not yet held within ±10%.

**Reversed quadrature mode (open).** Kicked with Q 52 ps ahead of I, the
oscillator stays in the reversed mode at 4.625 GHz with 0.87 V amplitude, where
the wanted mode runs at 4.763 GHz with 0.96 V. A W2/W1 of 0.126 is too weak to
select one mode.

1.5 Divider
-----------

**CML tail without headroom.** A tail source left 0.14 V across itself at
1.8 V. The latches have no tail, their LVT clock devices are biased from the
ibias diode, and foot switches serve en.

**Latches stuck at the balanced point.** The clock devices were biased so high
that both conducted all cycle, and the latch loop gain was too low. The clock
devices are biased near class B and the loads are 2.0 kOhm.

**CMOS converter short of the rails.** A PMOS-input stage reached only 0.9 V,
and an NMOS pair with a tail stuck between 0.64 and 1.08 V at ss. Wide LVT
followers now drive a comparator with no tail and a PMOS mirror.

**Output half high in reset.** A sneak path through the converter held out at
0.3 to 0.46 V with en low. A PMOS switch cuts the converter at its supply.

**Nodes past the rails at ff (open).** At ff the latch outputs peak at 1.97 V
from clock feedthrough, and the TSPC dynamic nodes reach 2.09 V and -0.24 V.

1.6 Loop filter and loop
------------------------

**Varactor load on C3.** The two varactor cells put 0.89 pF (0.50 to 1.12 pF
over the control range) on vctrl, in parallel with the 0.41 pF planned for C3.
The third pole fell from 22.4 MHz to about 7 MHz and the margin collapsed. The
design script now takes the varactor load, and the filter was redesigned with
R3 = 7.04 kOhm, C3 = 0.10 pF, C1 = 43.3 pF and C2 = 0.26 pF.

**Kvco is not the planned one.** The mean gain over 0.47 to 1.33 V is
131 MHz/V, while the loop bench's fit at the 4.8 GHz point reads about
180 MHz/V. The loop runs at the nominal trim code 01, and the loop gain is
about 1.26 times the design value at tt until the tuning curve is flattened.

**Settled phase error past 50 ps.** The behavioural settling run settled at
-51 ps, flat to 0.1 ps over its last ten cycles. A cycle-level fit of the run
puts a static offset of about 48 ps in the detector and pump, because the
replica amplifier leaves the dummy node about 60 mV above vout in lock, so
charge is shared into vout at every switching event.

**Detector started with DN set.** At ff the operating point of the detector
came out with DN asserted, and a .nodeset on the flop outputs did not hold it
because the flops' inner latches kept the other state. The loop then slipped
cycles from the start. The benches now hold the detector's reset node low in
the operating point, so both flops start cleared, as after a power-on reset.

**Whole transistor loop too slow for CI.** The whole transistor deck runs at
about 40 ms of CPU a time point at tt, most of it in device evaluation, so a
settled phase step of 150 reference cycles at 50 points an oscillator cycle
(2.4×10^5 points) would take about 2.7 hours a corner. The loop bench uses
the two-run scheme instead: a settling run with the oscillator and divider
behavioural and fitted at the corner, and ten reference cycles of the whole
transistor deck started in lock.
