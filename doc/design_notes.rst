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

**Dummy node pushed off vout by source mismatch.** Between pulses both pump
currents flow into the dummy node, so the follower that held it had to sink
their 2.5% difference and sat 45 mV above vout at tt. The switch sources then
charged to the wrong voltage at every steering edge, which gave 27 ps of
static offset at vout = 0.81 V. An error amplifier with a 2 pF integrator now
trims a ten-unit PMOS beside the UP source until the dummy carries no follower
current, so UP equals DN at vout's voltage. The dummy now stays within 3 mV of
vout from 0.5 to 1.1 V at every corner.

**Integrator fixed by an initial condition.** An .ic on the dummy node left
the new integrator's output undetermined at the start, and a scratch deck read
-110 ps at tt. No initial condition is set on the dummy, so the operating
point settles the amplifier.

**Icp·R1 low at ss after the fix.** With UP now equal to DN the delivered
charge fell to 10.9% below its design at ss. The DN reference diode was
narrowed from 7.5 to 7.1 um, which brought it to -5.8%.

**Skewed switch drivers set aside.** Gates with one strong and one weak pull
kept the DN switch source still, but their extra load put UP and DN 25 ps
apart and gave -17 to -23 ps of offset. The kit gates stay.

**Offset at ff above its target (open).** The DN steering gates cross near mid
rail, where neither NMOS switch conducts, so the DN switch source dips from
0.67 V to about 0.3 V at each edge. The offset is 17 to 19 ps at ff.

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

**Slow frequency tail after a vctrl step (open).** The 3.3 kOhm gate feeds run
into the bias divider with its 0.5 pF decoupling. The gate nodes recover in 1
to 2 ns, but 10 ns after a 0.2 V step the frequency still rose by about
0.5 MHz a nanosecond. Its effect on the loop has not been checked.

**Bench source resistor twice its value.** A res_high_po of W = 0.35 um and
L = 0.92 um, meant as 1 kOhm, measured 1.88 kOhm because its two heads alone
come to about 1 kOhm. The vctrl sources in the benches use W = 0.69 um and
L = 1.0 um, which measures 996 Ohm.

**Kvco above plan near 4.8 GHz (open).** The tuning sweep at tt reads
185 MHz/V near 4.8 GHz against the 145 MHz/V planned, 157 to 229 MHz/V
across the bank, and 90 to 130 MHz/V above 1.3 V. The band span near 4.8 GHz
is about 150 MHz over 0.5 to 1.3 V and the step a code 32.7 MHz. The tuning
gain is not yet held within ±10% over the used range.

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

**Kvco is not the planned one (open).** The filter was redesigned for the
131 MHz/V that the qvco bench first read over 0.47 to 1.33 V, with its vctrl
source resistor at twice its value. The tuning sweep and the loop bench's fit
both read about 185 MHz/V near 4.8 GHz, so at the nominal trim code 01 the
loop gain is about 1.28 times its design at tt. The filter and trim are to be
re-centred once the model gives bandwidth and margin over every band.

**Settled phase error past 50 ps.** The behavioural settling run first
settled at -51 ps at tt, flat to 0.1 ps over its last ten cycles. Two causes
were found. The pump's own static offset was 27 ps at vout = 0.81 V (see the
dummy node above), and the settling deck fed its behavioural feedback edge
straight into the detector's flop through 1 kOhm and 10 fF, which read as
about 19 ps more. The feedback edge now goes through the same kit driver as
the reference, and the run settles at -24 ps at tt.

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
