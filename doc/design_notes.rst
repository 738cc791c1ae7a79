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

The buffer takes one tank's clock through two resistor-loaded, AC-coupled NMOS
gain stages to a self-biased limiting inverter and one driver into the PHY's
20 fF (xschem/outbuf.sch). The gain stages are LVT NMOS of 7 and 20 um on 3.0
and 1.3 kOhm, the limiting stage 36 um PMOS over 18 um LVT NMOS, and the
driver 24 um PMOS over 9 um LVT NMOS. A large resistor holds each gate at its
own stage's output level, so a threshold mismatch moves only the stage's bias
and gain, and the next coupling capacitor stops it. The inn side ends at stage
two, which loads one_n much as its twin loads one_p, so that inp and inn see
nearly the same capacitance. The first three notes below concern the first
cut, the six-inverter chain that this design replaced.

**Tail in the first stage.** A tail mirrored from ibias under the self-biased
first inverter moved its trip point away from the next stage's and gave a
duty cycle of 32%. The tail was removed.

**Gain at ss.** At ss a 0.2 V peak input did not toggle the six-stage
chain at 4.8 GHz. With 0.4 V peak it gives 48% duty. The smallest peak input
that gives ten full-swing output cycles in ten input cycles is 0.24 V at ss,
0.10 V at tt and 0.02 V or less at ff (steps of 0.02 V from 0.02 V, scratch
deck at 4.8 GHz, schematic). Matching the 3:1 ratio of the fourth and fifth
stages to the first left it at 0.24 V at ss, and halving the cross latch as
well gave 0.22 V, so neither was kept. LVT PMOS has no 0.15 um channel in
this kit. Every NMOS of the chain is now an LVT device, and the NMOS of the
first three stages is 2.5 um wide. The chain then toggles in every case of the
outbuf bench at ss, with a duty cycle of 44.8 to 52.1% at ss, 50.2 to 50.6% at
tt and 49.6 to 49.8% at ff (outbuf bench, schematic). The input capacitance
rose from 8.34 to 9.08 fF at tt and the current of one buffer from 2.67 to
2.93 mA, which shifts the tanks by about 0.08%. The variants that were not
kept are listed in the table below (scratch copy of the outbuf bench at ss,
schematic).

=====================================================  ===========================
Variant                                                Result at ss
=====================================================  ===========================
LVT NMOS in the first three stages only                duty 29.0%, high 1.45 V
LVT NMOS in every stage, all at their old widths       duty 34.8% at 5.3 GHz
as above with the cross latch halved                   duty 39.6% at 5.3 GHz
LVT, 1.5 um NMOS in the first three or in stages 2, 3  no toggle at 4.4 GHz
LVT, 2.5 um NMOS in stages 2 and 3 only                no toggle at 4.4 GHz
LVT, 2.5 um NMOS, first PMOS 5.5 um                    duty 63% at 5.3 GHz
LVT, 2.5 um NMOS, 0.1 pF coupling capacitors           duty 40.9% at 5.3 GHz
=====================================================  ===========================

**Unloaded dummy over 1.95 V.** The dummy inverter that balances the latch
load drove nothing, so the gate-drain capacitance of its input edge lifted its
output to 1.950 V at tt and 2.04 V at ff. A 10 fF MIM capacitor now loads it,
and the highest node at tt is 1.938 V (outbuf bench, schematic), for 0.11 mA
more a buffer.

**Skew of the first cut.** On 30 mismatch samples at tt the first cut's pair
skewed 0.86 ps sigma at 5.5 mA for both buffers, and larger devices bought
matching only at the cost that Pelgrom's law predicts, near 3.5 ps^2 mA
(design-review R37). The chain was replaced by the design above, and the
buffer pair bench (benches/outbuf_pair.sp) now measures each option. It drives
both buffers from an ideal quadrature source through 100 Ohm a side and prints
the skew of Q less I less a quarter period, for rising and falling edges
apart, averaged over eight cycles from cycle 54, at 0.45 V and at 0.2 V a side.

**CML pairs with a self-biased converter (rejected).** Two tail-fed LVT pairs
with poly loads, each gate fed back from its own drain through 30 kOhm and
divided to 1.15 V against 90 kOhm, drove a pair of self-biased inverters of
8 and 4 um into the driver. The pair skewed 1.33 ps sigma on rising and
1.11 ps on falling edges at 4.7 to 5.8 mA for both. A 5 mV shift in series
with one gate of the Q buffer moved its edges by 0.03 ps at the input pair,
0.12 ps at the second pair and 0.40 ps at the converter (scratch copy of the
pair bench, tt, schematic). The pairs deliver only 0.27 V a side to the
converter, whose self-biased trip point then turns a threshold mismatch into
delay at the slow slope of that swing. The dividers added an offset of their
own, because a 0.7% ratio mismatch of the xhigh_po resistors moves each gate
by about 8 mV. Without the dividers, and with a 920 Ohm second load and a
16 and 8 um converter, the same topology still skewed near 0.6 to 1 ps
sigma on five to eight samples (scratch copies), so it was set aside.

**Cross latch with self-biased converters.** In the CML option a cross latch
of a quarter of the converter between the two converter outputs made a slow
relaxation oscillator with their bias resistors at 0.2 V a side, and the
output average wandered from 0.40 to 1.29 V over 20 ns (scratch deck, tt).
The latch was removed there, and the chosen design has none.

**Current of the resistor-loaded chain.** The resistor-loaded chain with
both sides carried to a limiting stage of 28 and 14 um, a weak cross latch
and a driver with its dummy matched to 0.21 ps sigma on rising and 0.25 ps
on falling edges, but drew 8.64 mA for both buffers against the 7.0 mA of
architecture.md table 4. Its second stage alone takes about 1 mA a side. The
inn side now ends at stage two, and the limiting stage, latch and dummy of
that side are gone, for 6.55 mA. Its skew rose to 0.34 ps sigma, because the
latch had averaged the two sides' mismatch. Shrinking the second stage and
the limiting stage instead, to keep both sides within the budget, gave
0.34 to 0.36 ps on rising and 0.32 to 0.46 ps on falling edges at 6.7 to
7.3 mA (scratch copies, 10 and 26 samples), so the one-sided chain was kept.
With a 5 mV shift in series with one gate of the Q buffer of the two-sided
chain, its edges moved 0.09 and 0.06 ps at the first stage, 0.09 and 0.11 ps
at the second, 0.18 and 0.13 ps at the limiting stage and 0.14 and 0.16 ps at
the driver (rising and falling, scratch copy of the pair bench, tt), so no
single stage carries the skew. A limiting stage of half the width on the inn
side with the latch back, and a second stage of 16 um on 1.6 kOhm, gave 0.36
and 0.31 ps at 6.76 mA (scratch copy, 14 samples), worse than the one-sided
chain on the same samples.

**Current moved to the edge-setting stages.** The inn side's second stage
drives nothing, so its load went from 1.3 to 3.5 kOhm, and the current saved
widened the limiting stage from 28 and 14 um to 36 and 18 um and the driver
from 16 and 6 um to 24 and 9 um. Both buffers then draw 6.2 mA. On the same 16
scratch samples the skew sigma fell from 0.26 to 0.25 ps on rising and from
0.25 to 0.22 ps on falling edges. The lighter load on one_n leaves inn with a
little less capacitance than inp, 9.35 against 9.36 fF at tt (scratch deck,
differential drive at 4.8 GHz), alike in the I and Q buffers.

**Wider loads made the skew worse (open).** A 1% change in one load resistor
of the Q buffer moved its edges by 0.20 ps at the first load and 0.20 ps at
the second (scratch copy of the pair bench, tt), and the kit gives those
resistors 0.27% and 0.48% sigma with their heads. Loads and gate resistors of
twice the width and length, at the same value, raised the skew sigma to 0.37
and 0.29 ps on the same 16 scratch samples instead of lowering it. In the
widened design the second load alone at twice the width left the skew at
0.25 and 0.21 ps, and the first loads alone raised it from 0.25 to 0.29 ps on
rising edges (16 scratch samples each). The cause, perhaps the resistors'
larger capacitance at the gain stages, is not found, and the loads stay at
their width. A limiting stage of 48 and 24 um with a driver of 32 and 12 um
took 6.8 mA for 0.24 and 0.20 ps on the same samples, too little for the
current, and a second stage of 30 um gave nothing.

The options are listed in the table below (buffer pair bench at tt, 30
mismatch samples, schematic, unless a scratch copy is named).

==========================================  ==========  ==========  ==========  ==============================
Option                                      Rising      Falling     Both        Run
                                            sigma, ps   sigma, ps   mA
==========================================  ==========  ==========  ==========  ==============================
first cut, six inverters (R37)              0.86                    5.5         design-review R37
CML pairs, gate dividers, 8/4 converter     1.33        1.11        4.7-5.8     build/runs/pair_b_tt30
two-sided chain with latch and dummy        0.21        0.25        8.64        build/runs/pair_a_tt30
two-sided, smaller second and limiting      0.36        0.32        7.31        scratch, 10 samples
as above, smaller still                     0.34        0.46        6.68        scratch, 26 samples
one-sided chain                             0.34        0.33        6.52-6.55   build/runs/pair_final_tt30
as above, wider limiting stage and driver   0.33        0.31        6.09-6.11   build/runs/pair_final2_tt30
==========================================  ==========  ==========  ==========  ==============================

The last row is the design. At 0.2 V a side it skewed 0.27 ps sigma on
rising and 0.25 ps on falling edges at tt. It was run at ss and ff on 10
samples each, as the table below shows (buffer pair bench, schematic).

======  ==========  ==========  ==========  ==========  ========  ==============================
Corner  Rising      Falling     Rising,     Falling,    Both      Run
        sigma, ps   sigma, ps   0.2 V       0.2 V       mA
======  ==========  ==========  ==========  ==========  ========  ==============================
tt      0.33        0.31        0.27        0.25        6.10      build/runs/pair_final2_tt30
ss      0.45        0.36        0.34        0.37        5.16      build/runs/pair_final2_ss10
ff      0.27        0.26        0.21        0.19        7.38      build/runs/pair_final2_ff10
======  ==========  ==========  ==========  ==========  ========  ==============================

The design misses the 0.3 ps aim at tt by 0.03 ps on rising and 0.01 ps on
falling edges, and at ss reads 0.45 ps on rising edges. A sigma from 30
samples is itself uncertain by about 13%, and one from 10 samples by about
24%.

The outbuf bench gives the figures below for the design (schematic). Its
current is that of one buffer in its worst case, and its input capacitance
is that of inp with a differential drive at 4.8 GHz, against 9.08 fF for the
first cut.

==============  =========  =========  ===========  =========  ========  ======  ==============
Corner          Low, V     High, V    Duty, %      Delay, ps  One, mA   Cin fF  Nodes, V
==============  =========  =========  ===========  =========  ========  ======  ==============
tt              -0.054     1.909      44.4-53.0    124        3.08      9.39    -0.055 to 1.921
ss              -0.047     1.801      45.8-53.2    147        2.51      8.96    -0.052 to 1.826
ff              -0.050     2.002      45.2-53.4    95         3.78      9.77    -0.052 to 2.010
tt, -40 C       -0.062     1.926      43.0-53.2    124        3.02      9.57    -0.065 to 1.938
ss, -40 C       -0.086     1.845      40.5-52.9    154        2.49      9.34    -0.093 to 1.871
==============  =========  =========  ===========  =========  ========  ======  ==============

The runs are build/runs/outbuf_final2_tt, _ss and _ff, the cold cases inside
the first two. At -40 C both outputs pass 10% and 90% of vdd in every case
down to 0.2 V a side, at tt and at ss (row outbuf_cold_levels).

**Bias settles over 80 cycles (open).** The gate resistors of 31 to 129 kOhm
with coupling capacitors of 0.13 to 0.39 pF settle in 6 to 17 ns, so the
outbuf bench's short cases of 12 cycles read the duty before the bias
settles. They read 44.4 to 44.8% at tt where the 84-cycle case reads 53.0%.
The skew moves far less, by at most 0.074 ps between cycles 40 and 54 on the
pair bench (settle_ps at tt).

**Overshoot at ff (open).** At ff the output reaches 2.01 V, past the 1.95 V
limit on any node, through the gate-drain capacitance of the driver's fast
input edge. The same coupling takes the output 0.06 V below vss at all three
corners. With the present design the highest node is an output at every
corner, 1.921 V at tt, 1.826 V at ss and 2.010 V at ff, and the lowest node
reads -0.055 V at tt, -0.052 V at ss and -0.052 V at ff (outbuf bench,
schematic). The first cut's six-inverter chain read 2.004 V at ff, and this
design's driver of 16 and 6 um read 1.998 V.

**Gate resistors on the driver (not kept).** A res_high_po of 2.85 by 7 um
(0.94 kOhm at tt) into the driver's PMOS gate and one of 2.85 by 13 um
(1.6 kOhm) into its NMOS gate slowed the driver's input edges, so that less
of each edge passes through the gate-drain capacitance to the output. The
NMOS side takes the larger resistor, because the PMOS resistor alone
shortens the high time. At ff an ideal 1 kOhm on the PMOS gate alone moved
the duty cycle from 45.2 to 53.4% down to 34.0 to 42.7% (scratch copy of the
outbuf bench). The
highest node at ff fell from 2.010 to 1.960 V and the lowest from -0.052 to
-0.037 V, and every level held, down to ss at -40 °C. On the pair bench's
fixed 30 samples at tt the skew sigma went from 0.33 to 0.28 ps on rising
edges but from 0.31 to 0.34 ps on falling edges (against
build/runs/pair_final2_tt30), at 6.07 to 6.11 mA for both
buffers. Resistors of 2.85 by 9 and by 15 um read 1.952 V at ff, and at ss
the bench lost an edge in one of its cases and the cold levels failed. The
resistor that brings ff under 1.95 V thus stops the chain at ss, because
the resistors are high and the devices slow at that corner. The falling
skew rose, and the row is still missed at ff, so the change is not in the
product.

The table below gives the outbuf bench for this attempt (schematic). The
runs are build/runs/outbuf_rgate_tt, _ss and _ff for the resistors of 7 and
13 um, and build/runs/outbuf_rgate2_ss and _ff for those of 9 and 15 um.
The pair run is build/runs/pair_rgate_tt30.

================  =========  =========  ===========  =========  ========  ===========  ===========
Case              Low, V     High, V    Duty, %      Delay, ps  One, mA   Node high V  Node low V
================  =========  =========  ===========  =========  ========  ===========  ===========
tt, 7 and 13 um   -0.035     1.836      40.6-51.0    143        3.04      1.864        -0.038
ss, 7 and 13 um   -0.023     1.714      42.5-51.8    169        2.46      1.765        -0.034
ff, 7 and 13 um   -0.035     1.953      42.6-51.1    112        3.81      1.960        -0.037
ss, 9 and 15 um   no edge                                                                         
ff, 9 and 15 um   -0.034     1.943      41.4-50.1    116        3.80      1.952        -0.035
================  =========  =========  ===========  =========  ========  ===========  ===========

**Dip below vss in any driven node (open).** A kit inverter of a 2 um PMOS and
a 1 um NMOS into 5 fF at ff dips to -98 mV with 20 ps input edges, -20 mV
with 100 ps, -3.4 mV with 500 ps and -0.7 mV with 2 ns (scratch deck,
schematic). While its NMOS holds the output low, the falling input pulls the
output below vss through the gate-drain capacitance, at any edge rate. A node
pulled to vss by a switch therefore stays at or above 0 V only when its local
ground sits above vss, which costs static current or speed at ss, so the
buffer's and the divider's lowest nodes stay below 0 V.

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

**Reference that followed vdd.** The replica loop held vdd/4 from a divider of
four high-poly units across four filter units, so Icp·R1 followed vdd and
fell 9.8% at ff, 105 °C and 1.71 V (section 1.9). The divider is gone. The
amplifier now takes the port vref, 0.450 V from the tune_bias leaf, which
follows neither vdd nor temperature, still across four units of the filter's
R1, so Icp·R1 follows neither the resistor corner nor mobility. Hold parked
vout at the divider's vdd/2 through a transmission gate. The same gate now
parks it at the port park, the tune_bias tap at the centre of the used
range. The pump's ports are vdd vss up upb dn dnb irep trim1 trim0 hold park
vref vout, its current at tt fell from 0.331 to 0.310 mA with the divider,
and Icp at tt and the trim are unchanged. Until the tune_bias leaf is in,
the pump, closing and blocks decks drive vref from an ideal 0.450 V and park
from an ideal 0.9 V. The pump bench reads where hold parks vout from an
operating point with hold high (pump.hold_park_v), and the mismatch at 0.5
and 1.3 V as well as at 0.9 V.

The table below gives the error of Icp·R1 and the UP less DN mismatch at
vout = 0.9, 0.5 and 1.3 V before and after the change (detector and pump
bench, schematic). The runs are build/runs/pump_before_CASE and
build/runs/pump_vref_CASE, where CASE is tt, ss, ff, tt_hotlow and ff_hotlow,
the last two at 105 °C and 1.71 V.

==================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Case                Icp·R1 %     Icp·R1 %     0.9 V %      0.9 V %      0.5 V %      0.5 V %      1.3 V %      1.3 V %
                    before       after        before       after        before       after        before       after
==================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
tt                  -0.62        -0.62        1.20         1.20         2.68         2.68         5.96         5.96
ss                  -6.07        -1.41        -0.39        -0.46        1.51         1.74         -0.03        -1.85
ff                  +4.70        -0.21        5.10         5.08         6.18         5.99         1.07         1.65
tt, 105 °C, 1.71 V  -8.40        -3.84        0.29         0.24         3.00         3.29         -1.28        -3.66
ff, 105 °C, 1.71 V  -9.77        -5.33        0.78         0.68         4.12         4.65         -5.99        -8.87
==================  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

Hold parks vout at 0.9 V, the park source, in every case after the
change. Every row of the pump bench is met in every case, so the rows
pump_icp_r1_hot_low and pump_mismatch_hot_low now run the pump at 105 °C and
1.71 V at tt and ff, and pump_mismatch_low and pump_mismatch_high hold the
mismatch at 0.5 and 1.3 V within ±10% at the CI corners. The closing bench
at tt reads a settled phase error of 11.8 ps and the right correction sign
(build/runs/closing_vref_tt), as it did before the change, since vdd/4 is
0.450 V at tt.

**Icp·R1 falls as the chip warms (open).** With vref fixed, Icp·R1 still
moves from +1.45% at -40 °C to -0.62% at 25 °C and -3.47% at 105 °C at tt and
1.8 V (build/runs/pump_vref_tt_cold, pump_vref_tt and pump_vref_tt_hot). The
DC terms do not cause it. In an operating point with DN held on, the DN
current times R1 rises only 0.3% from 25 to 105 °C, and the replica amplifier
holds vsense 5.2 mV below vref at 25 °C and 7.1 mV below at 105 °C, 0.4% of
the change. The charge per pulse does. The bench's Icp, the charge of 200 ps
more pulse width, is 0.935, 0.910 and 0.880 of the DC source current at -40,
25 and 105 °C. During a pulse vout ramps at about 0.5 V/ns into C2, and the
source node follows it through its switch, which works in triode at these
gate levels. The charge that the source node's capacitance takes on the
ramp goes to the dummy when the pulse ends. With 20 pF on vin, so that vout
stays still, the same runs read 1.006 to 1.001 of the DC current from -40
to 105 °C, so the loss is that of the ramp (scratch copies of the pump deck,
cycles 1 to 4, tt, schematic).

The options tried on those scratch copies are listed in the table below as
the ratio of the UP pulse current to the DC source current at 25 and 105 °C,
against 0.910 and 0.878 for the design.

==================================================  =========  =========  ==================================
Option                                              25 °C      105 °C     Result
==================================================  =========  =========  ==================================
25 fF more on each source node                      0.883      0.842      loss grows with the capacitance
30 fF more on vout                                  0.901      0.870      the vout share does not follow
                                                                          temperature
dummy capacitor tripled                             0.912      0.880      no change
switches of twice the width                         0.903      0.865      no change
high-threshold PMOS switches                        0.933      0.903      same slope
UP source of 54 um at L = 0.5 um                    0.927      0.901      slope 2.6%, trim moves
both sources at L = 0.5 um                          0.933      0.909      DC current now falls 4% with
                                                                          temperature
driver rails ideal, 0.25 V inside each supply       0.955      0.938      slope halved at 0.9 V, but the
                                                                          static offset reaches 46 to
                                                                          53 ps at ss and the 1.3 V
                                                                          mismatch -14.6% at ff, 105 °C
                                                                          and 1.71 V
driver rails from LVT diodes                        0.998      0.966      DN fails at -40 °C, rails move
                                                                          0.1 V over temperature
cascodes, ideal biases at vdd - 1.25 V and 1.3 V    0.956      0.941      whole bench +1.7% at tt but
                                                                          -4.4% at ff, 105 °C and 1.71 V,
                                                                          and -13.8% mismatch at 1.3 V
                                                                          there
==================================================  =========  =========  ==================================

Only the changes that keep the source nodes from following vout cut the
slope. Drivers whose low rail (UP side) and high rail (DN side) sit 0.25 V
inside the supplies halve it at 0.9 V, but on the whole pump bench the span
from tt to ff at 105 °C and 1.71 V stays near 4.8%, and the switches' later
edges move the static offset and the mismatch at 1.3 V out of their rows.
Such drivers would also need rails that sink the gates' switching charge,
about 8 uA on average, and hold their level over temperature and vdd, which
diodes do not. With cascodes between the sources and the switches on ideal
biases, Icp·R1 moved only from +1.7% at tt to -1.0% at 105 °C and 1.71 V, but
at ff there it read -4.4%, and the UP cascode left too little headroom at
vout = 1.3 V. The slope therefore stays, and every case above meets ±8%, with
2.7% to spare at ff, 105 °C and 1.71 V.

**Trim amplifier out of range at the top of the used range.** With the
reference across five units the mismatch at vout = 1.3 V read 13.0% at tt,
against 5.9% with four. The error amplifier that trims UP works the upper
range with its n pair M39 and M40, whose L = 4 um loads M41 and M42 drop
1.23 V at 1.5 uA, so eload sat at 0.57 V. Above about 1.25 V the pair's tail
rose to eload and close to upctrl (tail 0.568 V, eload 0.573 V and upctrl
0.618 V at vout = 1.3 V), the pair left saturation and the trim lost its
gain. In a DC operating point with both currents steered into the dummy,
upctrl then stuck low and the trim device gave 28.9 uA against 15.7 uA at
0.9 V. UP then exceeded DN by 10.3 uA, which the follower, itself near the
end of its range, could not sink, and the dummy sat 155 mV above vout. During
a pulse the extra UP current reaches vout. With four units the trim device
gave 12.5 uA too much against 13.2 uA with five, so about the same fault
took a larger share of the smaller Icp (scratch DC and transient copies of
the pump deck, tt, schematic).

M41 and M42 are now LVT devices of the same size, so eload sits near
1.08 V, and the trim device M37 is LVT as well, so upctrl sits near 1.15 V,
clear of the pair's tail and close to eload, where both loads see about the
same drain voltage. Icp, the trim range and the UP source are unchanged. In
the same DC operating point the dummy now stays within 0.3 to 4.8 mV of vout
from 0.5 to 1.4 V at tt and at ss (105 °C, 1.71 V). The largest, 4.7 mV above
vout, is at 0.5 V, where the p pair works.

The options tried on scratch copies are listed in the table below as the
mismatch at vout = 1.3 V at tt and at ff, 105 °C and 1.71 V, and the DC
offset of the dummy from vout at 1.3 and 1.4 V at tt.

=============================================  =========  ==========  ===========  ===========
Option                                         tt %       ff, 105 °C  dummy 1.3 V  dummy 1.4 V
                                                          1.71 V %    mV           mV
=============================================  =========  ==========  ===========  ===========
design before                                  13.05      3.41        +155         +173
LVT loads M41 and M42                          1.15       -3.01       -10.4        -57.1
LVT loads M41, M42 and follower M28, M29       -2.62      -5.64       -7.3         -27.9
LVT loads M41, M42 and trim device M37         1.70       -1.81       +0.6         +0.5
=============================================  =========  ==========  ===========  ===========

The error amplifier's loads alone leave upctrl near 0.64 V, which meets the
tail of M40 again from about 1.35 V, and LVT follower loads give the follower a
systematic offset of their own, so the last option is the design.

The table below gives the error of Icp·R1, the mismatch at 0.9, 0.5 and
1.3 V and the static offset at 0.81 V before and after the change (detector
and pump bench, schematic). The runs are build/runs/pump_base_CORNER and
build/runs/pump_lvt_CORNER, where CORNER is tt, ss and ff, and the runs at
tt and ff hold the case at 105 °C and 1.71 V in their own folders.

==================  ========  ========  ========  ========  ========  ========  ========  ========  ==========  ==========
Case                Icp·R1 %  Icp·R1 %  0.9 V %   0.9 V %   0.5 V %   0.5 V %   1.3 V %   1.3 V %   offset ps   offset ps
                    before    after     before    after     before    after     before    after     before      after
==================  ========  ========  ========  ========  ========  ========  ========  ========  ==========  ==========
tt                  0.02      0.04      1.51      1.42      1.58      2.02      13.05     1.61      11.24       11.94
ss                  -0.99     -0.91     -0.20     -0.18     0.88      1.34      6.02      -0.41     9.96        10.92
ff                  -0.25     -0.31     4.83      4.58      5.31      5.79      4.06      2.71      19.14       19.66
tt, 105 °C, 1.71 V  -3.27     -3.16     0.40      0.40      2.20      2.89      6.67      -0.83     9.53        10.72
ff, 105 °C, 1.71 V  -4.05     -3.92     1.09      1.04      2.77      4.67      3.41      -2.15     14.31       15.77
==================  ========  ========  ========  ========  ========  ========  ========  ========  ==========  ==========

Every row of the pump bench is met in every case after the change. The
static offset at 0.6 and 1.1 V stays within 7.7 to 19.1 ps.

The blocks bench at tt gives the loop rows with the pump before and after
the change in the table below (build/runs/blocks_base_tt and
build/runs/blocks_lvt_tt, model on schematic block runs). The highest
output at which both pump currents stay within 10% of their value at mid
rail rose from 1.28 to 1.67 V, and the loop rows hold.

==============================  ==========  ==========
Figure                          before      after
==============================  ==========  ==========
least bandwidth, MHz            2.562       2.563
greatest bandwidth, MHz         3.012       3.013
least phase margin, deg         64.06       64.06
reference spur, dBc             -78.1       -79.4
lock time, us                   21.38       21.38
random jitter, ps               0.937       0.936
pump output top, V              1.285       1.665
==============================  ==========  ==========

The jitter is the blocks bench's estimate from the ISF and .noise.
The closing bench at tt reads a settled phase error of 12.3 ps and the
right correction sign with the changed pump (build/runs/closing_lvt_tt).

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
spread it by about ±35%. Two varactor groups biased 0.6 V apart flatten it,
and four groups 0.24 V apart now widen the flat part (section 1.16).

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

**Varactor bias followed vdd.** The two varactor bias taps were 0.72 and 0.39
of vdd from a resistor divider, so at a fixed code and vctrl the oscillator
moved 21 MHz over 1.71 to 1.89 V and 58 MHz from -40 to 105 °C. With the taps
held at 1.296 and 0.702 V by ideal sources (scratch run, schematic, tt,
code 14, vctrl 0.9 V) the tank alone reads 4850.7 MHz at -40 °C, 4815.4 MHz at
25 °C and 4795.3 MHz at 105 °C. It falls 55 MHz and bows, 35 MHz over the
cold half and 20 MHz over the hot half. Raising the high or the low tap by
50 mV lowers the frequency by 6.1 or 4.2 MHz, so both taps falling about
1.85 mV/K cancel the straight part. The taps now come from a stack inside the
varactor cell. A reference of 10 uA, vdd less one Vsg across 120 kOhm, is
mirrored eight times into a PMOS LVT diode, with its body at its source, on
two vertical PNPs. The low tap is the PNPs' Veb at 0.78 V and falls 1.55 mV/K,
the high tap is Veb plus the Vsg at 1.34 V and falls 2.6 mV/K, and a diode
rather than a divider drives each. The cell draws 90 uA where the divider drew
100 uA. The stack has since left the cell, and four groups take their taps
from the tune_bias leaf (section 1.16).

**Rubber diode for the high tap (rejected).** A PNP Veb multiplier fed by a
resistor from vdd moved its output 67 mV between 1.71 and 1.89 V at -40 °C
(DC, tt), about 8 MHz. The PNP's low current gain lets its base current load
the divider, so the multiplier is not stiff.

**Resistor feed of the stack (rejected).** Fed through a resistor from vdd,
the stack had only 0.19 V across the resistor at -40 °C and 1.71 V, and its
high tap moved 43 mV over the supply at 32 °C (DC, tt). The mirrored
reference moves it 27 mV.

**NMOS diode in the stack (rejected).** An LVT NMOS diode above the PNPs has
its source 0.75 V above its body, and the body effect raised its Vgs to
0.70 V at W = 40 um and L = 0.5 um (DC, tt), wider than the groups should be
spaced. The PMOS takes its body at its source.

**Taps 0.6 V apart left a dip in the gain.** With the taps 0.63 V apart the
tuning gain fell to 141 MHz/V between 0.9 and 1.05 V against 173 to 186 MHz/V
on either side (scratch step sweep, which lags as described below, tt,
code 15), and no range around the search voltage held 10%. With ideal taps the same sweep found the dip at
0.6 V apart (182 against 199 to 216 MHz/V) and none at 0.55 V, where the gain
held 205 to 232 MHz/V from 0.6 to 1.3 V. The taps are 0.56 V apart, and
Kvco near 4.8 GHz is about 195 MHz/V.

**Stepped tuning curve lagged its settings.** Stepping vctrl 0.15 V every 2 ns
read 4752 MHz at 0.9 V where a run started there reads 4774 MHz (tt, code 14),
because the gate feeds and the bias nodes lag a step by several ns. This is
the slow tail noted above, and the new bias has not removed it. The drift
bench takes each point of its tuning curve as a run from its operating point.

**Switch nodes held a code change for tens of ns.** After its band landing
changed the code, the drift bench's first sweep read up to 50 MHz low at the
same code and vctrl, because a bit that turns off keeps its switch nodes near
ground until the 100 kOhm bias recharges them. Every measured run of the
bench starts from its operating point.

**Drift margin near zero.** The drift bench's margin is the nearer
reach of the usable range from the search voltage, less the 35 MHz landing
and the widest spread of the four ends and the 25 °C point. Two settings of
the stack were run at tt (drift bench, schematic), and the second is the
design. The first, 60 uA through a W = 12 um PMOS on four PNPs (taps 1.30
and 0.75 V), read 32.8 MHz between the ends and 33.8 MHz with the 25 °C
point, hot above cold, with a usable range of 0.45 to 1.2 V reaching 86.8 MHz
down and 58.6 MHz up, so the margin was -10.2 MHz. The range stops at 1.2 V
because the gain above falls to 151 MHz/V. The second, 80 uA through a
W = 14 um PMOS on two PNPs (taps 1.34 and 0.78 V), falls less steeply and sits
higher. It reads 20.3 MHz between the ends and 26.2 MHz with 25 °C, the same
range reaching 83.4 MHz down and 61.4 MHz up, and a margin of 0.2 MHz. The
oscillator is lowest at 25 °C, because the tank's drift bows and the bias
falls in a straight line, and the hot end still sits 26 MHz above it. With
the second setting the margin is 6.3 MHz at ss, where the ends spread
8.8 MHz and 15.8 MHz with 25 °C and the range of 0.405 to 1.155 V reaches
82.2 MHz down and 57.1 MHz up. At ff it is -8.7 MHz. The ends spread
28.0 MHz and 33.7 MHz with 25 °C, again hot above cold, and a gain of
230 MHz/V from 0.945 to 1.095 V holds the usable range to 0.645 to 1.245 V,
60.0 MHz down and 67.1 MHz up. The stack still falls too steeply for the fast
corner, and a smaller slope of its Vsg is the next step.

**Stack fell too steeply for the fast corner.** The Vsg of the W = 14 um
diode fell 1.0 mV/K, so the high tap fell 2.56 mV/K, and the two taps raised
the oscillator by 62 to 65 MHz from -40 to 105 °C at every corner (DC scratch
run, schematic, with the tap sensitivities above). The tank and cores fall by
about 38 MHz at ff, 46 MHz at tt and 60 MHz at ss, so no one slope suits all
three, and about 20 MHz less rise balances them. A second stack was tried
with the diode at W = 4 um, near the current density where its Vsg of 0.80 V
barely moves with temperature, and a divider of 7.2 and 17.5 kOhm across it
putting the high tap 0.71 of the Vsg, 0.566 V, above the low tap. Four PNPs
in place of two held the low tap at 0.77 V, with a 1:12 mirror. The high tap
then fell 1.44 mV/K, which took 19 to 20 MHz off the rise at each corner
(same DC run). The reference still follows vdd, and the denser diode turned
that into about 9.5 MHz of supply pushing at -40 °C and 6.8 MHz at 105 °C
against 4.0 MHz before. The cell drew 110 uA at tt where it drew 82 uA.

The drift bench read the following at each corner with that stack (drift
bench, schematic, the bench unchanged). With the stack kept the margin is
-8.7 MHz at ff, 0.2 MHz at tt and 6.3 MHz at ss. The trial met it at ff only.

======  ====  ========  ===========  ===========  =========  ==============  =========
corner  code  search V  temperature  supply       span       usable range V  margin
                        drift MHz    drift MHz    MHz                        MHz
======  ====  ========  ===========  ===========  =========  ==============  =========
ff      18    0.945     2.3          9.8          21.4       0.495 to 1.395  28.9
tt      13    0.9       11.0         9.9          17.3       0.6 to 1.05     -19.2
ss      8     0.855     6.2          10.8         13.3       0.405 to 1.005  -16.1
======  ====  ========  ===========  ===========  =========  ==============  =========

The spread fell at every corner, but the usable range shrank at tt and ss.
At tt it went from 0.45 to 1.2 V to 0.6 to 1.05 V. The segment from 0.9 to
1.05 V read 221 MHz/V against a mean of 198 MHz/V over 0.45 to 1.2 V, 11.6%
above it, where the kept stack reads 9.9%. Over the old range the margin
would have been 10.0 MHz. The taps were 0.566 V apart at tt and 25 °C, and
are 0.578 V apart in the kept stack (same DC run), while 0.63 V left a dip in that segment, so the
flattest spacing likely lies between 0.58 and 0.63 V. The next step is a
divider ratio near 0.76 for about 0.60 V, checked by the tuning sweep alone before
the whole drift bench.
At ss the range ends at 1.005 V, where it ended at 1.155 V before, because
the gain falls to 172 MHz/V from 1.005 to 1.155 V against a mean near
200 MHz/V below. This stack was not kept, because it missed the margin at two
corners where the stack before missed it at one, and doubled the supply
pushing. The cell stays at the W = 14 um diode over two PNPs, and drift_margin
stays open at ff. With the output buffer's 0.75 fF more input load the tt
margin then read -0.2 MHz (drift bench, tt), so it is open there too. Those
runs counted before the order settled, as the note below describes. With the
wanted-order start the same stack meets the margin at every corner, 7.0 MHz
at tt, 9.4 MHz at ss and 1.1 MHz at ff (drift bench, schematic).

**Bank switch nodes below ground while on (open).** The switch nodes of a bit
that is on sit near ground and ripple with the tank current through the
switch, down to -22 mV at tt, -33 mV at ss and -18 mV at ff (drift bench,
schematic), below the 0 V floor of the node range. The cap_bank cell has no
port from which to hold them above ground.

**Drift bench stalled on a large start kick.** Starting with 0.8 V across the
tank in place of 0.2 V took five CPU minutes for the first nanosecond, so the
bench keeps the 0.2 V kick of the other benches.

**Start from rest left to the growth rates.** A noiseless deck never leaves the
balanced point, so the start was run with a seeded Gaussian current of 1.5 uA
rms in 25 ps steps on each tank node. Started from rest this way with no kick,
the QVCO reached the wanted order at tt, ss and ff (scratch runs, schematic,
code 16, vctrl 0.9 V, one seed), and a kick of the reversed sign at tt still
ended in the wanted order. The wanted mode grows faster from small amplitude,
but nothing in the design held the choice. The start_kick cell now sets it.
When the oscillator bias passes 0.72 V it pulls a step of about 0.25 mA from
i_p, and one inverter later (45 ps at tt, 63 ps at ss and 31 ps at ff) it
pushes a matched step into q_n, which rings the tanks with Q behind I. Each
tank node carries one NMOS and one PMOS drain of the cell, so I and Q stay
loaded alike. The order bench holds the oscillator in the reversed order by
injection, drops en_vco and restarts it, as the notes below describe.

**Oscillator bias slow to fall (open).** The bias cell has no pull-down on
ivco, so after en_vco falls only the gain cells' diodes discharge it, to
0.64 V after 20 ns, 0.56 V after 50 ns and 0.41 V after 1 us (quiescent run,
schematic, tt). The kick's threshold sits at 0.72 V, above the 0.57 to 0.62 V
left 20 ns after en_vco falls at tt, ss and ff (order bench, schematic). A
pull-down on ivco in the bias cell would start every restart from the same
state.

**Order bench restarted before the kick was armed.** At ss, -40 °C and
1.71 V the order bench read 0 on both rows, because its restart came before
the start-up kick was armed again and its last window ended before a start
without the kick. There the kick's inverter switches at 0.68 V of oscillator
bias against 0.72 V at tt (DC sweeps of the start_kick cell, schematic).
After en_vco fell the bias still stood at 0.66 V at 20 ns, and the kick was
armed again only about 30 ns after, at 0.64 V (scratch run with en_vco low
for 1 us, schematic). The bench's restart at 20 ns thus ran without the kick
and grew from the restart noise alone. It reached the wanted order, but full
swing came 8 to 11 ns after en_vco rose, past the last window, which ended at
9 ns (crossing run, and a scratch run of its deck to 60 ns after the restart,
schematic). The bench now holds en_vco low for 40 ns and ends its last window
20 ns after the restart. The bias then falls to 0.63 V, the kick fires, and
the crossing run meets both rows with Q 90.0° behind I and 0.64 V of swing
in the last window (order bench, ss_cold, schematic).

After the sequencer's 1 us off time the bias sits at 0.50 V at this corner.
In a restart from there the kick fired 4.9 ns after en_vco rose, when the
bias passed 0.81 V, and the tanks passed 0.3 V at 7.8 ns with Q 90.1° behind
I (scratch run from that bias, schematic). The slow rise of the bias sets
this time, far inside the 0.5 us that the sequencer waits before it reads
order_ok.

**Order bench stalled on its last step.** A transient that ended on a whole
number of 4 ps steps took a last step of 5e-24 s and stalled on a PNP of the
varactor bias. The run now ends 2 ps past its last window. A restart at
45.2 ns stalled the same way, so the restart too sits 2 ps off the grid.

**Reversed order held by injection.** At W2/W1 = 0.4 a kicked reversed start
comes back to the wanted order within a few cycles, so the order bench holds
it. Each tank node takes 3 mA of differential current at 4.6 GHz, Q a quarter
cycle ahead of I, from the operating point for 24 cycles of the injection,
ramped in over 1 ns and cut as en_vco falls. All four tank nodes carry a
nodeset at 1.0 V, because an initial condition on one tank alone gave a
spurious operating point at ss (R36). The restart is read 384 cycles of
4.8 GHz after en_vco rises, and the bench prints the time from the restart
to the first 0.3 V of I swing. The detection row now also needs 0.3 V of held
swing in its window, so a hold that ends early fails it. The bench read the
following on the extracted gm_cell and cap_bank (order bench).

======  =====  =====  ======  =======  =======  =======  =======  ======  =====  ======================  ====
corner  held   held   held    restart  restart  restart  restart  detect  start  run                     CPU
        lag    GHz    swing   lag      GHz      swing    ns                                              min
        deg           V       deg               V
======  =====  =====  ======  =======  =======  =======  =======  ======  =====  ======================  ====
tt      270.0  4.601  1.188   89.9     4.841    0.681    10.1     1       1      build/runs/order_tt     9.8
ss      270.0  4.600  1.179   90.0     4.733    0.0003   none     0       0      build/runs/order_ss     9.5
ff      270.0  4.602  1.171   90.1     4.957    0.942    6.0      1       1      build/runs/order_ff     10.3
======  =====  =====  ======  =======  =======  =======  =======  ======  =====  ======================  ====

While held, order_ok averaged below 1e-7 of vdd at every corner, and after the
restart 1.00 of vdd at tt and ff and 0.0008 at ss. The tanks had fallen to
4 nV or less by the restart. The restart took 49 cycles at tt and 30 at ff
to reach 0.3 V. The tt and ff runs were made before the bench
measured the restart time only where the swing reaches 0.3 V, a change that
alters nothing where it does.

With the first-cut gain cell back in the product, the same bench met both
rows at tt, ss and ff. The restart reached 0.3 V of I swing 5.2, 6.9 and
4.2 ns after en_vco rose, at 0.97, 0.79 and 1.09 V of swing, with Q
lagging I by 90.0, 90.1 and 90.0 degrees (order bench, extracted gm_cell
and cap_bank, build/int/order_tt, order_ss, order_ff of commit e16672d).

**Detector off in lock (not kept).** With the detector's enable gated by
hold through a kit nand2 and inverter in the oscillator path, so that it is
off in lock as architecture.md table 4 plans, the loop bench's fit run with
hold low locked 0.09 to 0.16 V lower than with the detector on: 0.770 V at
tt at code 12, 0.623 V at ss at code 8 and 0.774 V at ff at code 17,
against 0.86, 0.78 and 0.88 V (build/int/loop_tt, loop_ss, loop_ff of
commit e16672d). With its tail off, the detector's input pairs lose most of
their gate capacitance, so the oscillator moves by about 20 to 30 MHz, near
a band step, between the search and lock. Neither the drift margin nor the
model takes such a step, so the detector stays on, and the locked power
includes it. Turning it off needs input pairs that keep their capacitance
with the tail off.

**No start from rest at ss with the lagged cell (open).** At ss the restart
never grows. In a copy of the order bench at ss the I swing peaked at 1.0 mV
5 to 10 ns after en_vco rose and then fell by a factor of about 0.8 every
5 ns, to 0.25 mV at 40 ns
(build/scratch/ss_growth). With en_vco kept high and the injection released,
the held swing of 1.17 V fell to 45 mV within 5 ns, turned to the wanted
order and went on falling at the same rate (build/scratch/ss_sustain). Both
copies ran on the extracted gm_cell and cap_bank at code 16 and vctrl 0.9 V.
The lagged cell at its present tail current thus has a loop gain below one at
ss, and no wait lets it start. The order bench reads order_start 0 there, and
order_detect 0 as well, because with no oscillation order_ok stays low after
the restart. The fix is in the gain cell, whose tail current may rise to
3 mA a core (R24). The bench counts its restart in cycles, so a faster start
needs no change of it.

**ISF kicks closer together read low.** The five cycles between kicks take
most of the ISF run, so three and four were tried at 100 steps a cycle.
gamma_rms fell by 3.2% and 1.5% at tt against five cycles (scratch runs,
schematic), because the phase keeps moving for more than two cycles after a
kick while the amplitude recovers. The kicks stay five cycles apart.

**Mean of the ISF below the method's resolution.** gamma_dc of the 20 kicks
read 0.0042 at 200 steps a cycle, 0.0036 at 100 and 0.0076 at 50 (scratch
runs, schematic, tt), while gamma_rms held within 2.1%. A small change of the
period moves the phase of every kick, and the mean of 20 samples joined by
straight lines moves with it. Rotating the 20 phases over a smooth fit of the
tt ISF spreads gamma_dc by 0.0024 rms. The figure is zero within about 0.005,
or 1% of gamma_rms.

**Sweep waits not shortened.** Ending each fine-curve point's settling fit
0.75 ns earlier moved the points by up to 5.6 MHz at tt, and a 3.5 ns wait
after the sweep's vctrl step in place of 4 ns moved the high end of band 31 by
1.9 MHz at tt and 2.8 MHz at ff (sweeps of the blocks bench read again over
shorter windows, schematic). The slow tail after a vctrl step is not one
exponential, so the waits stay as they were.

**Drift bench counted before the order settled.** The drift bench started
each run from its operating point with an .ic kick on the I tank alone and
counted three periods at 4.5 to 5.5 ns. That start leaves Q within about 25°
of I for the first 2 to 3 ns, and the oscillator then leaves this balanced
state for either order. Started so, a run of the blocks bench's oscillator
path at tt, -40 °C, code 11 and vctrl 0.9 V came up with Q leading I at
4715 MHz, where the wanted order runs at about 4857 MHz. In the drift bench
every end reached the wanted order, but late. At ff, 105 °C, 1.89 V and
code 18 the frequency passed 4897 MHz at 3.3 ns and still fell from 4840 to
4821 MHz over the count, so that end read 4826.1 MHz where it settles near
4817 MHz (scratch run of the drift bench's netlist to 10 ns, schematic).

Every run now gets a 200 fC pulse into the Q tank 0.47 of a 4.8 GHz cycle
after the start, which sets Q behind I from the first cycle. A run ends at
6.5 ns and its count takes six periods in the last 1.6 ns. The bench fails
when Q lags I by less than 45° or more than 135° in any counted period,
landing steps included, or when the halves of a run's count differ by more
than 2 MHz. A .ic of both Q nodes at vdd/2, as the blocks bench first had
it, held the Q tank's common mode at 0.9 V where its operating point is 1.13 V (tt,
105 °C, 1.89 V, code 12), and the frequency still rose 1.5 MHz a ns at 6 ns.
Without it the same run rose about 0.5 MHz a ns (scratch runs, schematic), so
the Q tank has no .ic.

The drift bench read the following before and after the change (drift bench,
schematic). The tt run before is the one noted above at -0.2 MHz. The ss and
ff runs before are the bench as it was, on the same cells as the runs after.

======  =======  ====  ========  ======  ==============  ==========  ========  ======  ========
corner  start    code  search V  span    usable range V  reach down  reach up  margin  CPU
                                 MHz                     MHz         MHz       MHz     s
======  =======  ====  ========  ======  ==============  ==========  ========  ======  ========
tt      I only   13    0.9       26.6    0.45 to 1.2     83.3        61.4      -0.2    not kept
tt      I and Q  12    0.9       20.7    0.45 to 1.2     90.3        62.6      7.0     553
ss      I only   7     0.855     failed                                                365
ss      I and Q  8     0.855     13.8    0.405 to 1.155  87.6        58.2      9.4     534
ff      I only   18    0.945     33.7    0.645 to 1.245  59.9        67.0      -8.8    407
ff      I and Q  18    0.945     27.7    0.645 to 1.245  63.8        67.0      1.1     462
======  =======  ====  ========  ======  ==============  ==========  ========  ======  ========

Q lagged I by 85.7° to 92.7° in every counted period of the runs after, and
the halves of a count differed by 1.2 MHz at most, at the lowest sweep point
at ss. At tt the landing now picks code 12, 16 MHz above 4.8 GHz, where it
picked code 13, 9 MHz below. Its first count at code 16 read 4707.5 MHz
against 4740.3 MHz before, most likely because the I kick alone had not
settled by 4.5 ns. The later landing steps count 2 ns after a code change, so
the choice between two neighbouring codes still rests on counts that have not
settled. The tt runs before and after are thus at different codes and do not
tell the start's share of the margin's rise from the code's. At ss the bench
as it was landed on code 7 and failed, because the switch nodes of bit 3 of
the Q bank read 287 V at -40 °C and 1.89 V. An operating point of that setting
alone puts them at 0.96 V, so the cause lies in the sequence of runs and was
not found. At ff, at the same code, the hot ends fell 3.3 and 9.8 MHz and the
cold ends rose 3.4 and 4.8 MHz, and the margin rose from -8.8 to 1.1 MHz.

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
followers then drove a comparator with no tail and a PMOS mirror, which
stopped at ss and -40 °C and was replaced, as the notes below describe.

**Output half high in reset.** A sneak path through the converter held out at
0.3 to 0.46 V with en low. A PMOS switch cuts the converter at its supply.

**Latch outputs over 1.95 V at ff.** Clock feedthrough lifted the latch
outputs to 1.96 V at ff, above the vdd of their 2.0 kOhm loads. A bleeder of
about 17 uA, mirrored from ibias, on each output now holds them to 1.89 V at
ff (scratch deck at 4.8 GHz, schematic).

**TSPC dynamic nodes past the rails.** The TSPC nodes that float for
half a clock took each edge's coupling and held it, up to 2.11 V and down to
-0.25 V at ff. The clock PMOS of the sample stage now sits at vdd, narrowed to
0.84 um, with the state PMOS widened to 2 um next to a, and the state
pull-down now sits above its clock device, so the rising hold node no longer
lifts b. At ff a went from 2.08 and -0.25 V to 1.97 and -0.05 V and b from
2.09 to 2.00 V (scratch deck at 4.8 GHz, schematic). The highest node is now
1.9498 V at tt and 1.85 V at ss (divider bench, schematic). At ff sample_top
still reaches 2.04 V, the unloaded qb outputs 2.00 V and the converter's
output 1.97 V, and eval and hold fall to -0.22 V at tt and -0.34 V at ss.
The latch bleeders alone took the rate at ss from the 2.82 GHz recorded
before to 2.70 GHz, and these changes took it on to 2.59 GHz against the
2.54 GHz row (divider bench, schematic). A 2 fF gate on sample_top held it to 1.91 V
at tt, but the divider then counted wrong at every rate of the sweep at ss,
most likely because that charge is shared into a when the state PMOS turns
on with the clock high, so it was not kept.

**Narrower state PMOS in the sample stage (rejected).** A floating node takes
the ratio of its coupling capacitance to its own whatever the edge rate, so
slower edges cannot hold it. The state PMOS next to a was narrowed from 2 to
1.5 um to cut the coupling into sample_top. At ff sample_top went from 2.043
to 2.056 V in the first stage, from 2.023 to 2.008 V in the second and from
2.006 to 1.979 V in the fifth, while b stayed at 2.00 V and eval at -0.24 V
(scratch deck at 4.8 GHz, schematic), so it was not kept. At ff every stage
also has b, state, a and the unloaded qb at 1.95 to 2.00 V and every driven
node 15 to 50 mV below vss, so no change of one device brings the cell inside
the range.

**Slower q driver and a dummy on sample_top (rejected).** In the first stage
sample_top takes its rise from the fast clock edge of the converter through
the clock PMOS. In the later stages it takes it when state rises with the
clock high, from the charge that the state PMOS injects as it turns off, and
holds it until the next clock-low half. Halving the q inverter (PMOS 1 um,
NMOS 0.5 um) slowed the later stages' clock edges and took the unloaded qb
outputs from 2.00 to 1.956 V and b in stages 2 to 5 from 1.98 to 1.95 V at ff,
but left sample_top at 2.01 to 2.04 V. A PMOS dummy with its gate on q and its
source and drain on sample_top then takes that charge back as q falls. At
W = 1 um it held sample_top in stages 2 to 4 to 1.94 V but stopped the second
and fourth stages from counting at ff. At W = 0.42 um the highest node read
1.924 V at tt, 1.811 V at ss and 2.020 V at ff (stage 1 sample_top), against
1.950, 1.853 and 2.043 V for the drawn cell, and the chain counted at 4.8 GHz
at all three (scratch deck at 4.8 GHz, schematic). In a copy of the divider
bench deck with that cell, the first TSPC no longer confirmed any rate at ss
(max_tspc_ghz 0, sweep 2.29 GHz), where the same copy reads 2.589 GHz for the
drawn cell, so neither change was kept. The dummy's
charge on the first stage's sample_top is the likely cause, as with the 2 fF
gate above.

**Bench judged the chain's start-up.** At ff, 105 °C and 1.71 V the divider
bench's sweep counted exactly up to its top, but each confirmation at a fixed
rate failed and left no rate. Released at a fixed 6.41 GHz, the prescaler's
first edge came 16 input cycles after release and the first TSPC missed some
of its early edges, so the first fb period was 37.6 input cycles and every
later one 32 (scratch copy of the bench deck, schematic). The dividers run
0.5 us before the band search starts, so a wrong period at release costs the
loop nothing. The bench now leaves out periods that end within 128 input
cycles of release, two tap periods, and fails an output whose first edge
comes later. The sweep starts 29 ns earlier, 128 cycles at 4.4 GHz, so that
its judged part still begins at 4.41 GHz, and each confirmation runs 128
cycles longer. At ss the same start had held the rate at 2.59 GHz. Released
at a fixed 5.39 GHz there, every divide-by-2 counted exactly from its first
edge, and only the first fb period read 31.42 input cycles as the chain's
delay settled (scratch copy of the bench deck, schematic). The divider bench
now reads 3.2053 GHz at tt, 2.6996 GHz at ss and 3.2053 GHz at ff, against
3.2053, 2.5885 and 3.1412 GHz before (divider bench, schematic).

**Cross pairs of the order detector left open.** The first drawing of
order_det named each latch output only by labels at the cross-pair gates.
xschem names a wire only from a label on it, so the drain wires became nets of
their own and the latches had no feedback. xschem reported the gate nets
undriven and exited with code 10. Each output wire now carries its label.

**A bias diode in the detector would have starved the divider.** icml carries
100 uA for the divider's and the dummy's diodes. The detector has no diode of
its own and takes their gate voltage, so the split stays even.

**Detector drawn before the divider's bleeders.** The detector was drawn from
the divider's latch before that latch gained its 17 uA output bleeders. Its
clock coupling is the divider's, so it now carries the same bleeders.

**Converter stopped at ss and -40 °C.** The followers, the comparator and its
PMOS mirror stacked three thresholds on 1.71 V. At ss and -40 °C the LVT
followers dropped 0.86 V, so shift_p rose no higher than 0.85 V, the mirror
node moved only between 0.57 and 0.85 V, convert stayed between 0.34 and
1.02 V, and div2 never rose (scratch run of the prescaler and two TSPC stages
at a fixed 4.8 GHz, schematic). The converter is now AC-coupled. A 50 fF MIM
takes slave_n into an inverter of 2 and 1 um whose 73 kOhm feedback resistor
holds its input at its own trip point, so its level follows its own devices
at every corner and no thresholds stack. An inverter of 3 and 1.5 um with the
same ratio restores the rails, and the 4 and 2 um driver stays. The header
PMOS and a pull-down on convert still hold out low in reset. A replica of the
coupling cap, inverter and resistor on slave_p, with its output open, loads
both slave outputs alike. The same scratch run counted exactly at 6.4 GHz at
ss and -40 °C with the bench's 0.3 V input, and at 5.7 GHz with 0.2 V,
against the 5.08 GHz needed there.

**Restore gated by en (rejected).** A NAND of convert and en in place of the
restore inverter, with its two series NMOS, tripped away from the
self-biased inverter, so at ss and -40 °C restore rose only to 0.75 to
1.04 V at 6.0 GHz and div2 stopped (scratch run, schematic). The restore
inverter on the converter's header, or no header at all, stopped the chain at
5.7 GHz with a 0.2 V input, where the kept design counts (same run). Larger
converter and restore inverters, of 3 and 1.5 um and 4 and 2 um, stopped at
6.4 GHz with 0.2 V as the kept sizes do, so the smaller were kept. The gate
stays on the first inverter's header and pull-down.

**Latches balanced at ss with low resistors.** At ss and 105 °C with res and
cap low the cross pairs barely held a gain of one on the 2.0 kOhm loads at
their low corner. With the old converter the latches swung ±0.11 V at
4.8 GHz and div2 gave 40 of 75 edges, and with the lighter AC-coupled load
they stayed at the balanced point, ±4 mV (scratch run, schematic). Loads of
2.5 kOhm divided with the bench's 0.3 V input but not with 0.2 V. Cross
pairs of 3 um in place of 2 um divided from 4.4 to 6.4 GHz with 0.3 V, and at
4.8 GHz with 0.15 V, where the slave swung ±0.22 V, so they were kept.
order_det keeps its 2 um cross pairs, since its crossing run at ss with the
passives low meets both rows (order bench, ss_passives_low crossing).

**Tank load and current of the mended prescaler.** The load on each tank node
is the fundamental of the input current at 4.8 GHz over the input voltage,
with the bench's 0.3 V drive through 100 Ohm and the first TSPC as load
(scratch run, schematic). The table below gives it for each input before and
after the change, with the 5 fF wire estimate included.

======  ==========  ==========  ==========  ==========
corner  inp before  inn before  inp after   inn after
        fF          fF          fF          fF
======  ==========  ==========  ==========  ==========
tt      21.83       21.85       21.44       21.51
ss      21.77       21.79       21.46       21.52
ff      21.78       21.79       21.36       21.41
======  ==========  ==========  ==========  ==========

Each tank node loses 0.3 to 0.4 fF, and the Q-side dummy is the same cell, so
I and Q stay loaded alike. The prescaler alone draws 0.946 mA at tt against
1.050 mA before (same scratch run), inside the 1.5 mA that table 4 leaves
each cml_div2, and the whole chain on the divider bench draws 1.163 mA at tt
against 1.267 mA (divider bench, tt, schematic).

**Clock PMOS of the sample stage narrowed.** With the new converter the
highest node at tt moved from the second stage's sample_top at 1.9498 V to
the first stage's at 1.9537 V, past the 1.95 V row (divider bench, tt,
schematic). The clock PMOS of the sample stage couples the rising clock into
sample_top while it floats, so it was narrowed from 0.84 um. At 0.42 um the highest node read 1.945 V at tt and 2.022 V at
ff, but the rate at ss and -40 °C fell from 3.21 to 2.90 GHz (scratch copies
of the divider bench deck, schematic). At 0.6 um it reads 1.948 V at tt,
1.847 V at ss and 2.032 V at ff, and every rate stays at the sweep's top,
3.2053 GHz, at tt, ss, ff, ss with the passives low and ss at -40 °C (same
copies), so 0.6 um was kept.

**Node range at ff (open).** At ff every stage's sample_top reaches 2.01 to
2.03 V, from the rising clock in the first stage and from the state PMOS
turning off in the others. The first stage's b reaches 2.01 V, the unloaded
qb outputs 2.00 V, the later stages' b and state, div2 and restore 1.96 to
1.98 V, and a up to 1.955 V (scratch run at 4.8 GHz, schematic). Every driven
node also dips 30 to 50 mV below vss, and the floating eval and hold nodes
dip to -0.25 V as the clock falls. No keeper was drawn, because a path from
vdd to sample_top while the clock is high charges a through the state PMOS
when state falls, which is how the 2 fF gate failed. A cell whose nodes are
all driven, with edges slow against the rail margin of 60 mV at ff, is what
remains.

The divider bench reads as follows on the kept design (divider bench,
schematic, build/runs/final_tt, final_ss and final_ff, each with its -40 °C
run). The rate is the top of the bench's sweep at every corner.

==============  ========  ==========  =========  =========
corner          rate      current     highest    lowest
                GHz       mA          node V     node V
==============  ========  ==========  =========  =========
tt              3.2053    1.163       1.948      -0.223
tt, -40 °C      3.2053    1.212       1.956      -0.227
ss              3.2053    1.006       1.847      -0.201
ss, -40 °C      3.2053    1.089       1.869      -0.210
ff              3.2053    1.344       2.032      -0.254
==============  ========  ==========  =========  =========

1.6 Loop filter and loop
------------------------

**Varactor load on C3.** The two varactor cells put 0.89 pF (0.50 to 1.12 pF
over the control range) on vctrl, in parallel with the 0.41 pF planned for C3.
The third pole fell from 22.4 MHz to about 7 MHz and the margin collapsed. The
design script now takes the varactor load, and the filter was redesigned with
R3 = 7.04 kOhm, C3 = 0.10 pF, C1 = 43.3 pF and C2 = 0.26 pF.

**Kvco is not the planned one.** The filter was redesigned for the
131 MHz/V that the qvco bench first read over 0.47 to 1.33 V, with its vctrl
source resistor at twice its value. The fit runs of the loop bench read 201,
147 and 189 MHz/V at the preset bands of tt, ss and ff, and the model gave
4.38 MHz of bandwidth at tt (loopgain bench, Icp 223 uA), past the 4 MHz
limit. The pump was re-centred rather than the filter. The UP source went from
66 to 50 units, its trim device from 10 to 8 units and the DN source from six
8 um to six 6 um units, so Icp falls to three quarters and the designed Icp·R1
to 2.015 V (``tools/loop_filter_design.py --kvco 200 --icp 150`` gives the same
filter within 3%, 2.88 MHz and 66°). The model now reads 3.13 MHz and 67° at
tt (loopgain bench), and every pump row holds at tt, ss and ff.

**Settled phase error past 50 ps.** The behavioural settling run first
settled at -51 ps at tt, flat to 0.1 ps over its last ten cycles. Two causes
were found. The pump's own static offset was 27 ps at vout = 0.81 V (see the
dummy node above), and the settling deck fed its behavioural feedback edge
straight into the detector's flop through 1 kOhm and 10 fF, which read as
about 19 ps more. The feedback edge now goes through the same kit driver as
the reference, and the run settles at -24 ps at tt.

**Settled error printed before the loop settled.** That -24 ps (feedback
leading) stood against 10.9 ps of static offset from the pump bench at the
same vctrl, and the error still moved by 2.3 ps over the last ten of its 150
cycles. A run of 450 cycles ended at -15.4 ps, and two causes were found on
the schematic at tt. The 0.5 ns phase step leaves a tail that decays with the
loop's slow closed-loop pole beside the filter zero, in about 0.5 us, and
after 1 us it still held about 8 ps. The replica amplifier's integrator is not
that pole. The step's excursion on vout kicks its output by 36 mV, which
recovers within about 0.3 us, and from then on it only follows the tail. The
second cause was the run's 20 ps time step. Near lock, at the default trtol,
the pump's net charge a cycle came out 0.9 fC above a run at 2 ps steps,
about 4 ps of offset. The deck now sets trtol=1, which comes within 0.03 fC of
the 2 ps steps. It also takes the settled error from a second run of 150
cycles started in lock, after a run of 50 cycles with the 0.5 ns step for the
correction. At tt the run reads -10.95 ps, the mean of its last ten cycles is
0.03 ps from that of the ten before, and a run of 450 cycles in lock ends at
-10.71 ps (bench closing, schematic, 266 s of CPU against 230 s before).

The two figures now agree. The pump bench counts its offset positive when
the feedback leads, and the settling run counts feedback less reference, so
-10.95 ps there is 10.87 ps here. The settling run's feedback edge, a tanh
through 50 Ohm, leaves its kit driver 5 to 6 ps after the reference edge
leaves its own, but both edges are measured at the detector's inputs, so this
skew does not enter the figure.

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

1.7 Logic
---------

**Reversed starts miscounted by the model.** The model counts every
change of the oscillator enable as a start, so a run asked for three or four
reversed starts gets two. The logic then finds the wanted order on its third
start, and the logic bench's cases of three and four reversed starts (six
checks) stay as misses until the model counts rising edges only. The case of
one reversed start passes. Run: logic bench, model, tt parameters.
The model now counts rising edges only, and the cases of one, three and four
reversed starts meet every check (logic bench, model, build/runs/logic).

**Monitor cases too long on the model.** The model advances its loop filter
32 times a reference period and costs about 0.5 s of CPU for each simulated
microsecond with the loop closed. Sixteen detection onsets taken one after
another, each followed by a new lock, would have needed about 0.8 ms of
simulated time. The detection, drift, offset and phase-sweep cases therefore
run on 21 copies of the logic that watch the model's clk and tap, each
through its own frequency error or delay, and drive nothing. Their searches
count the same tap as the driving logic, so all of them lock in the same
cycle, and every onset is measured inside the 20-window hold. The bench
still takes 5 to 6 minutes of CPU, against the 2 minutes planned, and
most of it is the hold and the six searches of the count-error case.

**Icarus limits in the testbenches.** Icarus 13 took the wrong branch of a
case statement on a string, so the logic testbench picks its case with if
and else. It also rejected a genvar declared in the loop header when that
genvar indexed an output port's bit-select, so the genvar is declared before
the loop.

**Slow start read as the reversed order.** The sequencer read order_ok a
fixed 0.5 us after en_vco rose. A start slower than that had no order_ok yet,
read as the reversed order, and after four such starts ended in order_fail.
On the sequencer as it was, a logic bench case whose oscillator starts 2 us
after en_vco (model, tt parameters, +startup_s=2e-6) never reached the search
and stopped at the bench's run limit. The sequencer now keeps the tap count of
the moment it raises en_vco and reads the order once 0.5 us have passed and
the tap has counted twice since, which needs the divider running. A tap that
has not counted within 8 us sets cal_fail alone and stops, and a second case
with a start of 20 us checks that. The slow case now searches 2.08 us after
en_vco rises and locks on its first start. The bench's 15 cases met every
check, with a worst detection of 3,329 reference cycles and no false flag,
and the reset test left no unknown output (logic bench and reset test, model,
build/runs/logic and build/runs/reset).

**Model refused a reversed start on measured parameters.** Where the blocks
bench found no reversed order (qvco.reversed_offset_hz null) the model
stopped on any reversed start. The blocks bench now also reads, from the same
ratio run, the time from the kick of the reversed start to the first of the
wanted cycles that last to the end of the run, as qvco.reversed_decay_s, and
exactly one of the two figures is null. A reversed start on such parameters
reads reversed, with order_ok low, for that time and then turns to the wanted
order. The design-value parameters of the logic bench hold the reversed order
138 MHz lower, so its reversed cases still exercise the restart. The decay's
measurement was tested on synthetic waves only, and the blocks bench as a
whole has not been run with it.

**Search landing too coarse for the used range.** The band search counted
rising tap edges only, 256 counts in its window of 512 reference cycles, so
one count was 18.75 MHz and the nearer of the two bracketing codes could
still land about 35 MHz off (R28). On the design-value parameters at tt
(lock run of the model, rtl/ before the change) the bracketing codes 14 and
15 lay +14.84 and -13.16 MHz from the target, both read one count off, and
the tie kept band 14. The tap counter now also counts the falling edges, in
a second Gray counter with the same asynchronous reset that is sampled into
clk through two flops of its own. The search adds the two window differences,
each taken apart because each count wraps at 4,096, so the target is 512
counts and one count is 9.4 MHz. The falling counter takes its reset from the
tap domain's own synchroniser, which releases it on a rising edge half a tap
period before the first falling edge, so no new reset or crossing was added.
The range tolerance at code 0 or 31 went from 3 to 6 counts, still 56 MHz.
The monitor and the sequencer count rising edges as before. The same lock run
now finds band 15 at -13.16 MHz.

**Forced search error was two counts.** The logic bench forced its count
error by masking one high pulse of the tap or splitting one. That changes two
edges, so on the new count it would have forced two counts. The bench now
holds the tap over one edge and then passes it inverted (one count fewer), or
inverts it inside a pulse (one count more). It checks each step's count
against 2 f/64 times the window, with the forced count taken off, within one
count, and the found code against half the larger band step beside it plus
one count, with f and the steps read from the model at the search voltage.
Where the target lies near the middle of a band step the farther code also
meets that limit, so the bench also checks that the found code is the one
whose count erred less. On scratch copies of rtl/ (search_error case, tt)
a search that counted rising edges twice missed 8 of the 30 count checks,
and one that kept the farther code missed 3 of the nearer-count checks and
1 of the landing checks.

The logic bench and the reset test were run on the design-value parameters
with hold parked at 0.9 V (build/runs/logic and build/runs/reset, model).
All 15 cases met every check, with a worst detection of 3,329 reference
cycles, no false flag and no unknown output after reset, in 85.2 s of CPU.
The table below gives the landings of the lock cases.

======  ====  ==============  ==========  ===========
Corner  Band  Off the target  Band step   Limit D/2+e
======  ====  ==============  ==========  ===========
tt      15    -13.16 MHz      27.99 MHz   23.37 MHz
ss      10    -4.41 MHz       32.13 MHz   25.44 MHz
ff      21    -9.25 MHz       21.97 MHz   20.36 MHz
======  ====  ==============  ==========  ===========

With one count forced against the decision at step 3, 2 or 1, the search at
tt took band 14, +14.84 MHz, inside its limit of 23.62 MHz. Equal errors keep
the faster code. Before the park moved to 0.9 V the ss case searched at
0.855 V and took band 9, +19.37 MHz, where band 10 lay -12.59 MHz off, so
both must have read two counts off. That is inside its limit of 25.68 MHz. The
reference_stop case also printed 15 pump range errors of the model while the
reference was stopped, as it did on rtl/ before the change, and met its
checks.

1.8 Model
---------

**Filter tick too slow in Icarus.** Icarus spends about a microsecond a
statement, and the first filter update, which rebuilt its modes from node
voltages at every tick, took 110 us, so 20 us of loop cost 15 s of CPU. The
filter now keeps its modal state with the tick's decays computed once (24 us
a tick), and passes vctrl on only when it moves by more than 1 uV (under
200 Hz of the oscillator). The same run takes about 6 s.

**Pump range check fired during acquisition.** The check of the pump's range
at each pulse first read vout and then vctrl, and both leave 0.35 to 1.45 V
for a few cycles after hold is released, because Icp·R1 (2.7 V) exceeds the
supply. The check now reads the C1 node, where both return between pulses.

**Tap counter unknown after reset.** The lock testbench declared rst_n with
an initial value of 0, so no falling edge reached the asynchronous resets and
the band search counted unknowns. The testbench now assigns rst_n in an
initial block.

**Start-up races on test inputs.** Blocks that took the start-up plusargs
through ports from the top read them before the top had set them, and the
divider started without its preset phase. Each block now reads its own
plusargs, and a change to an unknown enable neither starts nor stops a block.

**Step agreement set by the transistor run's first cycle.** The loop bench
compares the model, built from its own fit and block runs as the step subset
of the parameters, with the ten-cycle transistor run on the same step. The
model stayed within 11.3% of the step at tt (band 13 preset at 0.94 V),
11.7% at ss (band 9 at 0.98 V) and 8.7% at ff (band 18 at 0.94 V), from the
loop bench on the schematic and the model. Most of the difference arises in
the first reference cycle. At tt the transistor run places its first
reference edge 0.34 ns after the start, while the oscillator still grows from
its initial condition, and vctrl has already risen 19 mV above the lock
voltage (11 mV at ss). The transistor error then fell by 22 ps in that cycle
at tt where the model's fell by 9 ps, and rose by 28 ps at ss where the
model's fell by 5 ps. Over the next nine cycles both fall at nearly the same
rate. With the model's Kvco or pump current 1.2 times its measured value, or
twice its vctrl load, the largest difference became 3.5% to 20% at tt and 11%
to 13% at ss, while a reset pulse of 60 ps and a divider delay 100 ps longer
moved it by less than 0.1%. No parameter was changed, since the cause lies in
the transistor run's start and not in the model.

**ISF read against a fitted line.** The first ISF run kicked one oscillator
and read each phase step against a line fitted to its crossings before the
first kick. The oscillator was still settling from its start-up, and a drift
of 1 MHz over a six-cycle kick slot moves the phase as much as a 4 fC kick
does. A steady drift also reads as a false mean of the ISF, which sets the
flicker upconversion. The run now carries an unkicked twin of the oscillator,
and every step is read against the twin's crossings.

**Hard start of the ISF run.** An initial tank voltage of 0.45 V a side drove
over 100 mA through the coil at time zero, and the run stopped on a time step
too small. The run now starts from 0.1 V a side, as the band sweep does.

**Slow steps in the band sweep.** The sweep first waited 0.5 ns after each
code step, and code 24 read 120 MHz high. A step of bit 3 or 4 needs about
0.7 ns more before its switch pulls the large bottom plates down, so those
steps now wait longer. The 1 kOhm control source with about 1.5 pF of
varactor load, and the varactor gates' own recovery of about 2 ns, left the
fine curve 1 to 8 MHz short of its settled values. The source is now 100 Ohm,
and each fine point is fitted with an exponential approach to its final
frequency.

**QVCO part of the blocks bench too slow for CI.** The QVCO part took about
2,060 s of CPU at tt, with the band sweep at 859 s, the coupling ratios at
314 s, the ISF at 879 s and .noise at 14 s. The loaded oscillator path costs
32 to 37 ms a time step (2,459 equations), and the sweep stepped all 64
settings. The sweep now measures 11 codes at both ends of the control range.
They are each bit alone (1, 2, 4, 8 and 16), codes 0 and 31, and both sides
of the carries of bits 3 and 4 (7 and 8, 15 and 16, 23 and 24). At each end
1/f² is fitted as a constant plus one capacitance a bit, and the fit fills
the other 21 codes, while a measured code keeps its measured pair. The range
comes from codes 31 and 0 as measured, the worst carry of bits 3 and 4 is
always a measured pair, and the bench prints the fit's largest residual and
whether the smallest overlap of the whole table fell on a measured pair. The
deck places the fine curve from a prediction of each bit alone, so the
script accepts its code while that code's centre lies within 2 MHz plus the
fit's largest residual of the nearest. The current and amplitude of a fitted
code are interpolated between measured codes.

The fit was first checked against the last 64-setting sweep of the same
netlist (blocks bench deck, tt, schematic). Fitted to its 11 codes, it came
within 6.8 MHz of the other 21 codes (2.4 MHz rms) and gave the same
smallest overlap, 119.1 MHz at codes 15 and 16, and the same locking code 12.
The sweep went from 859 s to 498 s of CPU (scratch run of the QVCO part on
the blocks bench's tt header, schematic). The table below compares the
figures of the two sweeps.

=======================================  ====================  ====================
Figure                                   64 settings           22 settings
=======================================  ====================  ====================
lowest frequency, code 31                4.2728 GHz            4.2721 GHz
highest frequency, code 0                5.2396 GHz            5.2312 GHz
smallest overlap                         119.1 MHz, 15 and 16  112.9 MHz, 30 and 31
smallest overlap of a measured pair      119.1 MHz, 15 and 16  118.5 MHz, 15 and 16
locking code                             12                    11
largest fit residual                                           4.5 MHz
CPU                                      859 s                 498 s
=======================================  ====================  ====================

The smallest overlap of the shorter sweep falls at codes 30 and 31, where
code 30 is fitted, and the 64-setting sweep read 122.2 MHz there.
With the ISF run unchanged, the whole QVCO part took 1,634 s of CPU (sweep
498 s, ratios 320 s, ISF 807 s, .noise 10 s) and read Γrms 0.595, Γdc 0.004
and an oscillator L(1 MHz) of -110.8 dBc/Hz at code 11 and 0.818 V (scratch
run, tt, schematic). That is still about three times the 8 minutes planned
for it, so the lighter tank loads and the shorter ratio runs remain to be
measured.

Half of the ISF run's cost went into the varactors, whose six fingers a side
are separate kit instances. The transient decks now include a copy of the
cell netlist in which repeated parallel kit devices of one subcircuit become
one instance with m set to their count. One finger with m = 6 gave the same
currents as six fingers, and a whole ISF run gave the same Γ and jitter. The
fold is made only where the corner's header turns mismatch off, because the
kit draws mismatch for each instance, and the .noise deck keeps the netlist
as drawn, since it reports each device by name. The ISF run also takes 100
trap steps a cycle in place of 200, since the twin shares its time grid, and
Γrms moved by 0.03% at tt (scratch runs, schematic). With 50 steps Γrms moved
by 0.4% to 2.7% over the three corners, so 50 was not kept. At 50 steps the
QVCO part took 608 to 689 s of CPU a corner against 1,523 to 1,880 s
(scratch runs of the QVCO part, schematic, tt, ss and ff), with every band,
ratio and start-up figure unchanged.

**Band readings depend on the sweep's history (open).** The same code read
differently in the two sweeps above. At the high end of the control range
the 22-setting sweep read 5 to 12 MHz lower, and the codes just after a step
of bit 3 or 4 (8, 16 and 24) read 3 to 7 MHz lower at the low end. After a
vctrl step or a step of the large bits the frequency still moves for tens of
nanoseconds, beyond the 4 ns and 0.8 ns waits, so each reading depends on
how long ago the last such step came. The longer sweep had the same error
at other codes. The locking code moved from 12 to 11 with it. The waits are
to be set from a run that holds one code for about 100 ns after each kind of
step.

**Twin-free ISF read (rejected).** A run with one oscillator and no twin
took 492 s of CPU against 879 s. It read each kick against the oscillator's
own phase, a cubic in the cycle count fitted to the settled crossings before
every kick together with one step a kick, and its first kick waited 28
cycles more for the start-up drift to fall below about 0.2 MHz a slot.
Against the twin on the last twin run, the same read gave Γrms 0.610 for the
twin's 0.602 and Γdc -0.015 for the twin's -0.005. Evenly spaced kicks with
a constant mean step look the same as a frequency offset, so Γdc is hardly
observable without a reference. On the new run Γdc ranged from -0.076 to
0.054 and Γrms from 0.573 to 0.602 with the fit's order (2 to 6) and the
first kick used (scratch runs, tt, schematic), so the twin was kept.

**Blocks bench stops at ss.** The divider part of the blocks bench did not
confirm the divider's rate at a fixed frequency at ss, so the bench exited and
kept no figure at that corner. Its confirmation run held four output periods
from 2 ns, but at ss the first feedback edge comes at 8.7 ns, so after the
first edge was set aside only two remained of the three that the check needs.
The run now holds three output periods more, and at ss it confirms 5.99 GHz at
the divider input (blocks bench, ss, schematic).

**Low-gain band at the foot of the control range.** At ff band 14 reached
4.8 GHz only at 0.49 V, at the foot of the fixed 0.47 to 1.33 V range that the
blocks bench gave the model, where Kvco is 46 MHz/V. The model gave 0.88 MHz
and 53.2° there, while the other five bands that reach 4.8 GHz gave 2.73 to
3.52 MHz and 62.5 to 63.6° (blocks bench, ff). At ss band 6 gave 0.68 MHz in
the same way. The used range is now taken from the fine tuning curve as the
widest run of its segments about the search voltage whose gains hold ±10% of
their mean, cut to the pump's full-current range, and the band table, range,
overlap and the bands that can lock are all read over it. The used range is
0.70 to 1.29 V at tt, 0.30 to 1.10 V at ss and 0.70 to 1.35 V at ff, and the
least bandwidth and margin over the bands that lock are 2.65 MHz and 64.4° at
tt, 2.26 MHz and 67.5° at ss and 3.05 MHz and 62.5° at ff (blocks bench,
schematic, model).

**Warmed loop rails at ss (open).** The blocks bench measures the loaded
oscillator path with its own bias at the locking code and the search voltage
at -40, 25 and 105 °C, and the model, calibrated at -40 °C with the worst
landing, ramps to 105 °C and back. The path falls 33.7 MHz from -40 °C to
25 °C at tt and is flat above, falls 22.8 MHz at ss and 29.5 MHz at ff, and
the model holds lock at tt (vctrl 1.07 to 1.27 V) and ff (1.09 to 1.25 V).
At ss the search voltage of 0.855 V lies 0.245 V, about 48 MHz, below the top
of the used range at 1.10 V, above which Kvco falls to 107 MHz/V. The 34.2 MHz
landing and the drift take vctrl to 1.44 V, past the pump's range, so the
loop rails (blocks bench, ss, schematic drift, model loop). A lower search
voltage at ss or a used range that reaches higher would mend it.

**Drift landing at the old count.** The drift case placed its worst landing
at half a band step plus one count of 256, 18.75 MHz. It now takes one count
of 512, 9.4 MHz, as the search counts both edges. On the design-value
parameters at tt the landing is -23.37 MHz, and the loop held lock from
-40 to 105 °C and back with vctrl within 1.029 to 1.195 V (make model,
build/model).

**Locked flag time not reported (R30).** The lock run gave only the time to
settled phase. It now also reads from its state lines the first rise of
locked and vctrl at the last reference edge before hold first falls. The
model prints them as model_locked_flag_us and model_search_vctrl_v, and the
blocks bench passes them through beside model_lock_us with no limit. A test
parks hold at 0.82 and at 0.98 V and finds the search at that voltage within
1 mV and the flag one monitor window of 2,048 reference cycles after hold
falls, within 0.1 µs. On the design-value parameters at tt lock comes at 20.71 µs and the
flag at 33.32 µs after reset, with the search at 0.900 V (make model,
build/model). The blocks bench as a whole was not run with these figures.

**Design-value parameters held at vdd/2.** The design-value parameters of
tests/cases set the pump's hold voltage to vdd/2, 0.855 V at ss and 0.945 V
at ff, so the model searched off the centre of the used range of 0.5 to
1.3 V. They now park at that centre, 0.9 V at every corner, as the park tap
is designed. The blocks bench still takes the park from the pump bench's
hold run.

1.9 Crossings
-------------

Each block's shortest bench was run once at the crossings of
``crossings/crossings.toml`` on the schematics (``make crossings``, record in
``doc/crossings.rst``). The failures below are open and stand in
``signoff/pending``.

**Divider at ss and -40 °C.** The divider gave no fb edge over the bench's
whole sweep. The CML latches divided with a differential swing of ±0.8 V,
but the converter behind them was too slow at -40 °C. In a sweep from 1 GHz
the chain counted exactly up to 3.31 GHz at its input, and above that restore
stayed between 1.1 and 1.74 V, so div2 stayed low (scratch copy of the bench
deck, schematic). With the AC-coupled converter of section 1.5 the crossing
run reads 3.2053 GHz, the top of the sweep (divider bench, ss_cold crossing,
schematic). The divider bench now runs at -40 °C at tt and ss in CI, as the
rows divider_cold_tt and divider_cold_ss, and read 3.2053 GHz at both
(divider bench, schematic).

**Divider at ss with res and cap low.** The latches sat balanced for about 140
input cycles after release, then swung only ±0.11 V at 4.8 GHz. div2 then
fell no lower than 0.63 V, and the first TSPC took every other edge, so fb
came every 64 input cycles (scratch run at a fixed 4.8 GHz, schematic). The
latch gain on the low load resistors at 105 °C was short. With cross pairs of
3 um (section 1.5) the crossing run reads 3.2053 GHz (divider bench,
ss_passives_low crossing, schematic).

Every divider crossing run now reads 3.2053 GHz. The bench's cold rows also
run at each crossing, at -40 °C in place of the crossing's own temperature.
They read 3.2053 GHz everywhere except ss with the passives low at -40 °C,
2.8924 GHz, which still meets both rows (doc/crossings.rst).

**Divider at ff, 105 °C and 1.71 V.** The chain counted exactly over the
whole sweep, and every confirmation failed on its first fb period after
release alone (section 1.5). The release run's 10 input cycles to the first
edge, against 4 at tt, come from the same slower start and have no limit.
The bench now reads 3.2053 GHz there, the top of its sweep (divider bench,
ff_hot_low crossing, schematic).

**Output buffer at ss and -40 °C.** A 0.2 V input did not toggle the chain,
so the bench gave no figures there. In the crossing runs of the current
buffer it meets its level and node-high rows there, and only its node-low row
misses, at -0.093 V (output buffer bench, ss_cold crossing, schematic).

**Icp·R1 at ff, 105 °C and 1.71 V (open).** Icp·R1 is 9.8% below its design,
past the ±8% of the pump row.

The divider's node-high row misses only at ff with the passives high,
2.0338 V, as at ff in CI, and the buffers' only there, 2.0021 V. The node-low
rows of both miss at every crossing, as at the CI corners. Every other row of
these benches held, apart from Icp·R1 above (make crossings, schematic).

**Order bench at ss and -40 °C.** order_ok stayed low in both orders there,
and the QVCO restarted through en_vco swung only 17 mV at the end of the
bench's window. The bench restarted before the start-up kick was armed again
and ended its window too soon, as section 1.4 describes. With the bench
changed, the crossing run meets both rows (order bench, schematic).

1.10 Gain cell for quadrature
-----------------------------

Three revisions of a gain cell with a gate lag were designed to raise the
coupling to the ratio that quadrature needs (R12, R18). Revision 3 was
drawn, retuned at each corner's own swing with a 90:1 tail, and run in
every loop bench, where it stopped at ss and -40 °C and missed the drift
margin (last paragraphs of this section). The product therefore kept the
first-cut cell, drawn, and revision 3 as last drawn is kept in commit
4075b0e. Revision 4 takes LVT pfets so that it starts at ss
and -40 °C, but then holds no swing at ss within the current of table 4
and misses the drift margin by -62.2 MHz at tt (paragraphs "Revision 4").
Revision 5 takes the pfet gates straight from the tank and lags the nfet
gates alone. It meets current_phase at each corner's own swing, holds
0.95 V at ss within the current of table 4 and starts at ss and -40 °C,
but its larger tank load lowers the band, whose top then misses 4.90 GHz
at tt and ss (paragraphs "Revision 5" at the end of this section). The
figures below come from the gain cell's schematic unless a paragraph names
its extraction, and the QVCO decks ran with the band bank as extracted
unless a row says otherwise.

**Current phase of the first cut is not zero.** The gm bench drives the
cell's outputs at the first cut's tt swing (0.96 V differential peak) and
its coupling gates 90 degrees behind, finds the common mode where the net DC
output current is zero, and reads the phase of the summed channel currents
(each device's [id]) against the differential output at 4.8 GHz. The
terminal current also carries the cell's own capacitances, which belong to
the tank, and reads -51 degrees for the first cut, so it is printed only as
terminal_phase_deg. The balanced common mode agrees with the QVCO bench
(1.012 V against 1.003 V at tt, 0.903 V against 0.902 V at ss). On this
measure the first cut (m = 0.126, no lag) reads +16.0 degrees at tt. The
7 degree delay that the qvco bench's small-signal probe reads is mostly
feed-through of the coupling devices' gate-drain capacitance, while the
large-signal channel currents have almost no delay, and the coupling devices
carry 0.22 of the cross pair's current rather than 0.126. The in-phase
current falls by cos(35.6)/cos(16.0) = 0.85 from m = 0.126 to m = 0.38,
as R12's swing fell from 0.97 to 0.82 V. A cell on resonance at m = 0.5
therefore needs about 43 degrees of lag, not the 20 that the plan assumed.

**Gate resistors load the tanks.** A series resistor R into a gate of
capacitance C lags it by theta = atan(w R C) and takes from the tank a
conductance of w C sin(theta) cos(theta). With the first cut's LVT pfets at
0.35 um the cross gates hold about 125 fF a side, so a 30 degree lag costs
about 1.6 mS on each output and the coupling gates another 0.8 mS on the
other tank, against the 3.8 mS that the first cut gives its tank. With 153
and 307 ohm generic poly resistors at m = 0.5 (revision 1) the net
conductance fell to 0.98 mS at tt and 0.16 mS at ss, the QVCO swung 0.36 to
0.39 V at tt (build/h1/rev1/qvco_mm6) and a copy of the qvco deck at ss
decayed to 1.5 mV (build/h1/new/qruns/q_rc_ss_long). Revision 2 takes
regular-Vt pfets at 0.15 um, with 43% of the gate area, and a tail of
2.4 mA, which puts the two cores at 4.35 mA of the 5.0 mA budget at tt. It
gives 2.94 mS at tt and 2.23 mS at ss (gm bench, build/h1/rev2), and the
QVCO swings 0.72 V at tt and 0.24 V at ss (build/h1/rev2/qvco_tt,
build/h1/new/qruns/q_X5_ss), against 1.00 V and 0.94 V for the first cut.
Revision 3 narrows the coupling pairs to m = 0.4, which cuts both the loss
and the lag needed, and reads 3.37 mS at tt and 2.64 mS at ss, with the
QVCO at 0.87 V at tt and 0.58 V at ss (build/h1/gm_tt, gm_ss,
build/h1/new/qruns/q_W2_tt, q_W2_ss).

**Gate lag moves with the resistor corner.** The generic poly resistor reads
153.5 ohm at tt, 192.7 ohm at ss (+25.6%) and 125.3 ohm at ff (-18.3%), and
the gate lag followed it (29.7, 36.6 and 24.3 degrees). The channel current
moved about 1.5 times as far, so revision 1 read +0.8, -10.7 and +10.4
degrees at tt, ss and ff. The high and extra-high poly and the diffusion
resistors also move +11% to +26% at ss. A MIM capacitor across each gate
resistor holds the lag near its peak, where it barely follows R, and its own
cap corner works against the resistor's. Revision 2, with 5.73 um by
0.66 um of res_xhigh_po (about 265 ohm) and 31 fF across on the cross gates
and 5.73 um by 1.37 um with 16 fF on the coupling gates, read -1.5, -3.9 and
+3.3 degrees. Revision 3, at m = 0.4 with 208 ohm and 31 fF on the cross
gates and 490 ohm and 13 fF on the coupling gates, read -0.8, -4.2 and +4.6
degrees (gm bench, build/h1/gm_tt, gm_ss, gm_ff).

The options tried are listed below. Phases and conductances come from the gm
bench or a scratch copy of it at 0.96 V swing, in the order tt, ss, ff, and
QVCO swings from the qvco deck at tt.

=====================================================  ================================================
Option                                                 Result
=====================================================  ================================================
m = 0.126, no lag (first cut)                          +16.0 / +14.4 / +17.2 deg, 3.84 mS, QVCO 1.00 V
m = 0.38, no lag                                       +35.6 / +34.2 / +38.1 deg, 3.17 mS
m = 0.5, no lag                                        +43.4 / +42.4 / +45.6 deg, 2.90 mS, QVCO 0.82 V
m = 0.5, 60 and 120 ohm generic poly                   +26.5 / +20.3 / +32.0 deg, 2.15 mS
m = 0.5, 153 and 307 ohm generic poly (revision 1)     +0.8 / -10.7 / +10.4 deg, 0.98 mS, QVCO 0.37 V,
                                                       no start at ss
m = 0.5, lag in the cross gates only                   +18 to +43 deg for 198 to 396 ohm
m = 0.5, 311 and 622 ohm with 64 and 31 fF across      -2.7 / +1.4 / -2.9 deg, 0.95 mS, no oscillation
half-width cell, pfet_01v8 at 0.15 um, 396 ohm         -0.2 deg, 2.23 mS, QVCO 0.07 V
as above with 1.4 times the tail current               QVCO 0.19 V
pfet_01v8 at 0.15 um, 223 and 446 ohm generic poly     -0.3 / -10.2 / +8.0 deg, 2.22 mS
as above, 2.4 mA tail                                  -1.4 deg, 3.17 mS
as above, xhigh_po 226 and 437 ohm                     -1.8 / -7.3 / +5.1 deg, 3.12 mS
xhigh_po with 31 and 16 fF across (revision 2)         -1.5 / -3.9 / +3.3 deg, 2.94 mS, QVCO 0.72 V,
                                                       0.24 V at ss
m = 0.4, 208 and 490 ohm, 31 and 13 fF (revision 3)    -0.8 / -4.2 / +4.6 deg, 3.37 mS, QVCO 0.87 V,
                                                       0.58 V at ss
=====================================================  ================================================

**Quadrature of the tanks with the gate network.** Six mismatch samples of
the qvco bench at tt gave a tank lag of 89.7 to 90.6 degrees, sigma 0.31
degrees, with revision 3 (build/h1/qvco_mm6), and sigma 0.27 degrees with
revision 2, against sigma 1.27 degrees for revision 1 at its 0.37 V swing
and 2.2 degrees for the first cut (R12).

**Oscillator jitter with the gate network.** A scratch copy of the blocks
bench gave the oscillator figures of revision 3 at tt (build/h1/new/blocksx_tt).
The integrated jitter from 10 kHz to 40 MHz, estimated from ISF and .noise
and never from a noiseless transient, with the gate resistors' noise
included, is 0.121 ps for the oscillator against its 0.4 ps share, and
0.875 ps in all. Its band spans 4.216 to 5.038 GHz at tt with a smallest
overlap of 107 MHz.

**No reversed order at m = 0.4.** The kicked reversed start of the blocks
bench and of the order bench came back to the wanted order within a few
cycles on revisions 2 and 3, so the blocks bench stopped and the order bench
read order_detect_ok = 0 (build/s8/order_tt). The blocks bench now records
that the oscillator holds no reversed order, and the model then refuses a
reversed start. The order bench would have to hold the reversed order by an
injected current while the detector reads it. With 3 mA of injection at
4.6 GHz until en_vco falls, the detector read the reversed order at tt and
ss (build/s8/order3_tt, order3_ss), but the restart at ss grew only to
0.079 V in the bench's 20 ns at code 16, where the first cut settles in
about 8 ns.

**Drawn revision 3 lags further, and a wider MIM mends it.** On its
extracted layout revision 3 read -18.0 degrees at tt, with the cross gate
lag at 34.7 degrees (gm bench, extracted, build/s8/gm_tt). The gate wiring
adds about 33 fF to each cross gate and 26 fF to each coupling gate, which
moves the lag's peak to a higher resistance. Widening C1 and C2 from
3.8 by 3.8 um (31 fF) to 5 by 12.75 um (133 fF), with R1 to R4, C3, C4 and
every transistor as they were, cuts the cross gate lag to 19.1 degrees and
puts it near its peak again, and the drawn cell then reads +0.06, +0.72 and
+0.77 degrees at tt, ss and ff (gm bench, extracted, build/h7/gm_tt, gm_ss,
gm_ff). The tries are listed below. The first five edited the MIM sizes in
the extracted netlist of revision 3, so they are estimates, and the last
was drawn and extracted.

====  =======================================  ======  ======  ======  =========  ======
Try   Change from revision 3                   tt      ss      ff      Cross lag  net_ms
====  =======================================  ======  ======  ======  =========  ======
0     none, drawn                              -18.0                   34.7       2.05
1     C1, C2 5.5 by 5.5 um                     -11.3                   29.6       2.39
2     C1, C2 7 by 7 um                         -4.5                    23.7       2.77
3     C1, C2 8 by 8 um                         -0.3    +0.3    +0.4    19.7       3.04
4     C1, C2 9 by 9 um                         +3.4                    16.0       3.30
5     C1, C2 7 by 7 um, C3, C4 3.5 by 3.5 um   -3.6                    23.7       2.75
9     C1, C2 5 by 12.75 um, drawn              +0.06   +0.72   +0.77   19.1       3.09
====  =======================================  ======  ======  ======  =========  ======

Phases and lags are in degrees at 0.96 V of swing, and net_ms is in mS at
tt. An 8 um square plate reached the gate column's via stack and shorted
the cross gates to the outputs, and a plate wider than about 5.2 um comes
within 1.2 um of it (capm.2b_a, capm.11). The capacitor side is written as
5.0 in the script, because Tcl halves the integer 5 to 2 and the landing pad
then misses the plate. The QVCO runs with this drawn cell follow below.

**Revision 3 at the QVCO's own swing.** With both extractions on the qvco
bench and the 47.5:1 tail, revision 3 swung 0.664, 0.113 and 0.880 V
differential peak at tt, ss and ff and drew 4.08, 2.91 and 4.80 mA for both
cores (build/runs/qvco_tt, qvco_ss, qvco_ff). At ss the swing was still
falling from the start kick at 20 ns (0.36 V at 2 ns, 0.11 V at 18 ns,
scratch deck at code 13). The tail never saturates: its node sits at
0.10 V at ss against a Vdsat of 0.24 V, and at 0.14 V at tt, because the
complementary stack takes the supply, so the current follows the headroom
more than the ratio (2.04 mA a core at tt against 2.38 mA from 47.5 times
50 uA). Widening the extracted tail's fingers (scratch decks, code 13 at ss
and 17 at tt) gave:

=====  ==================  ===============  ===================
Ratio  ss, mA a core       ss swing, V      tt, mA a core
=====  ==================  ===============  ===================
47.5   1.45                0.10, falling    2.04
60     1.62                0.27, falling    2.44
76     1.83                0.45
95     2.00                0.555            3.03
133    2.22                0.68
190    2.40                0.77
=====  ==================  ===============  ===================

The 3.0 mA a core of table 4 at tt thus allows about 90:1, and 0.8 V at ss
would take about 2.45 mA there, a ratio past 190 and well over 3.0 mA at
tt. M10 is now 360 / 0.5 um in 40 fingers of 9 um (90:1), and the cell
grew from 38.9 by 52.0 um to 40.3 by 56.0 um (2258 um2). The lag of
12.75 um plates read -1.36, -0.41 and -2.67 degrees at tt, ss and ff at
the new swings (gm bench on the qvco runs' extractions, build/runs/qvco90_*),
and 5 by 14 um plates read +0.13, +0.91 and -1.10 on the same netlists with
the plates edited. Drawn, the cell then gave:

==========================================  ========  ========  ========
Figure (qvco and gm benches, extracted)     tt        ss        ff
==========================================  ========  ========  ========
QVCO swing, V differential peak             1.070     0.588     1.309
swing at 5 ns (swing_5ns_v), V              1.087     0.581     1.324
startup_ns                                  0         0         0
supply, mA both cores                       5.99      4.01      7.93
band, code 31 at 0.47 V to code 0 at        4.423 to  4.378 to  4.564 to
1.33 V, GHz                                 5.356     5.341     5.352
highest tank node, V                        1.398     1.291     1.523
highest node in the bench (vmax_v), V       1.868     1.632     2.003
current_phase_deg at that swing             +0.16     +1.07     -1.11
==========================================  ========  ========  ========

The runs are build/runs/qvco_fin_tt, qvco_fin_ss and qvco_fin_ff, and the
current_phase row comes from ``signoff run signoff/gm_cell.toml``, whose
bench now drives the cell at half of these swings by corner
(``benches/gm_cell.py``). There the cross gates lag 17.8, 15.1 and 20.1
degrees and net_ms reads 3.97, 4.18 and 3.69 mS. DRC, LVS and PEX pass, and
the run fails only on the pending row of current_phase, which nothing fails
under any more. The failures met on the way:

- The first start-up figure, the first rise of vd through 80% of the swing,
  read 0.11 ns at every corner, because the initial condition and the
  start_kick cell put up to 0.8 V on the tank in the first nanosecond. The
  qvco bench now reads the peaks of 0.25 ns windows before its first stop
  and prints the swing of the last (swing_5ns_v) and the end of the last
  window below 80% of it (startup_ns). With the 90:1 tail the kick starts
  the tanks at full swing at every corner.
- At ss the qvco bench stopped with no frequency count in step 8 (code 31
  at 0.47 V). Its first rise came 0.2 ns into the 0.9 ns window, at
  21.80 ns, and three periods at 4.378 GHz take 0.685 ns, so the fourth
  rise fell at the stop at 22.5 ns. A window of 0.9 ns holds four rises at
  any phase only above about 4.44 GHz, so the lowest band passes or fails
  by its phase at the stop; with 12.75 um plates (4.350 GHz) it passed. A
  copy of the deck with a 1.1 ns count, on the same waveform, read the
  figures of the ss column (build/scratch/ss_count). The count window is
  not the gain cell's to set, and the qvco bench at ss fails until it is
  widened.
- At ff the bench's vmax_v read 1.998 to 2.003 V on the varactor gates
  gph of both tanks, 1.4 ns after its step of vctrl from 0.47 to 1.33 V in
  10 ps together with code 31 to 0. Apart (scratch decks of the final
  cell at code 0), the code step alone took gph to 1.867 V and the vctrl
  step alone to 2.022 V, while the tank nodes reach 1.52 V. A loop filter
  cannot step vctrl so, and the 47.5:1 tail already read 1.897 V there.
  The steady highest node at ff, band change included, is 1.87 V.
- Scratch copies of a signoff deck stopped at tt on "u0 at current
  temperature is not positive" in order_det until they were run with the
  signoff's own start-up file (SPICE_USERINIT_DIR, which sets
  ng_nomodcheck).

**Still open.** The swing at ss is 0.59 V, not 0.8 V, within the 3.0 mA a
core that tt allows. More swing at ss within the budget would need the
current to follow the corner less, for instance a stack with more headroom
than the tail's 0.1 V at ss, which changes the pairs and the lag.

**Revision 3 in the loop benches (not kept).** With the 90:1 tail, the
5 by 14 um plates, both extractions, the matched output buffers of 1.2 and
the order detector off in lock, the blocks bench met every row at tt
(4.42 to 5.40 GHz, overlap 126 MHz, bandwidth 2.90 to 3.93 MHz, margin
62.5°, lock 20.7 µs, jitter 0.88 ps estimated from ISF and .noise,
drift_hold 1). At ss and ff its drift part failed, so the bench exited
with no figure at those corners. The drift bench missed drift_margin by
-55.8 MHz at tt and -97.8 MHz at ff, where the first cut leaves +5.6 and
+0.08 MHz (build/int/drift_tt, drift_ff of commit e16672d), and at ss the
oscillator stopped at -40 °C and 1.71 V (tank peak 3.1 mV). On the 47.5:1 tail the blocks bench had read bandwidths up
to 4.38 MHz at tt and 4.12 MHz at ff, with a highest Kvco of 304 MHz/V
against about 230 MHz/V for the first cut. The runs are
build/int/blocks_tt, drift_tt, drift_ss and drift_ff of merge 719c8bc, and build/runs/blocks_tt_b and blocks_ff of the bench branch.

The cell's regular-Vt pfets and the tail leave no headroom at slow and cold.
Why its tank drifts further was not isolated. Both are rows that the first
cut meets, so the first cut stays until a lagged cell with
more headroom is designed together with the staggered varactor of
architecture.md section 4, whose wider flat range the drift margin needs.
The gain cell bench keeps the drive by corner that R33 asks for, now at the
first cut's own swings.

The devices of revision 3 as last drawn (commit 4075b0e) are listed below.

======  ==========================  =====================================  ====================
Device  Model                       Nets                                   Size
======  ==========================  =====================================  ====================
M1, M2  nfet_01v8_lvt               outp, outn / cross_gate_n, _p / tail    30 / 0.15 um, nf 8
M3, M4  pfet_01v8                   outp, outn / cross_gate_n, _p / vdd     40 / 0.15 um, nf 16
M5, M6  nfet_01v8_lvt               outp, outn / couple_gate_p, _n / tail   12 / 0.15 um, nf 4
M7, M8  pfet_01v8                   outp, outn / couple_gate_p, _n / vdd    16 / 0.15 um, nf 8
M9      nfet_01v8                   itail diode                            4 / 0.5 um
M10     nfet_01v8                   tail                                   360 / 0.5 um, nf 40
R1, R2  res_xhigh_po                outn, outp to cross_gate_n, _p         5.73 by 0.51 um
R3, R4  res_xhigh_po                cplp, cpln to couple_gate_p, _n        5.73 by 1.3 um
C1, C2  cap_mim_m3_1                across R1, R2                          5 by 14 um
C3, C4  cap_mim_m3_1                across R3, R4                          2.4 by 2.4 um
======  ==========================  =====================================  ====================

**Revision 4, headroom options.** Revision 4 was to start at ss, -40 °C
and 1.71 V, hold about 0.8 V differential peak at ss, 105 °C and 1.71 V,
and draw at most 3.0 mA a core at tt. The options were first tried on
scratch copies of the qvco deck (build/scratch/NAME) at code 16 and 0.9 V
for 12 ns, with the extracted netlist of revision 3 edited device by device,
so their figures are estimates from an edited extraction. The current is
half the core supply over the last 2 ns and the swing the differential peak
over the last 1 ns. The options read as follows.

========================================================  ==========  ==========  ==========  =============
Option (scratch folder)                                   tt          ss          ss, -40 °C  Lag network
========================================================  ==========  ==========  ==========  =============
revision 3, 90:1 tail (build/runs/r3_tt, r3_ss)           3.00, 1.07  2.01, 0.59  no start    revision 3
no tail, regular-Vt pfets (tl_tt, tl_ss, tl_cold)         3.86, 1.27  2.84, 0.95  0.45, 0     revision 3
no tail, all widths 0.9 times (tl90_ss)                               2.48, 0.82              revision 3
no tail, all widths 0.78 times (tl78_ss)                              1.93, 0.54              revision 3
60:1 tail at L = 0.15 um (t60s_tt, t60s_ss)               2.14, 0.76  1.82, 0.47              revision 3
LVT coupling pfets only, no tail (mx_cold)                                        0.85, 0     revision 3
LVT coupling pfets only, 90:1 tail (mx90_cold)                                    0.78, 0     revision 3
LVT pfets at 0.35 um, 90:1 tail (lvt_ss, lvt_cold)                    2.29, 0.08  1.64, 0.31  revision 3
LVT pfets, no tail (ltl_tt, ltl_ss, ltl_cold)             4.56, 1.10  2.93, 0.45  2.07, 0.52  revision 3
LVT pfets, 90:1 tail (lg_tt, lg_ss)                       3.47, 0.94  2.33, 0.33              retuned
LVT pfets, no tail (B_tt, B_ss)                           4.57, 1.17  3.03, 0.66              retuned
LVT pfets, no tail, pfets 0.6 times as wide (A_ss)                    1.97, 0.23              retuned
LVT pfets, 70:1 tail (t70_tt, t70_ss, t70_cold)           3.09, 0.83  2.16, 0.22  1.65, 0.41  retuned
========================================================  ==========  ==========  ==========  =============

Each pair of figures is mA a core and V differential peak, and a swing of 0
is a tank that decayed below 3 mV. The first row comes from whole runs of
the qvco bench at its chosen code, and its cold entry from the drift bench
above. The retuned network keeps R1 to R4 and takes C1, C2 5 by 18 um and
C3, C4 3.8 by 3.8 um. It read +0.97 and +3.00
degrees at tt and ss on the gain cell bench at revision 3's swings, with
net_ms 3.40 and 3.68 mS against 3.97 and 4.18 mS for revision 3 (scratch
runs of ``benches/gm_cell.py``, build/scratch/g1).

**Regular-Vt pfets leave no start at ss and -40 °C.** Without a tail the
stack of a regular-Vt pfet at 0.15 um and an LVT nfet draws 0.45 mA a core
at ss, -40 °C and 1.71 V, and the kicked tank decays. LVT coupling pfets
alone do not lend the cross pair enough current either. Only LVT cross pfets
start there, so revision 4 takes LVT pfets at 0.35 um on both pairs.

**LVT pfets cost the swing at ss.** The LVT gate at 0.35 um is about
2.3 times the regular-Vt gate at 0.15 um, and the lag network turns the
larger gate into tank loss. With the lag retuned, the same 2.3 mA a core at
ss gives 0.33 V where revision 3 gave 0.59 V at 2.0 mA. Without a tail the
LVT cell reaches 0.66 V at ss at 3.03 mA a core, but draws 4.57 mA a core
at tt, half as much again as the 3.0 mA that table 4 allows.
Within 3.0 mA at tt, with either a tail or narrower pairs, the LVT cell
holds only about 0.22 V at ss. The tail cannot be given the headroom it
lacks, since the stack takes nearly all of 1.71 V at ss, and a tail that
limited tt to 3.0 mA while passing 2.4 mA at ss would need a saturation
voltage near 0.08 V, some 1700 um of width at L = 0.5 um by a square-law
estimate.

**Revision 4 as drawn.** The drawn revision 4 takes LVT pfets at 0.35 um
on both pairs at revision 3's widths, a 66:1 tail (M10 264 / 0.5 um in 40
fingers of 6.6 um), C1, C2 5 by 16 um and C3, C4 5 by 3.8 um, with R1 to R4
as before. On both extractions it reads as follows.

==========================================  ========  ========  ========  ===========
Figure (qvco and gm benches, extracted)     tt        ss        ff        ss, -40 °C
==========================================  ========  ========  ========  ===========
QVCO swing, V differential peak             0.683     0.027     0.932     0.325
swing at 5 ns (swing_5ns_v), V              0.679     0.141     0.945     0.294
supply, mA both cores                       5.95      4.24      6.92      3.15
band, GHz                                   4.369 to  4.294 to  4.481 to  4.490 to
                                            5.259     5.219     5.263     5.131
highest node in the bench (vmax_v), V       1.746     1.292     1.902     1.791
current_phase_deg at revision 3's swings    +0.56     +2.68     -2.94
current_phase_deg at its own swing          -0.19               -1.73
==========================================  ========  ========  ========  ===========

The QVCO runs are build/runs/r4d_tt, r4f_ss, r4f_ff and r4f_ss_cold. The
first current_phase row comes from ``signoff run signoff/gm_cell.toml``
(DRC, LVS and PEX pass), where the cross gates lag 19.5, 16.0 and 23.3
degrees and net_ms reads 2.58, 3.09 and 1.75 mS. The second comes from a
scratch copy of the gm bench driven at half of the tt and ff swings above
(build/scratch/grf), where net_ms reads 3.93 and 3.61 mS. At ss the tanks
decay from the kick (0.141 V at 5 ns, 0.027 V at the count), so the cell
misses the swing at ss by far, and the QVCO has no swing there to drive the
gain cell bench with. The bench's SWINGS table therefore still holds
revision 3's swings. The cell starts at ss and -40 °C, but holds only
0.33 V there. It draws 2.97 mA a core at tt and keeps every node below
1.95 V at ff. A first draw with a 70:1 tail read 0.721, 0.039, 0.991 and
0.343 V at 3.08 mA a core at tt (build/runs/r4b_tt, r4_ss, r4_ff,
r4_ss_cold), over table 4's current, and a 68:1 tail 0.703 V at 3.03 mA
(build/runs/r4c_tt).

The failures met on the way:

- C1, C2 of 5 by 17 and 5 by 18 um came within 1.2 um of the supply bus's
  metal3 (capm.2b_a, capm.11), and at 18 um the extraction shorted outp and
  outn to vdd. 16 um is the longest plate that the cell takes.
- LVT pfets at 0.35 um widen the p rows (finger pitch 0.64 against
  0.48 um), which moves the gate columns out, and the coupling plates then
  came within 1.2 um of the output trunk's metal3 (capm.2b_a at ±13.0,
  20.0 um). The resistors and plates now stand 1.2 um further out, which
  also takes 5 um wide coupling plates. Coupling plates taller than 3.8 um
  (4.2 and 5 um tried) still reach the trunk.
- With C1, C2 5 by 14 um the drawn cell read -2.41, +0.36 and -6.13
  degrees at tt, ss and ff (gm bench at revision 3's swings, 70:1 tail),
  the cross gates lagging 22.1 to 25.7 degrees. The 16 um plates take about
  2.5 degrees off the cross lag and bring the phase within ±5 degrees at
  each corner.
- The gm bench refuses to run at the ss swing of the QVCO (0.01 to 0.02 V a
  side), since the differential output then does not swing, so no ss figure
  at the cell's own swing exists (build/scratch/gr4).
- The qvco bench's 0.9 ns count window missed the fourth rise of bands below
  about 4.44 GHz at some phases. It now counts over 1.1 ns, which holds four
  rises at any phase down to 3.64 GHz, and a test runs the ideal case with
  its lowest band at 3.89 and 3.94 GHz (``tests/test_qvco_deck.py``), of
  which the 0.9 ns window fails the first.

**Drift of revision 4.** The drift bench at tt on the drawn revision 4 read
drift_margin -62.2 MHz and a worst drift of 61.4 MHz over the four ends,
61.4 MHz of it from temperature and 5.1 MHz from supply (cold ends 4803.9
and 4804.6 MHz, hot ends 4865.4 and 4860.3 MHz at code 14 and 0.9 V), with
a mean Kvco of 239 MHz/V and reaches of 34.2 MHz down and 37.6 MHz up
(build/runs/r4f_drift_tt). The first cut leaves +5.6 MHz at tt with about
36 MHz of drift, so revision 4 loses 67.8 MHz of margin against it. The
same run missed bank_node_low (-0.016 V against at least 0 V), a row that
this work did not read for the first cut. The 70:1 draw read -61.1 MHz and
64.1 MHz (build/runs/r4_drift_tt).

**The lag resistors do not cause the drift.** A scratch copy of the 70:1
draw's drift deck with R1 to R4 replaced by temperature-flat resistors of
their tt values at 25 °C (186.2 and 477.5 ohm, read from the kit model)
drifted 66.2 MHz, 65.2 MHz of it from temperature, against 64.1 and
62.6 MHz with the kit's resistors (build/scratch/drift_flat). The
resistors' temperature coefficient thus takes about 2 MHz off the drift,
and the drift of about 64 MHz, against the first cut's 36 MHz, comes from
elsewhere in the cell. A second scratch copy with the tail fingers replaced by an
ideal 3.08 mA source, the 70:1 draw's tt current, drifted 58.4 MHz, 57.8 MHz
of it from temperature and 8.9 MHz from supply, at code 15
(build/scratch/drift_itail), so the tail current's following of
temperature adds only about 5 MHz. A third copy with R1 to R4 at 1 mOhm,
which shorts the gate network and leaves the gate lag at zero, drifted only
10.7 MHz, 6.9 MHz from temperature and 6.2 MHz from supply, at code 12
(build/scratch/drift_nolag, drift_margin -20.4 MHz). The gate-lag network
therefore causes about 50 MHz of revision 4's drift at tt even with
temperature-flat resistors. What moves its lag over temperature, the gate
capacitance or the devices' currents, was not isolated.

**The taps, not the lag, cause the drift.** The same drift deck of
revision 4 (drift bench netlist of commit 28bb17e at tt, code 14, vctrl
0.9 V, 1.8 V, frequency over six periods after 4.9 ns) was run again at
-40, 25 and 105 °C with the gate network and the varactor taps replaced
in turn (scratch runs, build/exp of a checkout of that commit). The first
cut was run the same way from the drift bench netlist of commit e630db6 at
code 12 (build/exp/fc). The results are listed below, in MHz, with the
drift as the figure at 105 °C less the one at -40 °C.

===============================================  =======  =======  =======  =====
Deck                                             -40 °C   25 °C    105 °C   drift
===============================================  =======  =======  =======  =====
revision 4 as drawn                              4804.0            4862.8   +58.8
revision 4, taps held at 1.34 and 0.78 V         4830.8   4824.6   4811.5   -19.3
revision 4, tail an ideal 3.0 mA                 4811.9   4830.8   4865.5   +53.6
revision 4, gates driven by ideal sources        5487.4            5547.6   +60.2
first cut as drawn                               4838.8   4827.8   4844.0   +5.2
first cut, taps held at 1.34 and 0.78 V          4863.1   4827.4   4803.6   -59.5
===============================================  =======  =======  =======  =====

The taps' fall of 1.55 and 2.6 mV/K was set to cancel the first cut's own
fall of about 60 MHz, most of it the cross and coupling gates' capacitance
seen directly by the tank. Behind the lag network the tank sees only part of
that capacitance, so revision 4 falls only 19.3 MHz on flat taps, and the
same taps, at its higher Kvco of 239 MHz/V, then lift it by 78 MHz. The
lagged cell therefore needs taps that fall about a quarter as fast, which the
tune_bias leaf sets. At 25 °C the frequency moved less than 8 MHz for tail
currents of 2.0 to 4.0 mA (swings of 0.34 to 1.04 V), so the swing's fall
with temperature is not the cause either. This removes the drift margin as a
reason against the lagged cell. The swing at ss and 105 °C within 3.0 mA a
core at tt, and the start at ss and -40 °C, remain.

**Not run.** The loop, blocks, loopgain, qvco_mm and tank_quadrature
benches, the drift bench at ss and ff, and the qvco bench with ff at 105 °C
and 1.71 V were not run on revision 4, nor was the cell simulated from its
schematic. The LVT cell without a tail, which held 0.66 V at ss in the
scratch runs, was not drawn, since it draws about 4.6 mA a core at tt.
``signoff run signoff/gm_cell.toml`` ends in FAIL only because the pending
row of current_phase no longer has a failure under it.

The devices of revision 4 as drawn are listed below, and the cell is kept
in commit 28bb17e. It measures 2435 um2.

======  ==========================  =====================================  ====================
Device  Model                       Nets                                   Size
======  ==========================  =====================================  ====================
M1, M2  nfet_01v8_lvt               outp, outn / cross_gate_n, _p / tail    30 / 0.15 um, nf 8
M3, M4  pfet_01v8_lvt               outp, outn / cross_gate_n, _p / vdd     40 / 0.35 um, nf 16
M5, M6  nfet_01v8_lvt               outp, outn / couple_gate_p, _n / tail   12 / 0.15 um, nf 4
M7, M8  pfet_01v8_lvt               outp, outn / couple_gate_p, _n / vdd    16 / 0.35 um, nf 8
M9      nfet_01v8                   itail diode                            4 / 0.5 um
M10     nfet_01v8                   tail                                   264 / 0.5 um, nf 40
R1, R2  res_xhigh_po                outn, outp to cross_gate_n, _p         5.73 by 0.51 um
R3, R4  res_xhigh_po                cplp, cpln to couple_gate_p, _n        5.73 by 1.3 um
C1, C2  cap_mim_m3_1                across R1, R2                          5 by 16 um
C3, C4  cap_mim_m3_1                across R3, R4                          5 by 3.8 um
======  ==========================  =====================================  ====================

**Revision 5, options.** Revision 5 takes the pfet gates straight from the
tank (cross pfets from the opposite output, coupling pfets from cplp and
cpln) and keeps the lag network on the nfet gates alone, so that the large
LVT pfet gate no longer turns into lag loss. It was to meet current_phase
within ±5 degrees at tt, ss and ff, hold at least 0.6 V differential peak
at ss, 105 °C and 1.71 V, start at ss and -40 °C, draw at most 3.0 mA a
core at tt and keep every node below 1.95 V at ff. The options were first
tried on the extracted netlist of revision 4 with the pfet gates moved to
the ports and the widths, resistor lengths and plate sides edited device
by device, so their figures are estimates. The QVCO figures come from
scratch copies of the drift bench's deck at code 14 and 0.9 V for 10 ns
(mA a core over the last 2 ns, V differential peak over the last 1 ns),
and the phases from scratch copies of the gain cell bench at 0.55, 0.35
and 0.60 V a side at tt, ss and ff unless a row gives other drives. The
scratch decks, scripts and logs are in build/scratch of this work.

=============================================================  ========================  ==========  ==========
Option (scratch name)                                          Phase tt / ss / ff, deg   tt          ss
=============================================================  ========================  ==========  ==========
revision 4's network, pfet gates direct (n1)                                             1.19 V
R1 to R4 3 times as long, 3.6 and 2.3 um plates (C)            +0.16 / +0.42 / +0.20     0.88 V
plain RC, R1 to R4 1.3 times as long (P)                       +0.10 / -5.80 / +6.26
R 1.5 and 1.4 times, 3.0 and 1.9 um plates (M20)               +2.12 / -2.16 / +6.82
R 1.8 times, 3.6 and 2.3 um plates (M27)                       +1.66 / -1.05 / +4.76     3.19, 1.03  2.24, 0.48
W2/W1 0.3, R 1.3 times, 3.0 and 1.6 um plates (K30a)           -1.98 / -6.18 / +2.83
W2/W1 0.3, R 1.6 times, 3.3 and 1.9 um plates (K30b)           -4.18 / -7.38 / -0.16
W2/W1 0.3, R 0.57 and 1.45 um, 3.0 and 1.6 um plates (K30c)    +0.45 / -4.43 / +5.51     3.20, 1.11  2.32, 0.70
K30c with 0.85 times the tail (K30d)                                                     2.80, 1.01  2.15, 0.63
W2/W1 0.3, R 0.66 and 1.45 um, 4.0 and 1.6 um plates (K30e)    +1.34 / -2.87 / +5.68
K30e with R3, R4 3.0 um and 2.3 um plates (K30f)               -2.64 / -5.66 / +0.46
K30f with R1, R2 0.55 um and 0.92 times the tail (K30g)        -0.92 / -4.63 / +2.17     2.97, 1.11  2.23, 0.72
K30g with cross nfets 0.8 times as wide (K30h)                                                       2.03, 0.52
K30g with cross nfets 1.2 times as wide (K30i)                                           3.00, 1.13  2.37, 0.82
K30g with cross nfets 1.5 times as wide (K30j)                                                       2.50, 0.89
nfets 36, 10.8 um, R 0.51, 2.5 um, plates 5.0, 2.5 um (K30m)   +1.13 / -1.34 / +3.62     2.95, 1.10  2.33, 0.79
W2/W1 0.35, nfets 42, 14.7 um, pfets 14 um, as K30m (K35a)     +1.85 / -0.56 / +3.31     2.93, 1.06  2.41, 0.77
K35a drawn with R1, R2 0.56 um (D1)                            +5.76 / +2.96 / +7.99                 2.49, 0.89
drawn, R 0.75, 3.1 um, plates 4.2, 2.0 um (D2, revision 5)     -0.09 / -2.38 / +1.34     2.93, 1.08  2.41, 0.79
=============================================================  ========================  ==========  ==========

Each QVCO entry is mA a core and V differential peak. Lengths and plate
sides are given for R1, R2 and C1, C2 first and R3, R4 and C3, C4 second,
and "times" is against revision 4 (0.51 and 1.3 um of res_xhigh_po
5.73 um wide, nfets 30 and 12 um, pfets 40 and 16 um, a 66:1 tail). K30m
runs its tail at 0.9 times, and K35a, D1 and D2 at 0.88 times. In K30h to
K30j only the cross nfets were widened, so their nfet W2/W1 was 0.25. The phases of K30c to K30g
are at 0.33 or 0.32 V a side at ss, those of K30m at 0.555, 0.40 and
0.62 V, those of K35a and D1 at 0.53, 0.39 and 0.60 V and those of D2 at
0.542, 0.397 and 0.62 V.

**The coupling share follows the swing, and the network has to follow it.**
With the lag on the nfets only, the plain RC reads +0.10, -5.80 and
+6.26 degrees. Part of that spread is the resistor corner, which moves the
lag by +3.2 and -4.3 degrees at ss and ff. The rest is the coupling
pair's share of the current, which falls with the swing and the slow
devices (0.35, 0.41 and 0.47 of the cross current at ss, tt and ff for
option P), so the summed current leads less at ss and more at ff. A MIM
across each resistor cuts the first part and, with a plate near the peak
lag, turns the resistor corner against the second, since a longer R then
lags less (option C). A lag network at its peak passes only about half of
the gate swing, and option C held 0.88 V at tt. The options in between
trade the two, and a coupling network past its peak (K30f) flattens the
spread further at the cost of the coupling share, 0.28 at tt against 0.36
for K30e.

**Wider nfets hold the swing at ss.** With the pfet gates on the tank the
lagged nfets are the weaker half of the cell. Cross nfets of 0.8, 1.0, 1.2
and 1.5 times 30 um, each with R scaled by the inverse of the width and
the plate area with it, so that lag and gate transfer stay, held 0.52,
0.72, 0.82 and 0.89 V at ss (K30h, K30g, K30i, K30j), while the current
there rose from 2.03 to 2.50 mA a core.
A wider nfet needs less of its gate's swing for the same current, and the
gain it adds outweighs the network's loss, which grows with its gate. So
revision 5 widens the nfets by 1.4 times and raises W2/W1 back to 0.35
(K35a), which held about the same swing at ss as W2/W1 = 0.3 with nfets
1.2 times as wide (K30m), at a higher coupling share, 0.32 against 0.30 at
tt.

**Revision 5 as drawn.** The cell takes nfets of 42 and 14.7 um at
0.15 um, LVT pfets of 40 and 14 um at 0.35 um (W2/W1 = 0.35), R1, R2 of
0.75 um and R3, R4 of 3.1 um of res_xhigh_po 5.73 um wide with plates of
4.2 and 2.0 um across them, and a 58:1 tail. On both extractions it reads
as follows.

==========================================  ========  ========  ========  ===========
Figure (qvco and gm benches, extracted)     tt        ss        ff        ss, -40 °C
==========================================  ========  ========  ========  ===========
QVCO swing (amp_diff_v), V                  1.137     0.952     1.225     1.130
swing at 5 ns (swing_5ns_v), V              1.082     0.775     1.200     1.028
startup_ns                                  1.25      1.75      1.00      1.75
supply, mA both cores                       5.82      4.89      6.23      5.04
band, code 31 at 0.47 V to code 0 at        4.165 to  4.105 to  4.312 to  4.166 to
1.33 V, GHz                                 4.883     4.855     4.916     4.862
code for 4.8 GHz (code_48)                  1         0         3         0
kvco_mhz_per_v                              165.1     154.0     151.7     143.6
highest node in the bench (vmax_v), V       1.865     1.651     1.969     2.089
current_phase_deg at its own swing          -0.41     -1.85     +1.49
cross and coupling gate lag, deg            29.9,     29.7,     28.2,
                                            28.8      25.3      30.3
coupling_ratio                              0.341     0.311     0.385
net_ms, mS                                  3.63      3.56      3.46
==========================================  ========  ========  ========  ===========

The QVCO runs are build/runs/r5_qvco_tt, r5_qvco_ss, r5_qvco_ff and
r5_qvco_ss_cold, and the gain cell rows come from
``signoff run signoff/gm_cell.toml``, whose bench now drives the cell at
half of these swings (``benches/gm_cell.py``). DRC, LVS and PEX pass and
current_phase passes at each corner, so its pending row is removed. The cell
draws 2.91 mA a core at tt and starts at ss and -40 °C with 1.13 V. The
swing at ss comes from code 0, where the bench lands 4.8 GHz, and the
scratch deck at code 14 read 0.79 V there. The qvco bench does not read the
overlap of adjacent bands, so scratch decks of the same netlists read code
16 at 1.33 V against code 15 at 0.47 V, the carry of the top bit, and
found overlaps of 129.1, 113.9 and 125.0 MHz at tt, ss and ff
(build/scratch/ov15lo_*, ov16hi_*). The other carries and ss at -40 °C
were not run. The failures met on the way:

- Drawn with the sizes of K35a and R1, R2 of 0.56 um, the cell read +5.76,
  +2.96 and +7.99 degrees (D1), its cross gates lagging only 23.5 degrees.
  Its gate nets no longer carry the pfet gate tracks, so each holds about
  94 fF against the 103 to 112 fF of the edited extraction (fits of the
  network to the bench's lags), and with 5 um plates the network then sat
  at its peak lag. Plates of 4.2 and
  2.0 um with R1, R2 of 0.75 um and R3, R4 of 3.1 um give about 29 degrees
  on both networks.
- K30k, a step before K30m, needed R1, R2 of 0.46 um, below the 0.51 um
  that Magic draws clean in res_xhigh_po (section 1.12). K30m keeps 0.51 um
  and widens the plate from 4.4 to 5.0 um, which gives the same lag at tt.
- The band fell by 4.7% at its bottom and 7.2% at its top against revision
  4 (4.369 to 5.259 GHz at tt), not the 2% that the pfet gates alone were
  expected to cost. Each tank now carries the cross pfet gate directly,
  the other core's coupling pfet gate, 1.4 times the nfet drains and the
  pfet gate columns (67.1 fF of extracted wiring on outp and 19.2 fF on cplp,
  against 53.9 and 6.3 fF for revision 4). The top misses range_high
  (4.90 GHz) at tt and ss, and the bench lands 4.8 GHz at code 0 or 1
  there. The bank was not changed, and its fixed capacitance has to be cut
  for this cell (R24).
- At ff the bench's vmax_v read 1.969 V on the high varactor gates gph and
  gnh, about 1.4 ns after its step of vctrl from 0.47 to 1.33 V in 10 ps
  together with code 31 to 0, as for revision 3. A scratch run of the same
  netlist at code 3 and 1.33 V read 1.832 V on gph in steady oscillation
  (build/scratch/D2c3_ff), where the bench's tank nodes reach 1.71 V, so
  the steady highest node at ff is below 1.95 V, but the bench's figure is
  not. At ss and -40 °C the
  same nodes reach 2.089 V in the bench, since the taps sit higher when
  cold, and this was not run apart.

**Drift of revision 5.** The drift bench at tt on the drawn revision 5 read
drift_margin +5.78 MHz and a worst drift of 18.1 MHz over the four ends,
15.0 MHz of it from temperature and 6.9 MHz from supply (cold ends 4825.7
and 4822.6 MHz, hot ends 4840.7 and 4833.8 MHz at code 2 and 0.9 V), with
a mean Kvco of 222 MHz/V and reaches of 64.6 MHz down and 68.4 MHz up
(build/runs/r5_drift_tt). It missed bank_node_low (-0.027 V), a row that
stands pending for the bank. The cell's own drift with the taps held flat was
run as for revision 4, on scratch copies of the drift deck at tt, code 14,
0.9 V and 1.8 V, with the frequency over six periods after 4.9 ns
(build/scratch/R5drawn_*, R5flat_*). The results are listed below, in MHz.

===============================================  =======  =======  =======  =====
Deck                                             -40 °C   25 °C    105 °C   drift
===============================================  =======  =======  =======  =====
revision 5 as drawn                              4555.3            4568.6   +13.3
revision 5, taps held at 1.34 and 0.78 V         4577.6   4549.1   4529.2   -48.4
===============================================  =======  =======  =======  =====

With its pfet gates on the tank, revision 5 falls 48.4 MHz on flat taps,
near the first cut's 59.5 MHz and far from revision 4's 19.3 MHz, so the
taps that were set for the first cut nearly cancel it, while taps that fall
a quarter as fast, as revision 4 needs, would leave most of the 48.4 MHz.

**Not run.** The loop, blocks, loopgain, order, qvco_mm and tank_quadrature
benches, the drift bench at ss and ff, and the qvco bench with ff at
105 °C and 1.71 V were not run on revision 5, nor was the cell simulated
from its schematic. The quadrature under mismatch at W2/W1 = 0.35 and a
coupling share of 0.34 at tt, against 0.45 for option C, was not measured.

The devices of revision 5 as drawn are listed below. The cell measures
48.3 by 55.8 um (2694 um2).

======  ==========================  =====================================  ====================
Device  Model                       Nets                                   Size
======  ==========================  =====================================  ====================
M1, M2  nfet_01v8_lvt               outp, outn / cross_gate_n, _p / tail    42 / 0.15 um, nf 8
M3, M4  pfet_01v8_lvt               outp, outn / outn, outp / vdd           40 / 0.35 um, nf 16
M5, M6  nfet_01v8_lvt               outp, outn / couple_gate_p, _n / tail   14.7 / 0.15 um, nf 4
M7, M8  pfet_01v8_lvt               outp, outn / cplp, cpln / vdd           14 / 0.35 um, nf 8
M9      nfet_01v8                   itail diode                            4 / 0.5 um
M10     nfet_01v8                   tail                                   232 / 0.5 um, nf 40
R1, R2  res_xhigh_po                outn, outp to cross_gate_n, _p         5.73 by 0.75 um
R3, R4  res_xhigh_po                cplp, cpln to couple_gate_p, _n        5.73 by 3.1 um
C1, C2  cap_mim_m3_1                across R1, R2                          4.2 by 4.2 um
C3, C4  cap_mim_m3_1                across R3, R4                          2 by 2 um
======  ==========================  =====================================  ====================

1.11 Band bank
--------------

**Step ratio moved with the cap corner.** With one MIM a bit, sized 2.35 to
9.85 um so that the areas doubled at tt, the bank read a worst step of
0.20 LSB at tt, 0.08 LSB at ss and 0.502 LSB at ff against 0.5 (bank bench,
schematic, build/h2/sch_tt, sch_ss, sch_ff). The kit draws a MIM as
(w + dw)(l + dw) with dw of 0.055 um at cap low and 0.245 um at cap high,
so a 2.35 um cap moves about 6% more than a 9.85 um one between tt and
either cap corner, and the area ratio of bit 4 to bit 0 runs from 16.0 at tt
to 17.0 at ff. Each bit now repeats the bit 0 slice, two 2.35 um MIMs, one
W = 3 um switch and two 0.42 um pull-downs, 2^k times. The worst step is
then 0.063, 0.068 and 0.060 LSB at tt, ss and ff on the schematic
(build/h2/sch2_tt, sch2_ss, sch2_ff). The bias resistors stay one pair a
bit.

**Drawn bank heavier at the top bit.** On the extracted layout the worst step
is 0.248, 0.237 and 0.266 LSB at tt, ss and ff, always from code 15 to 16
(bank bench, extracted, build/h2/final_tt, final_ss, final_ff). Each slice
adds about 1.9 fF from each switch node to ground and each bit about 1.1 fF
more through its bias resistor and routes.

**Drawn bank lowers the band.** The extraction adds about 49 fF at
code 0 and lowers the LSB from 5.21 to 4.59 fF at tt, which moves the band
down by some 5%. With the first cut and the extracted bank the qvco deck
spans 4.23 to 4.92 GHz at tt (build/h1/new/qruns/q_old_tt_long), so ss
would miss 4.90 GHz. The extracted cells went into the loop benches
together with a fixed MIM of 5.8 by 5.8 um in place of 8.74 by 8.74 um
(section 1.14).

**Wire loads leave the schematics.** An ideal capacitor fails LVS, so the
estimated wire loads left the gain cell's and the bank's schematics when
they were drawn, 20 fF on each tank node and 5 fF on the tail. With the
loop benches still on the schematics, the band rose by about 1%. The loop
bench then refused its presets, the fit locking at 0.781 V at tt and
0.590 V at ff against 0.92 V, the blocks bench at ff stopped on a settling
fit that moved the frequency by 10.6 MHz, and the drift margin at ff fell
to -0.23 MHz (signoff run of the tree with the loads removed,
build/signoff/grillquad in a copy). The 20 fF a tank node now stands in
``spice/qvco.spice`` as the drawn cells' wiring estimate until their
extractions enter the loop.

**Unit slices carry more switch junction.** With the wiring estimate back,
the loop bench still refused its presets at tt and ss, the fit locking at
1.031 V at code 12 and 1.126 V at code 8 against 0.92 and 0.84 V, while ff
held (CI run of this landing). Each slice's switch is a one-finger device
with its own drain and source, so the bank in its middle codes carries more
capacitance than the shared-diffusion switches did. The presets are now
code 12 at 1.03 V at tt and code 7 at 0.94 V at ss, read from the fit runs
(loop bench, build/s8/loopfix_tt and loopfix_ss). The model's drift case
at tt, at code 10, now needs 1.303 V against the used range's top of
1.294 V, where it held at the bank's first schematic (blocks bench, CI
run), and drift_hold reads 0 at tt as well as ss (open).

**Fixed MIM loads outn more.** The fixed MIM has its bottom plate on outn, as
the schematic orders its pins, so outn carries 20.4 fF to ground where outp
carries 18.6 fF (extracted). The rest of the bank is drawn as mirror images.

**Bench vectors shadowed by node names.** The known-answer case first named
its code node "code", and after each .ac the plot's v(code) hid the loop
counter of the same name, so every code read as code 0. Case decks avoid the
names of the bench's vectors. ngspice's sw element also stays open in .ac
whatever its control voltage, so the case switches its steps with B sources.

**Old cell under new paint.** Magic loads a .mag of the cell's name from the
build folder if an earlier run left one, and the script then paints over the
old geometry. Each script deletes that file first and writes only the GDS.

**Shared guard ring edges.** A pull-down whose ring edge lay on the switch's
ring edge put two rows of tap contacts at different pitches on one strip
(licon.2). The rings now stand 0.28 um apart, and each pull-down ring joins
the ground rail through its own top edge in metal, since LVS refuses a
device whose source reaches its net only through the substrate.

**MIM spacing to other metal3.** Metal3 within 1.2 um of a MIM bottom plate
(capm.2b_a, KLayout) or 1.34 um of a capm (capm.11, Magic) on another net
fails. The bus vias stand 1.9 um outside the unit plates, and the fixed MIM
sits 1.6 um above the ground and bit lines.

**Fixed MIM for gain cell revision 5.** Revision 5 takes its pfet gates
straight from the tanks, which with its wider nfets and gate columns
lowered the band by 4.7 to 7.2%, and its top reached only 4.883, 4.855 and
4.916 GHz at tt, ss and ff (qvco bench, both extractions, section 1.10).
A fixed MIM of 4.6 by 4.6 um in place of 5.8 by 5.8 um (72 fF) lifted the
band to 4.262 to 5.042 GHz at tt, 4.184 to 5.034 GHz at ss and 4.405 to
5.058 GHz at ff with the two-group varactor (build/runs/q46_tt, q46_ss,
q46_ff), but the four-group varactor of section 1.16 then left the top at
4.970 and 4.963 GHz at tt and ss, with 4.8 GHz at codes 4 and 3. The plate
is now 3.3 by 3.3 um (about 24 fF), and the band spans the following
(qvco bench, both extractions, four-group varactor, build/runs/qvco33_tt,
qvco33_ss, qvco33_ff).

======  ===============  ================  ==============  =========
Corner  Band, GHz        4.8 GHz at        Kvco, MHz/V     Swing, V
======  ===============  ================  ==============  =========
tt      4.282 to 5.109   code 9, 0.911 V   213.5           1.048
ss      4.266 to 5.124   code 8, 0.959 V   204.6           0.732
ff      4.398 to 5.097   code 10, 0.838 V  198.3           1.173
======  ===============  ================  ==============  =========

``signoff run signoff/cap_bank.toml`` passes on the new plate, at
4110 um2. The loop bench's presets follow these codes.

**Switch nodes below ground (open, out of reach as drawn).** An on bit holds
its switch nodes x_p and x_n at vss through its pull-downs, with the floating
switch between them as a virtual ground. The tank's current through the bit's
MIMs flows in those devices' channel resistance, and its common-mode part at
twice the carrier ripples the nodes about their mean of 0 V, so the lowest
point is 22 to 38 mV below vss at tt, ss and ff (drift bench, extracted bank,
build/runs/drift_tt, _ss and _ff of the drift branch's runs). A node that
ripples about ground cannot stay above it, so the row needs a mean above vss
by more than the ripple. The cell offers two ways to get one, and neither
was taken. Without the pull-downs the on nodes would sit at the tank's common
mode through the bias resistors, about 0.9 V, and the switch's overdrive would
fall from about 1.3 V to 0.4 V, which by hand raises its resistance about
threefold and lowers the tank's Q at the top codes (not simulated). A small positive level, some 60 mV
held by a decoupling MIM, needs a bias port that the cell does not have and a
redrawn layout. A drain at 38 mV below its p-well forward-biases no junction
to any current that matters, so the row stays listed in ``signoff/pending``.

1.12 Gain cell layout
---------------------

The gain cell is drawn by ``layout/gm_cell.tcl`` with the kit's generators
and hand wiring, as two common-centroid blocks of pieces of half a
transistor's fingers, with the tail mirror below. The traps below were met
while it was drawn for revision 3 of the lagged cell and then for the first
cut.

**First generated device missing.** In batch Magic, ``magic::gencell`` right
after ``load`` made the cell but placed no instance ("Box tool must be
present"), because there is no box until one is set. The script sets
``box values 0 0 0 0`` before every generated device.

**Short-gate fingers are not joined by the generator.** For a transistor
under 0.26 um with more than one finger, the generator puts the gate
contacts on alternate ends of the fingers and joins none of them. A metal1
strap on each end and a metal2 jumper over the guard ring join the two
straps and go on to the gate track.

**Unused gate pads fail minimum area.** With pfets at L = 0.35 um, which
have contacts on both ends of every finger, a strap on the track side alone
left small metal1 pads at the other end (met1.6). Both ends keep a strap.

**Wide-metal halo on the supply bus.** Magic's full rules flagged met2.3a on
the supply bus between the p rows, although no two metal2 edges were closer
than 0.8 um. The source tabs of two neighbouring pieces, each as wide as its
strap, joined the bus into two areas wider than 3 um with a 0.82 um notch,
and the halos of the two wide areas ended 0.26 um apart. The tabs that
leave the straps are at most 2 um wide.

**Via2 on a one-strip drain.** A two-finger piece has a single drain strip,
and its 0.32 um drain tab could not hold a via2 (via2.1a). Every drain tab is
at least 0.6 um wide.

**Pieces of unequal height.** Pieces with narrower fingers than their
neighbours overlapped a shared guard ring side only in part ("can't abut or
partially overlap between subcells"), and separated n wells of p pieces
failed nwell.2a. Such pieces get rings of their own 0.4 um apart, a metal1
line joins their ring ties, and one n well covers the whole p block.

**Output capacitance.** With metal1 over the full length of every source and
drain strip, each output of revision 3 carried 49.8 fF of extracted wiring,
most of it to the neighbouring source strips. Metal1 covers only the half
of each drain strip under its metal2 strap (the generator's viasrc at 55%),
which took 4 fF off each output. Source strips keep full metal1, so that no
strip resistance degenerates the pairs. The first cut's outputs carry
64.6 fF each in all, 10.7 fF of it to vss and 18.3 fF between outp and
outn, against the 10 fF that the schematic estimated (extracted,
build/extracted/gm_cell.spice).

**One-finger pieces lost their source.** Drawn for the first cut, the
coupling nfets (W = 3.8 um, nf = 2) became pieces of one finger each, and
LVS found the source of one upper-row piece on each side floating. The
script shortens the drain strips' metal1 through viasrc, because with an even
count of fingers the generator's source strips are the ones the script wires
as drains. With one finger the parity turns over. A piece with an odd count
of fingers now takes viadrn instead.

**Shortest extra-high poly resistor.** The lag resistors of revision 3
(res_xhigh_po, W = 5.73 um, L = 0.5 um) failed Magic's P+ poly.1a
(uhrpoly width under 0.35 um), since the generator draws the body 0.16 um
shorter than L. The kit's KLayout deck passed it. L = 0.51 um draws clean.

**Gain cell bench on the extracted cell.** The bench first probed drain
currents by schematic instance, which the flat, per-finger extracted
netlist does not keep. ``benches/gm_cell.py`` now writes the deck's probes
from the netlist it is given, one a piece, with the sign of its type and
output, and takes the ports as gate nets where the cell has no lag network.
ngspice gives a device's [id] from its higher end to its lower one whichever
end the netlist names the drain, so a piece drawn with source and drain
exchanged keeps the sign of its type (scratch run, extracted revision 3).

**Pfet gates on the ports.** In revision 5 the p block's devices take the
gate keys p_gate_n, p_gate_p, p_couple_p and p_couple_n, whose nets are
outn, outp, cplp and cpln. Their gate tracks run to four metal2 columns
0.8 and 1.6 um outside the lagged nfet columns, and a via2 joins each to
the output trunk's metal3 strap (outp, outn) or to the coupling input's
metal3, which now runs in from the column as in the cell without
resistors. Each column spans only its own tracks and its joint, so the
lagged columns stop at the n block and its resistors. The resistors and plates stand 1.6 um
further out, and the cell measures 48.3 by 55.8 um (2694 um2, against
2435 um2 for revision 4). DRC, LVS and PEX passed on the first draw. The
columns and tracks add wiring to the tanks, 67.1 fF on outp and 19.2 fF on
cplp against 53.9 and 6.3 fF for revision 4 (extracted, signoff extract),
which is part of the fall of the band in section 1.10.

1.13 Quadrature bench under mismatch
------------------------------------

**Buffer delay match misses its budget (open).** On the first-cut gain cell
and the bank's first schematic, six mismatch samples at tt gave a skew of
the Q buffer chain less the I chain of -0.95 to +0.95 ps, sigma 0.72 ps,
against the 0.2 ps of the quadrature budget (R18). The output quadrature
error ran from -2.87 to +1.47 degrees, sigma 1.81, and one sample missed the
2.5 degree row, while the tanks alone gave -2.17 to +0.84 degrees, sigma 1.01
(qvco_mm bench, build/h4/old_mm6_tt, schematic). The nominal samples read
-0.11, -0.13 and -0.11 degrees at the outputs at tt, ss and ff, of which the
buffers give -0.065, -0.082 and -0.073 ps (build/h4/old_nom_tt, old_nom_ss,
old_nom_ff). On revision 2 of the lagged cell the tanks swung 0.28 to 0.40 V
a side, the tank error ran from -0.54 to +0.92 degrees, sigma 0.57, but the
buffer skew from -2.44 to +2.07 ps, sigma 1.62, and the output error from
-3.38 to +4.51 degrees (build/h4/mm6_tt). The buffers' match worsens as the
swing falls. They need a larger swing, more gain ahead of the first
self-biased stage, or devices sized for 0.2 ps.

**Buffer skew after an abrupt start.** With a start of five cycles of 1 mA,
Q a hard cosine and I a sine, the skew started at -0.36 ps and settled to
-0.065 ps with a time constant of about 6 ns, as both chains' self-biased
input stages settled (scratch runs, schematic, tt, 50 ns). Under a
raised-cosine envelope over the same five cycles both tanks and both buffers
start alike, and the skew stays within 0.01 ps of its settled value from
3.6 ns on. The bench kicks that way.

**Slow wander of the buffer's input bias (open).** In the same 50 ns run the
DC difference between gate_p and gate_n of each buffer swung by about
±48 mV with a period of about 48 ns and no sign of decay, I and Q out of
step. Means over 20 cycles of the output quadrature moved by less than 0.01
degrees with it. Its effect on duty cycle and jitter has not been checked.

**Quadrature after a one-code step.** A settling time of 2.5 ns after the
search's last code change left the tank quadrature moving through the
window, 0.11 degrees at its start and -0.03 at its end. The chosen code now
settles for 4 ns, and the drift of the output quadrature from the first to
the last half of the window, printed as quad_change_deg, reads -0.003 to
-0.03 degrees at the three corners.

**A shorter search lands on the wrong code.** Counts of one period from
0.3 ns after each code change, 0.8 ns a step, chose code 8 at 4.895 GHz at
tt where the search of 1 ns steps and two-period counts chose code 11 at
4.815 GHz. The frequency right after a code change still carries the phase
transient, so the search keeps 1 ns a step. On the drawn bank it takes
2.5 ns a step (section 1.14).

**Meas keeps seven digits.** A measured crossing time near 10 ns comes back
rounded to 0.01 ps, 0.017 degrees at 4.8 GHz, because meas stores its result
through a printed number. Every edge of the window is taken as a trig at the
window's start and a targ at the edge, which keeps 0.001 ps. $& prints six
digits even with numdgt set, so the bench never takes a lag from a time
passed to a meas bound.

**Transient that runs to its end.** A transient ended at its stop time took
a last step of 5e-24 s and failed with "Timestep too small" on the branch of
a behavioural source. Each transient ends on a stop 20 ps short of its end,
and a reset comes between transients. The reset keeps the sample's mismatch
(a mismatch deck of one device, seeds 7 and 8, same current before and
after), but drops the deck's alterations and saves, which the bench sets
again.

**Coarse steps read frequency low.** The order runs take 8 and 16 ps steps.
At 16 ps the reversed mode read 4.523 GHz against 4.554 GHz at 4 ps, while
the lag and order_ok matched, so those runs report order only.

**Restart from rest.** The sequencer holds en_vco low for 1 us, and the bench
restarts from rest in a second transient of the same run. A restart that has
not grown and settled 13 ns after en_vco rises runs on to 25 ns, since the
sequencer waits far longer before it reads order_ok.

**Thirty samples on the extracted cells (missed).** ``make quadrature`` on
commit 9735144, with the first-cut gain cell and the bank extracted and the
matched buffers of 1.2, gave the figures below (build/quadrature/tt, ss,
ff). Its first ten samples at each corner equal those of the CI run.

======  ====================  ====================  ====================  ===========
Corner  Error at the outputs  Error at the tanks    Buffer skew           Outside
                                                                          ±2.5°
======  ====================  ====================  ====================  ===========
tt      -3.50 to +3.08°,      -2.77 to +2.36°,      -0.86 to +0.53 ps,    4 of 30
        σ 1.61°               σ 1.35°               σ 0.33 ps
ss      -4.47 to +3.50°,      -3.88 to +2.71°,      -1.03 to +0.59 ps,    7 of 30
        σ 2.06°               σ 1.79°               σ 0.39 ps
ff      -2.70 to +2.32°,      -2.07 to +2.17°,      -0.66 to +0.38 ps,    1 of 30
        σ 1.21°               σ 1.02°               σ 0.24 ps
======  ====================  ====================  ====================  ===========

The buffers now take about an eighth of the variance at tt and the tanks the
rest, so the row waits on the stronger coupling of 1.10.

1.14 Drawn cells in the loop
----------------------------

The loop, blocks, loopgain, drift, order, qvco and qvco_mm benches simulate
the extractions of the gain cell and the band bank, and the 20 fF a tank
node of estimated wiring has left ``spice/qvco.spice``.

**Extracted cells lower the band by 9.5%.** With both extractions in and
the wiring estimate out, the qvco bench spanned 4.03 to 4.65 GHz at tt
against 4.28 to 5.14 GHz before, a rise of 22% in the tank's capacitance
(qvco bench, tt, extracted cells against schematics). The bank adds about
39 fF net of the estimate, and the gain cell about 49 fF, of which 18.3 fF
lies between outp and outn and 17 fF from each output to vdd. The fixed MIM
went from 8.74 to 5.8 um a side, about 159 to 72 fF, and the qvco bench then
read 4.35 to 5.15 GHz at tt. The blocks bench gives the band rows in
section 2 of the README. The bank's worst step on its extraction is 0.239 to
0.268 LSB over the corners with the smaller MIM (signoff run of
``signoff/cap_bank.toml``).

**Bank bits switch slowly.** On the extracted bank a change of bit 2, 3 or 4
shows in the frequency only 1.2 to 1.8 ns later, the longest at ss, and a
bit going on first lets the frequency rise while the lower bits release.
The blocks bench's band sweep read code 16 at ss at 4.93 GHz at its low
control voltage, about 0.5 GHz high, because it counted 1.25 ns after the
change, and the model's parameters then failed on a band that fell with
vctrl. The sweep now waits 2.2 ns more after any change of bits 2 to 4, and
the qvco_mm search 2.5 ns a step, where 1 ns had put it at code 7 at
4.91 GHz at tt. The logic's search windows are microseconds long, so the
product does not see this delay.

**Fine curve fitted past its guard.** The fine tuning curve's settling fit
moved the frequency at 1.3 V by 10.4 MHz at tt and at 0.3 V by -44 MHz at
ff, past the 10 MHz that the bench allows it to extrapolate. After a vctrl
step the varactor gates settle with a time constant that grows from 0.1 ns
at 0.3 V to 4 ns at 1.3 V and beyond, and the first point also carries the
switch to the locking code. Each point now waits 4 ns before its count in
place of 1.95 ns, and the fit's time constants run to 8 ns.

**Extracted cells slow the decks.** The extracted gain cell is 85 devices,
one a finger, against 8 in its schematic, and with its coupling capacitors
the decks ran about 1.7 to 2 times as long. The order bench passed its
10 minute limit and the drift bench its 15 minutes at tt. Their limits are
now 20 and 30 minutes. The loop bench now folds parallel devices as the
blocks bench does where no mismatch is drawn, and took 21 to 25 minutes a
corner. The divider bench, 2.8 CPU minutes alone, passed its 8 minute limit
under the load of a whole CI run, and has 20 minutes.

**Loop presets moved.** With the extracted cells the loop bench's fit locked
at 0.860 V at code 12 at tt and at 0.465 V at code 7 at ss, so the presets
are now code 12 at 0.86 V, code 8 at 0.78 V and code 17 at 0.88 V at tt, ss
and ff. The fits then locked at 0.868, 0.728 and 0.879 V (loop bench,
extracted cells).

**Settled error still moving at ff.** At ff the settling run's mean error
of its last ten cycles moved by 0.30 ps from the ten before, past the
0.2 ps row, while tt and ss read 0.007 and 0.075 ps. The run started in
lock settles on the slow closed-loop pole at the filter zero, about 0.43 us
at ff, and 1 us left about a tenth of the static offset's approach. The
run in lock now takes 1.5 us.

**Tanks spread more on the extracted cell (open).** On the extracted
first-cut cell and bank the first 15 samples of ``make quadrature`` at tt
gave a tank error of -3.10 to +1.67 degrees, sigma 1.32, against 0.79 on the
schematics, and a buffer skew of -2.71 to +1.36 ps, sigma 0.96 ps. The
output error ran from -6.75 to +2.66 degrees, sigma 2.56, and 4 samples
missed 2.5 degrees. Every sample toggled the half-swing buffer and reached
the wanted order from a reversed start. The extraction draws mismatch for
each of the cell's fingers, and its wiring lowers the coupling's share of
the tank current. The run was stopped after 15 of its 30 samples for time.
The nominal sample reads -0.111 and -0.113 degrees at the outputs at tt
and ff, of which the tanks give 0.022 and 0.016 (qvco_mm, extracted cells).

**Spurious operating point at ss.** With an initial condition on the I
tank alone, the operating point at ss put the Q tank below ground and the
Q bank's bit 4 plates at 13 and 178 V in the drift bench's first sweep
point (R36). A scratch operating point of the drift deck at ss and 25 °C
found the same at code 12, q_p at 0.40 V and those plates at 1210 V, while
codes 0 and 8 were sane with q_p near 0.66 V. A nodeset on the Q tank at
mid supply gave the sane point at every code tried (0, 3, 4, 7, 12, 13, 16,
20, 24, 28 and 31). An operating point that the nodeset only guides keeps
the Q tank at its own common mode, which an .ic at vdd/2 would not, and
where the old start was sane it is the same point, q_p reading 0.66096 V
either way at codes 0 and 8, so the settled frequencies do not move.
Every deck that starts the QVCO now holds the I tank by its .ic and guides
the Q tank by a nodeset: the qvco, tuning and drift decks, the blocks
bench's sweep, ratio, ISF and drift decks, and the loop bench's fit and
transistor runs. The qvco_mm deck starts from a balanced point, so both of
its tanks take a nodeset at mid supply. The noise deck holds all four tank
nodes by sources, and the ratio deck's reversed path had both tanks set.

**Timestep too small at ss had the same cause.** The qvco_mm deck stopped
with "Timestep too small" at the first resume after a band code change at
ss. With the nodeset its nominal run and three mismatch samples at ss
passed every code change and reached the window (build/runs/qvco_mm_ss_nom,
build/runs/qvco_mm_ss_mm3), so the deck keeps its one transient with
resumes.

**Oscillator decays at ss (open).** On revision 3 of the gain cell at
2.4 mA a core, extracted with the bank, the QVCO does not hold its swing at
ss. In a 20 ns scratch run of the drift deck at ss, code 12 and 0.855 V,
the I tank's differential peak fell from 0.38 V at 2 ns to 0.12 V at 20 ns
at 105 °C, and to 5 mV at 4 ns and nothing from 6 ns at -40 °C. The drift
bench at ss, whose bias currents are ideal, landed on code 12, read its
25 °C sweep without complaint, and then read the dying tank at -40 °C and
1.71 V as a frequency still moving 3.56 MHz (build/runs/drift_ss). It now fails such a run by name, where the I tank
peaks below 50 mV differential over the count window, and at ss it then
stops at its first sweep point, 25 °C and 0.405 V, where the I tank peaks
at 22 mV at 6.5 ns (build/runs/drift_ss_b). The qvco_mm nominal
at ss read 0.060 V a side in its window, the half-swing buffer never
toggled, and the restart from rest had 2 mV at 25 ns. In all three mismatch
samples at ss a buffer output never crossed mid supply, so they give no
quadrature figure. The gain cell's tail current and lag network are being
changed for this (R24).

**Drift at tt on revision 3 (open).** With the nodeset the drift bench
runs through at tt. It landed on code 18 at 0.9 V and read 4775 to
4792 MHz at -40 °C and 4859 to 4863 MHz at 105 °C, a worst drift of
87.5 MHz, while Kvco held 10% of its mean only from 0.75 to 1.05 V, so
drift_margin read -89.5 MHz. The lowest I tank peak over its runs was
0.113 V differential (build/runs/drift_tt). The drift is to be read again on
the final gain cell before the varactor bias is touched.

**Half-swing buffer voided the quadrature figures.** A half-swing buffer
that never toggled stopped the qvco_mm deck with a missing buffer edge, so
the quadrature at ss was lost with it. The margin buffer now sets
half_swing_ok to 0 and half_swing_toggles to 0 where its output never
crosses mid supply in the window, and the other figures stand. A missing
half-swing clock still fails the deck.

**Fine curve's first point read the code switch.** On revision 3 the
blocks bench at tt placed the fine curve at code 17, and its first point,
which also carries the switch from code 0 of the sweep, started its
settling fit 0.2 ns after the switch, while bits 4 and 0 were still
switching. The fit moved that point 15.6 MHz below its last count, past the
10 MHz guard (build/runs/blocks_tt). The first point now waits 2.2 ns more,
as the band sweep does after a step of bits 2 to 4, and the bench met every
row at tt but bandwidth_high (build/runs/blocks_tt_b).

**Blocks bench read a dead tank at ss.** At ss the band sweep's tank
peaked at 0.25 V differential at code 0 after its start and fell to nothing
by code 23, and the fine curve's points peaked below 5 mV, yet the bench
read their ringing as a band of 4.30 to 5.26 GHz with a used range of only
0.70 to 0.90 V, and stopped where the model locked band 13 at 0.910 V
(build/runs/blocks_ss). The sweep and the fine curve now fail where the
tank peaks below 50 mV differential.

**Loop presets moved with revision 3.** The gain cell of revision 3 raised
the band by about five codes. The blocks bench placed the fine curve at
code 17 and 0.849 V at tt and at code 24 and 0.950 V at ff, and the loop
presets are now code 17 at 0.84 V, code 13 at 0.82 V and code 24 at 0.95 V
at tt, ss and ff. The loop bench's fit at tt locked at 0.825 V
(build/runs/loop_tt).

**Loop does not lock at ss (open).** At ss the loop bench's fit at code 13
passed its preset check on a tank that peaked at 0.11 to 0.15 V
differential in its count windows. In the transistor run, with the bias
block, the tank held about 0.29 V differential, but only 1 of its 11
reference cycles was locked (build/runs/loop_ss). The loop bench met every
row at tt and ff (build/runs/loop_tt, loop_ff). The weak tank at ss is the
cause to mend first.

**Band sits high at tt and ff.** On revision 3 the band ran from 4.451 to
5.430 GHz at tt and from 4.614 to 5.482 GHz at ff (blocks bench, extracted
cells, build/runs/blocks_tt_b and blocks_ff), so range_low holds by 249 and
86 MHz and range_high by 530 and 582 MHz. The fixed MIM of the bank is to
grow to centre the band, by about 3% in frequency at tt, once the gain cell
and the buffers have landed.

**Quadrature bench cost.** Mismatch samples now skip the reversed start,
which the nominal run keeps, and read the header's mc_mm_switch through a
source to tell them apart. The search skips a neighbour it has counted
already, the chosen code settles 4 ns from its last change rather than
from the end of the search, and the window is 15 periods of the chosen
code's counted frequency in place of 3.2 ns. The quadrature transient ends
at 16.4 to 18.9 ns in place of 21.5 ns. The nominal run at tt took 154 s of
CPU against 188 s before and read the same figures within 0.005 degrees
(build/runs/qvco_mm_tt_nom_b against qvco_mm_tt_nom), and three mismatch
samples at tt took 136 to 156 s each (build/runs/qvco_mm_tt_mm3). The
nominal run at ss took 122 s against 142 s (build/runs/qvco_mm_ss_nom_b),
and its figures moved by up to 0.08 degrees with the earlier window, as its
weak tank was still changing (quad_change_deg -0.22).

1.15 Quadrature share of the tanks
----------------------------------

This section finds which devices carry the tanks' quadrature error under
mismatch, from one-sided perturbations of a nominal deck rather than from
many mismatch samples. All runs are at tt with both extracted cells and
revision 3 of the lagged gain cell as last drawn (section 1.10, commit
4075b0e, W2/W1 = 0.4, 90:1 tail, C1, C2 5 by 14 um), which is not in the
product, so the study guides its next revision.

**Deck.** The tank_quadrature bench (``benches/tank_quadrature.sp``) runs
the QVCO with the load set of the qvco_mm bench, the divider and its dummy,
the order detector and both buffers into 20 fF, at code 17 and 0.9 V. Both
tanks take an initial condition (R36) and the raised-cosine kick of the
qvco_mm bench starts Q behind I. After 12 ns it reads the lag of Q behind
I at the tanks over 16 whole I cycles, less 90 degrees, and prints the
drift between the window's halves. Its runs read as follows.

==========================  ==========  ===========  ==========  ===========  ==========
Run                         Frequency   Swing, V     Error       Drift        CPU
==========================  ==========  ===========  ==========  ===========  ==========
build/runs/tq_nom_tt        4.945 GHz   1.097        +0.0203     +0.028       90 s
build/runs/tq_nom17_tt      4.811 GHz   1.072        +0.0182     +0.011       116 s
==========================  ==========  ===========  ==========  ===========  ==========

Errors and drifts are in degrees, and swings are differential peak. The
first run was at code 12 with 8 ns of settling and is kept only as the
reason for code 17. The deck's measurement is tested on two ideal tanks
with a set lag, both signs, twice the error, the reversed order, and a Q
tank missing or still, which must fail (``tests/test_tank_quadrature_deck.py``).

**Perturbations.** ``tools/tank_sensitivity.py`` copies the expanded deck
and cells of build/runs/tq_nom17_tt, appends a changed copy of the
extracted gain cell, bank, varactor or coil under a new name, and switches
only the I core to it, so the Q core and the product's netlists stay as
they are. A threshold shift is a 5 mV source between a gate net and the
gates of the group's fingers, which lowers those gates by 5 mV, on both
halves of a pair. A lag resistor is lengthened by the kit model's formula
for +1% of its resistance, and a MIM widened for +1% of its area. The bank
takes +0.5% on the area of all 63 of its MIMs, the varactor +0.5% on the
width of its 24 fingers (0.474% of its capacitance, the mean of cmin and
cmax by the kit's formula), and the coil +0.5% on both halves at a fixed
Q. Each run took about 108 s of CPU time (build/runs/tq_sens/NAME).

**Kit mismatch.** The sigmas come from the kit's ngspice models. The FET
thresholds take ``sw_mm_vth0`` of ``models_global.spice`` over the root of
the device's gate area (5.456 mV um for nfet_01v8_lvt, 5.856 for pfet_01v8,
3.356 for nfet_01v8 with its geometry factor from ``models_fet.spice``),
which is also the sigma of a group's mean when each finger draws its own.
The MIM takes ``sw_mm_cmim``, 0.47% um over the root of (w + 0.15)(l +
0.15). The xhigh_po resistor takes ``sw_mm_sky130_fd_pr__res_xhigh_po``,
4.64% um on its body over the root of w l, and
``sw_mm_sky130_fd_pr__res_generic_po_head``, 6.3% over the root of w on both
heads, which draw together (``models_resistors.spice``). The varactor takes
the six mismatch slopes of
``libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_var_hvt.model.spice`` for
its 24 fingers of 12 by 0.3 um a core. The bank's sigma counts the 17 slices
on at code 17, each two 2.35 um MIMs in series, and the 5.8 um fixed MIM.
The coil has no mismatch in the kit.

**Ranking.** The table below gives, for each group, the run's shift, the
sensitivity of one device, its sigma, the number of independent devices
(both sides in both cores for a pair, both cores for a whole block), the
group's sigma of the tank error and its share of the variance
(``python3 tools/tank_sensitivity.py --table build/runs/tq_sens``).

======================  ==========  ===========  ===========  =======  ==========  ======
Group                   Run shift   Sensitivity  Kit sigma    Devices  Sigma, deg  Share
======================  ==========  ===========  ===========  =======  ==========  ======
R1, R2 cross lag        +0.1985     +0.0993 /%   2.14%        4        0.424       38.6%
varactor                -0.0767     -0.162 /%    1.32%        2        0.302       19.5%
R3, R4 coupling lag     -0.1622     -0.0811 /%   1.54%        4        0.250       13.4%
M5, M6 coupling nfet    -0.2938     -0.0294 /mV  4.07 mV      4        0.239       12.2%
M3, M4 cross pfet       -0.4920     -0.0492 /mV  2.39 mV      4        0.235       11.9%
M1, M2 cross nfet       +0.2475     +0.0248 /mV  2.57 mV      4        0.127       3.5%
bank                    -0.4873     -0.975 /%    0.037%       2        0.051       0.6%
M7, M8 coupling pfet    -0.0498     -0.0050 /mV  3.78 mV      4        0.038       0.3%
C3, C4 coupling lag     +0.0395     +0.0197 /%   0.184%       4        0.007       0.0%
M10 tail                -0.0142     -0.0028 /mV  0.28 mV      2        0.001       0.0%
C1, C2 cross lag        +0.0111     +0.0056 /%   0.055%       4        0.001       0.0%
sum                                                                    0.683
======================  ==========  ===========  ===========  =======  ==========  ======

Shifts and sensitivities are in degrees of tank error. The lag resistors
carry half of the variance, because the xhigh_po resistor of 5.73 um by
0.51 um matches to 2.1% where the MIMs across them match to 0.06%. The
coil moved the error by -1.33 degrees for 0.5% of one core's inductance
(-2.65 degrees a percent), the largest sensitivity of all, but has no kit
figure and stays out of the sum.

**Symmetry checks.** The table takes one device as half of its pair's
shift and the Q core as the I core's mirror. M1 alone moved the error by
+0.1222 degrees against +0.1238 for half the pair, R1 alone by +0.0990
against +0.0993, and the cross nfets, R1 and R2 and the varactor in the Q
core by -0.2475, -0.1990 and +0.0766 against +0.2475, +0.1985 and -0.0767
in the I core (build/runs/tq_sens/m1, r1, cross_n_q, r1r2_q, varactor_q).

**Sizes that would lower the tanks' sigma.** The estimates below keep each
device's sensitivity as measured and scale its sigma with its area, and
the sums are those of the table with the change made in all four devices.
The QVCO's share of the quadrature budget is 0.5 degrees sigma
(architecture.md section 4).

=====================================================  ==========  ==========  =============================================
Change, in both cores                                  Group, deg  Sum, deg    Cost
=====================================================  ==========  ==========  =============================================
none                                                               0.683
R1 to R4 each two resistors of twice the value in      0.230,      0.542       -12.9 MHz (-0.27%) and swing 1.072 to
parallel, 5.73 by 1.11 um and 5.73 by 2.69 um          0.129                   1.061 V (-1.0%) at the same current,
(2.14% to 1.16%, 1.54% to 0.80%)                                               nominal error +0.018 unchanged, and 12.7
                                                                               and 30.8 um2 of body for 2.9 and 7.4
as above, R1, R2 as three of 5.73 by 1.71 um           0.158       0.515       -18.5 MHz (-0.38%) and swing 1.053 V
(0.79%)                                                                        (-1.8%), nominal error +0.018, and 29.4
                                                                               um2 of body for R1
as above, M5, M6 24 by 0.3 um (4 times the area at     0.120       0.472       coupling gates from about 15 to 60 fF of
the same W/L, 2.03 mV)                                                         channel, R3, R4 about 4 times lower to hold
                                                                               the lag, not simulated
as above, M3, M4 80 by 0.3 um (2.39 to 1.20 mV)        0.118       0.425       cross gates from about 50 to 200 fF, the
                                                                               band lower, not simulated
=====================================================  ==========  ==========  =============================================

The rows of resistors in parallel were run with both cores changed
(build/runs/tq_sens/parallel and parallel3, nominal, extracted cells
otherwise unchanged, about 100 s of CPU each). The parallel resistors' own
poly capacitance to the substrate, which the kit's model carries, lowers the
frequency and the swing, and the tail current is unchanged. The gm bench was
not run on them, so the cross gates' lag and the current phase at the other
corners are not known. Two resistors in parallel bring the sum to 0.54
degrees, three for R1 and R2 to 0.52, and the wider coupling nfets then to
0.47. Larger coupling and cross devices each take about four times the gate
capacitance on nodes that set the lag, so they need the lag network
redesigned, and the lower R3, R4 then match worse unless they too go in
parallel. The varactor's sigma is set by its total area at the capacitance
that the tuning range needs. Fingers of 0.6 um in place of 0.3 um at the
same capacitance give 1.36% in place of 1.32% by the kit's formula, so its
share falls only with a larger varactor behind a smaller series MIM, which
was not studied. The MIMs C1 to C4, the bank, the tail and M7, M8 carry
under 1% of the variance and need no change.

**Sum against the measured sigma.** The sum of 0.68 degrees belongs to the
cell as now drawn, while the sigmas measured before came from other cells,
0.49 degrees on 30 samples of revision 3's schematic with C1, C2 of 31 fF
and the 47.5:1 tail (R35), and 1.32 degrees on 15 samples of the extracted
first-cut cell (section 1.14). Mismatch samples of the tank_quadrature
bench itself therefore check the sum on this cell. They draw every device
of the deck, the loads, bank switches and varactor bias included, which
the perturbations leave out.

=================================  =======  ==================  ==========  ======
Run                                Samples  Tank error, deg     Sigma, deg  CPU
=================================  =======  ==================  ==========  ======
build/runs/tq_mm12_tt              12       -1.374 to +0.940    0.604       20 min
build/runs/tq_mm12b_tt, seed 2     12       -2.078 to +1.769    0.924       18 min
both                               24       -2.078 to +1.769    0.764
=================================  =======  ==================  ==========  ======

The 24 samples put the sigma between 0.59 and 1.07 degrees at 95%
confidence, so they agree with the 0.68 degrees of the sum. If the
difference were real, the devices that were not perturbed would add about
0.34 degrees in quadrature, but 24 samples cannot tell that from none.

**Not run.** The study is at tt and 25 °C only, at one code and control
voltage. No perturbation was run on the loads (divider, dummy, order
detector and buffer inputs), the bank's switches, the varactor's bias
network, the start kick or the bias mirror. M9 sets both tails through the
shared ibias node and so moves both cores alike. The coil carries no kit
mismatch, so its 2.65 degrees a percent is not turned into a sigma. The
sizings of the coupling and cross devices were not simulated, the gm bench
was not run on the parallel resistors, no mismatch samples were run on
them, and the 30-sample run of the
cell with qvco_mm was not made. The product's schematics are unchanged.

1.16 Staggered varactor and tune bias
-------------------------------------

Each core's varactor now holds four groups of cap_var_hvt, each AC-coupled
to the tank by its own MIM and biased through 3.3 kOhm from its own tap
(``xschem/varactor.sch``). The taps, a park tap for hold and the pump's
reference come from one tune_bias leaf shared by both cores
(``xschem/tune_bias.sch``), instanced once in ``spice/qvco.spice``. The
groups are listed below, taps at 25 °C and tt.

=====  ==========  =========  =========  ========================
Group  Varactors   MIM side   Tap, V     Tap slope, mV/K
=====  ==========  =========  =========  ========================
tap3   5 of 12 um  9.34 um    1.417      -1.56
tap2   2 of 12 um  5.92 um    1.179      -1.65
tap1   2 of 12 um  5.92 um    0.941      -1.75
tap0   6 of 12 um  10.24 um   0.703      -1.84
=====  ==========  =========  =========  ========================

**Group choice.** A scratch deck drove one group side (MIM, feed and six
varactors) at 0.5 V peak and 4.8 GHz from an ideal source and read its
fundamental capacitance against the tap less vctrl at tt, ss and ff and at
-40, 25 and 105 °C. A group is steepest at a tap less vctrl of about
0.25 V and falls from about 95 to 45 fF a side over 0.8 V. Summed groups on a
tank of 1 pF a side, scaled so that today's two groups read the measured
gain, gave the used range for any set of taps and counts. Three groups
(6, 2, 5) reached 164 to 178 MHz in that model, four groups with heavy outer
and light inner groups 150 to 191 MHz, and the bottom tap had to stay near
a PNP's Veb of 0.70 V while the top tap stayed low enough for its mirror
at -40 °C and 1.71 V, which left 1.42 V. Four groups of 6, 2, 2 and 5
with taps 0.24 V apart were kept, since the ports carry four taps.

**Tune bias.** A Banba bandgap (Q1 against eight, R1 27 kOhm, R2 283 kOhm,
an NMOS-input amplifier and a start-up that pulls the mirror gate down
until na passes about 0.4 V) sets 4.5 uA that holds against temperature.
Its mirror drives 0.450 V across R3 for vref, 9 uA into a string of six
13 kOhm units on four PNPs for the taps, and 4.5 uA into 172 kOhm for the
park tap. The PNPs set tap0 at Veb, falling 1.84 mV/K, the string sets the
spacing, and so the taps track temperature while vref and park do not. Each
tap and park leaves through 400 kOhm and 2 pF, vref through 100 kOhm and
1 pF. en low holds the mirrors and the amplifier's tail off.

**Park that followed the taps spent the whole tank drift (fixed).** With the
park one string unit above tap0, falling with the taps, the drift bench
read margins of -17.6, -48.6 and -13.7 MHz at tt, ss and ff (build/runs/
drift_tt, drift_ss, drift_ff, first four-group cut of 10 um varactors,
park on the string). The used range moves in vctrl with the taps, so at the
range's own centre the frequency keeps the tank's drift at a fixed tap
bias, 66 MHz from -40 to 105 °C at tt, while at a fixed vctrl the taps
cancel it to 14 MHz. A park that holds against temperature sits near a
fixed frequency, and the ranges then need to reach only half the tank's
drift on each side. The same sweeps, read again with a park fixed against
temperature, gave their best at 0.87 V at tt, 0.72 V at ss and 0.88 V at
ff. The park now comes from its own mirror branch at 0.79 V.

**Range moves with the process corner (open).** The used range sits about
0.15 V lower at ss than at tt and ff at the same taps, so a park fixed in
volts is off centre by about 0.075 V at ss and at tt. The varactors were
widened from 10 to 12 um, which widens the range in MHz and lifts the
margin at every corner, at a mean Kvco about 1.27 times that of the drift
bench's first cut (253.5 against 200.2 MHz/V at tt), so the pump's current
is to be scaled by about 0.79.

**Operating point overflowed the varactor model (fixed).** From an all-zero
guess the first Newton steps put the tap mirror gate at 0 V, its current of
about a milliamp into the string drove the taps and the varactor gates to
hundreds of volts, and the kit varactor's log(cosh) overflowed. ngspice
recovered by gmin stepping, but signoff reads the error and counted the
runs above as not measured, and in the first run at ss the tune_bias
settled at -40 °C and 1.89 V with its park 70 mV high. A nodeset on the tap
mirror gate at vdd less 0.75 V cleared the drift bench at every corner
(build/runs/drift2_tt, drift2_ss, drift2_ff), but the qvco bench at ss and
105 °C still overflowed once in the tap0 group (build/runs/qvco2_ss). Every
deck with the QVCO keeps that nodeset, and the qvco deck also guides the
tap string and its outputs, which cleared its operating point at ss in a
scratch run. Starting the operating point with gmin stepping
(``.options noopiter``) cleared the qvco point but overflowed in most of the
drift bench's runs at ss (build/runs/drift3_ss, stopped), so it was dropped.

**Tap noise above the filter resistor (open).** With 100 kOhm filters the
taps carried 353 nV/rtHz at 100 kHz and 116 nV/rtHz at 1 MHz on tap3
against the resistor's 40 nV/rtHz (tune_bias bench, tt, build/runs/
tune_bias_tt), because the string current's mirror noise flows through up
to 80 kOhm of string. The filters are 400 kOhm, and tap3 now reads 51
nV/rtHz at 1 MHz. An estimate from these densities, taken as one source
and weighted by each group's share of Kvco at the park voltage from the
group model above (0.44, 0.23, 0.20 and 0.14 from tap0 up), gives about
18 nV/rtHz at 1 MHz and an open-loop -110 dBc/Hz at 1 MHz from the taps at
tt. The blocks bench now measures the taps at its own corner
(benches/blocks_taps.py). One .noise run of the leaf, loaded by the
varactor groups of both cores with the tank nets and vctrl held, gives each
tap's density over the budget's grid. One transient of six oscillator paths
at the locking code and vctrl, one with each tap held 25 mV above the first
path's tap and one with vctrl 25 mV up, gives each tap's gain. The budget
adds the taps as the sum of K^2 S / (2 f^2), shaped by the loop as the VCO's
own noise. The table below gives the figures (build/runs/taps_blocks_tt,
taps_blocks_ss, taps_blocks_ff, schematic blocks, model loop, estimated
from .noise and tap steps, never from a noiseless transient).

====================================  ===========  ===========  ===========
Figure                                tt           ss           ff
====================================  ===========  ===========  ===========
code and vctrl                        8, 0.845 V   7, 0.815 V   10, 0.933 V
tap0 to tap3 gain, MHz/V              -117, -74,   -27, -59,    -152, -67,
                                      -67, -55     -108, -144   -44, -32
tap3 noise at 1 MHz, nV/rtHz          31.1         35.7         30.4
vctrl gain, MHz/V                     273.8        294.8        271.5
taps' L at 1 MHz, dBc/Hz              -114.5       -107.3       -118.1
taps' jitter, fs                      96           279          64
taps' share of jitter variance, %     1.05         6.18         0.61
jitter less the taps' line, ps        0.936        1.088        0.813
jitter with the taps, ps              0.941        1.123        0.815
====================================  ===========  ===========  ===========

The varactor load lowers tap3 from 51 to 31 nV/rtHz at 1 MHz at tt. At ss
the taps sit low at 105 °C and the top groups carry most of the gain, so
the taps add most there. The tap gains sum to 1.09 to 1.14 times the vctrl
gain, so a group does not follow its gate less its well alone. The kit's
varactor has a substrate terminal beside its well, the likely cause, which
was not looked into further. Open-loop the taps lie above the VCO's own noise below about
1 MHz at tt (-77 against -88 dBc/Hz at 100 kHz), where the loop suppresses
them. The noise of the varactor gates' feed resistors is not in this line.

**Supply push on the top tap.** At -40 °C and 1.71 V the tap mirror keeps
only about 0.2 V, and tap3 moves 24 to 32 mV over 1.71 to 1.89 V, tap1
8 to 11 mV, tap0 under 1 mV (tune_bias bench). At the park voltage the top
group is near its flat end, and the drift bench's supply drift at a fixed
vctrl stays at 3.4 to 5.8 MHz.

**Drift bench.** The bench lands at 25 °C and the corner's supply with vctrl
at the park tap, then takes a tuning curve of seven runs 0.15 V apart
centred on the park tap at that temperature and supply for 25 °C and each
of the four ends, and two runs on the codes beside the landing. The landing
is half the wider of those two steps plus one count of 512 (9.375 MHz). The
margin is the least reach left over every pair of a search condition and a
loop condition: the loop condition's used range must hold the search
condition's frequency at its park tap plus and minus the landing. Its
measurement is tested on an ideal oscillator whose range moves with its
park tap, with the worst pair in each order, a bowed band whose two steps
differ, and a missing park tap, which must fail
(``tests/test_drift_deck.py``).

The results at each corner are listed below (schematic varactor and
tune_bias with the extracted gain cell and bank, as the benches use them;
drift bench, build/runs/drift2_tt, drift2_ss, drift2_ff).

==============================  ===============  ===============  ===============
Figure                          tt               ss               ff
==============================  ===============  ===============  ===============
code, band step D, MHz          8, 26.4          7, 31.8          12, 20.2
landing D/2 + e, MHz            22.6             25.3             19.5
park at 25 °C, V                0.791            0.790            0.793
used range at 25 °C, V          0.491 to 1.241   0.340 to 1.090   0.493 to 1.243
span at 25 °C, MHz              190.1            194.2            186.8
mean Kvco at 25 °C, MHz/V       253.5            258.9            249.1
least span of the ends, MHz     158.9            137.1            155.5
drift at the park, worst, MHz   8.2              3.4              17.5
drift with 25 °C, MHz           12.5             9.5              19.6
drift_margin, MHz               +9.9             +6.4             +12.5
worst pair, search to loop      25 °C to cold    cold to hot      25 °C to cold
bank node range, V              -0.022 to 1.620  -0.027 to 1.553  -0.014 to 1.663
==============================  ===============  ===============  ===============

The least span at ss is at 105 °C and 1.71 V, where the range ends at
1.09 V. The tune_bias bench read the following (build/runs/tune_bias2_tt,
tune_bias2_ss, tune_bias2_ff, six ends of -40, 25 and 105 °C and 1.71 and
1.89 V, current at the corner's own temperature and supply).

==============================  ====================  ====================  ====================
Figure                          tt                    ss                    ff
==============================  ====================  ====================  ====================
vref, V                         0.4490 to 0.4505      0.4481 to 0.4505      0.4483 to 0.4525
vref spread, %                  ±0.17                 ±0.28                 ±0.46
park, V                         0.786 to 0.792        0.786 to 0.789        0.787 to 0.798
tap0 at -40, 25, 105 °C, V      0.819, 0.703, 0.552   0.819, 0.704, 0.552   0.818, 0.703, 0.552
tap3 at -40, 25, 105 °C, V      1.501, 1.417, 1.286   1.501, 1.416, 1.282   1.499, 1.419, 1.292
tap3 over supply, mV            27.2                  23.7                  31.7
current, uA                     37.4                  31.3                  44.2
tap1 noise at 1 MHz, nV/rtHz    16.6                  13.0                  20.7
==============================  ====================  ====================  ====================

The taps in the table are at 1.71 V.

The qvco bench read the band from code 31 at 0.47 V to code 0 at 1.33 V
as below (build/runs/qvco3_tt, qvco3_ss, qvco3_ff). Against the first
four-group cut of 10 um varactors the band sits about 1.2% lower at tt
(4.341 to 5.142 GHz, build/runs/qvco_tt). The highest node over its run is
a tap3 varactor gate, the tap plus the gate swing, at 1.93 V at ff.

==============================  ===============  ===============  ===============
Figure                          tt               ss               ff
==============================  ===============  ===============  ===============
band, GHz                       4.286 to 5.081   4.218 to 5.026   4.424 to 5.124
code and vctrl at 4.8 GHz       9, 0.936 V       6, 0.887 V       12, 0.854 V
differential swing, V           0.925            0.817            1.016
highest node, V                 1.837            1.696            1.926
==============================  ===============  ===============  ===============

The tuning bench, which steps vctrl 0.2 V every 6.5 ns and so lags its
settings, spanned 4.239 to 5.135 GHz at tt, 4.094 to 5.082 GHz at ss and 4.401 to
5.169 GHz at ff over 0.3 to 1.5 V and all codes (build/runs/tuning_tt,
tuning_ss, tuning_ff). At code 8 at
tt it read 159, 235, 244, 214, 199 and 186 MHz/V over the segments from
0.3 V up.

**Not run.** The blocks bench (range_low, range_high, band_overlap,
drift_hold), the loop benches, qvco_mm, order and tank_quadrature were not
run on this varactor and tune_bias, and their decks' nodesets on the tap
mirror gate are untried there. No mismatch samples were run on tune_bias.

1.17 Gain cell revision 5, tune bias and pump reference together
-----------------------------------------------------------------

Revision 5 of the gain cell (section 1.10), the four-group varactor with
its tune_bias leaf (section 1.16) and the pump that takes its reference and
park from that leaf (section 1.3) were first run together on one tree. The
failures met there are listed below with their causes and fixes.

**Band too low for revision 5.** See the fixed MIM in section 1.11. The
plate is now 3.3 by 3.3 um, and the band spans 4.28 to 5.11 GHz at tt.

**Kvco above the pump's design.** The four groups give a mean Kvco of about
250 MHz/V over the used range against the 200 MHz/V the pump was set for,
and the blocks bench at tt read bandwidths of 3.22 to 3.77 MHz with the old
pump (build/runs/blocks2_tt). The pump's reference now spans five filter
units in place of four, so Icp falls to 0.8 of its old value and Icp·R1 is
designed at 1.612 V (row pump_icp_r1, 0.02% at tt, build/runs/pump3_tt).
The mismatch at 1.3 V then rose from 5.9% to 13.0% at tt, past the new
row's ±10%. The trim amplifier had run out of range there, and LVT loads
and an LVT trim device brought it to 1.6% (section 1.3).

**Spurious operating point of the bandgap (fixed).** At tt, -40 °C and
1.89 V the drift bench's run found its park tap at 1.878 V, the mirror gate
at ground and nb and vrefu at -501 and -268 V, after ngspice's dynamic gmin
stepping (build/runs/drift_tt of the integrated tree). This is not a second
state of the circuit. The kit's xhigh_po body resistance falls with the
voltage across it and turns negative above about 59 V in R1, and at that
point R1, R2B and R3 read -8.4, -0.29 and -0.73 times their values, so the
leaf's start-up is left as it is. The leaf alone reaches a point of that kind from
an all-zero guess at tt and ss at -40 °C and 1.89 V. Scratch operating
points of the drift bench's circuit found three reasons for the failed
Newton steps that lead into the gmin stepping. The old nodesets, at 25 °C
values, held the bandgap's PNPs 0.11 V below their Veb at -40 °C, where they
carry almost no current. The kit buffers that drive the band bits failed
from an all-zero guess at -40 °C and 1.89 V at tt, and the three bias diodes
fed from ideal 100 uA sources at -40 °C and 1.71 V at ss (code 7). Every
deck with the leaf now sets its core, amplifier, start-up, string and
outputs at their -40 °C values (``blocks_qvco.leaf_nodesets`` and
``tap_nodesets`` and each deck), and the drift deck also sets the band bits
at mid supply for any code and the bias diodes at 0.80 to 0.85 V. The same
scratch circuit then solved every point, code 8 at tt, 7 at ss and 12 at
ff, at 25 °C and the four ends and at 0.15 and 0.45 V on either side of the
park tap, in Newton's steps alone with the right park tap, and so did every
run of the drift benches below. The second solve by spice3 gmin and source
stepping is removed.

**Drift bench run time.** The drift bench took about 20 minutes a corner
and ran past its 30 at tt with the second solve. One of its 37 runs takes
about 24 s on one core, 17 s of it in device evaluation and under 2 s in
its operating point (scratch run at tt), and the runs do not depend on one
another once the code is landed. The bench is now a command
(``benches/drift.py``) that runs the same deck as two ngspice parts at once.
Each part lands by itself, simulates every second run and prints its
frequencies and park taps to 12 digits, and a last pass of the deck, given
those results, works out every figure as a single run does. The deck still
runs alone as one part. Its tests compare the split with a single run on the
ideal oscillator, with the lag extremes in either part, and fail on a part
that fails, a garbled part log, or parts that landed on different codes or
supplies (``tests/test_drift_deck.py``).

The drift bench read the figures below on this tree (schematic varactor and
tune_bias with the extracted gain cell and bank; drift bench, build/runs/
drift_tt, drift_ss, drift_ff). The time is the command's own, with two parts
at once on a machine that ran four to six other simulations.

==============================  ===============  ===============  ===============
Figure                          tt               ss               ff
==============================  ===============  ===============  ===============
code, band step D, MHz          8, 28.9          7, 35.8          10, 19.6
landing D/2 + e, MHz            23.8             27.3             19.2
park at 25 °C, V                0.791            0.790            0.793
used range at 25 °C, V          0.491 to 1.241   0.340 to 1.090   0.493 to 1.243
span at 25 °C, MHz              204.5            233.6            195.0
mean Kvco at 25 °C, MHz/V       272.7            311.5            260.0
least span of the five, MHz     167.3            167.1            117.5
drift at the park, worst, MHz   13.4             5.4              24.4
drift with 25 °C, MHz           15.1             10.8             24.4
drift_margin, MHz               +12.8            +13.4            +14.1
worst pair, search to loop      25 °C to cold    hot high to      cold high to
                                low              hot high         cold low
bank node range, V              -0.031 to 1.629  -0.038 to 1.569  -0.022 to 1.672
time, min                       13.1             12.2             11.7
==============================  ===============  ===============  ===============

drift_margin and bank_node_high are met at every corner, and bank_node_low
stays pending. A second run at tt after the landing's lines were indented
read every figure the same in 11.8 min (build/runs/drift2_tt). The tune_bias bench with the new nodesets read the same
figures as before to the last digit shown in section 1.16 (vref 0.4490 to
0.4505 V at tt, 0.4481 to 0.4505 V at ss, 0.4483 to 0.4525 V at ff, park
0.786 to 0.792, 0.786 to 0.789 and 0.787 to 0.798 V, current 37.4, 31.3 and
44.2 uA; build/runs/tune_bias_tt, tune_bias_ss, tune_bias_ff, about 5 s
each). One of its runs at -40 °C (1.89 V at tt, 1.71 V at ff) still starts
by gmin stepping from en low, where the nodesets do not hold, and reaches
the right outputs.

**Other decks with the leaf (partly open).** A scratch check took the first
transient point of each deck's circuit, with the old and the new nodesets,
at -40 °C and 1.71 and 1.89 V and at 105 °C and 1.71 V at each corner
(build/scratch/opcheck). At tt and ff the QVCO circuits stopped in that
check on a kit model parameter at those temperatures, though the drift
bench runs there, so they were compared at ss only. The findings are listed
below.

==================  ==============================  ==============================
Deck                Old nodesets                    New nodesets
==================  ==============================  ==============================
tune_bias           gmin stepping at most points,   Newton's steps alone at every
                    spurious point at tt, -40 °C    point
                    and 1.89 V
order, ss           gmin stepping at -40 °C, a      Newton's steps alone
                    cosh overflow at 1.71 V
qvco_mm, ss         gmin stepping at -40 °C, a      Newton's steps alone at 1.71
                    cosh overflow at 1.71 V         V, gmin stepping at 1.89 V
tank_quadrature,    cosh overflow at -40 °C and     cosh overflow at -40 °C and
ss                  1.71 V                          1.89 V
qvco, ss            gmin stepping at -40 °C         gmin stepping and a cosh
                                                    overflow at -40 °C
tuning, ss          cosh overflow at -40 °C and     gmin stepping at 105 °C, its
                    1.71 V                          bench's corner, and minutes
                                                    with a cosh overflow at -40 °C
                                                    and 1.89 V
pump, closing       gmin stepping, and a wrong      the same
                    point at tt, -40 °C and 1.89 V
                    (nb 3.1 V, park 0.36 V)
==================  ==============================  ==============================

Every gmin stepping listed reached the right park tap except where a wrong
point is named. The QVCO decks lack the drift deck's nodesets on the band
bits and bias diodes, and the pump and closing decks step for their other
blocks. None of these benches was run here.

**Varactor overflow while the operating point is searched.** The blocks
bench's ISF deck at ff and its varactor load deck at ss logged "out of range
for cosh" and "out of range for *" in the kit varactor's gate charge source
during the Newton steps of the operating point, and then completed it by
gmin stepping with the right point (pg 1.258 V, park 0.787 V, a scratch op
of the ISF deck). The block scripts now accept such lines from a kit
varactor when a stepping method then completes, and fail on any other error
(``measure.log_failure``, with its tests). The tap string's nodesets are now
in every deck with the QVCO, which removed the overflow of the blocks
bench's drift deck at tt.

**A glitch in the hold sweep.** With the tune_bias leaf in the blocks
bench's pump decks, one point of the hold sweep at ff read 2.96 uA between
neighbours of -0.11 and -0.19 uA, so the park crossing was counted twice
(build/runs/blocks3_ff). The blocks bench's pump decks take the leaf's
values from ideal sources again (0.450 V and 0.79 V), while the pump bench
keeps the leaf itself for its rows.

**Divider delay fit.** The new prescaler's delay falls by about 10 ps from
4.8 to 6.4 GHz, which moved the linear fit's intercept 0.2 of a cycle off
the half cycle that the check allowed (build/runs/blocks_tt). The fit now
keeps the half cycle whose delays stay the flattest over the chirp (600 ps
at 4.8 GHz, tt), with tests of a delay that rises and one that falls.

**Start of the loop bench's transistor run.** With revision 5 the phase
error of the transistor run rose from 221.8 to 283.9 ps over the first
reference cycle before it fell as the model's does, and model_agreement read
28.4% at tt (build/runs/loop_tt). An I tank started at 0.5 V differential
read 32.8% (build/runs/loop2_tt, and 32.75% again in build/runs/loop_base_tt).
R7 and R8 cut from 10 to 2.5 um read 21.4% (build/runs/loop3_tt), but the
divider at ss and -40 °C then reached only 2.45 GHz at its first TSPC
against 2.54 GHz (build/runs/div3_sscold), so the resistors stay at 10 um.

**Divider started from its operating point.** A copy of the transistor deck
with the divider's nodes saved (build/scratch/first, from
build/runs/loop_base_tt) showed the cause. At the operating point the
prescaler's latches sit at their balanced point, the converter at its trip
point and every TSPC stage low. The prescaler's first output edge came
at 95 ps, before the tank's first rising crossing at 118 ps, and rippled through
the four low stages to an fb edge at 517 ps that counts no tank cycles at
all. The prescaler's delay from the tank's crossing then rose from 37 ps at
its second edge to 80 ps at its sixteenth and 84 ps once settled. It
followed the offset that the tank's 0.5 V start left on the input coupling
caps, clockp 0.23 V below clockn at first with a time constant of about
2.5 ns, and the converter's input, pulled from 0.85 to 0.62 V as the slave
outputs' mean fell from the balanced 1.55 V to 1.28 V, which settled at
0.80 V after about 6 ns. From the first counted fb edge on, the delay from the
tank to fb stayed within 3 ps of its settled 700.7 ps. The long first period
is therefore the bench's start from the operating point. The product's
divider runs 0.5 us before the band search (section 1.5), so none of this
remains at lock, and the converter was left as drawn.

**Transistor run started from the fit run's state.** The fit run now saves
the I tank's coil and every node inside the divider. At its last
coil-current peak before the control step the coil holds no inductive
voltage, so an operating point with the tank held at that instant's voltages
gives the coil the fit's own current. The transistor run takes the I tank
and every divider node from that instant as .ic values, and places its first
reference edge from the cycles left in that count, run at the target. The Q
tank starts at rest, since an .ic across a coil also sets its current. With
that start alone model_agreement read 8.45% at tt, 15.07% at ss and 19.37%
at ff (build/runs/loop_start_tt, _ss and _ff, schematic).

**Varactor taps after the operating point.** At ff the transistor run's
oscillator then ran fast of the fit. The fit deck held at ff's vlock settled
1.67 MHz above 4.8 GHz at 37 ns from its usual start, but 3.65 MHz above it
from the new start (build/scratch/free_ff). The varactor's bias taps hold
the difference. Once the tank swings, tap0 rises above its string node, from
0.8191 V at the operating point to 0.8259 V at 10.6 ns and 0.8266 V at 30 ns
against 0.8192 V at ff (fit deck), and it was still rising at 30 ns. From
the new start the I tank's step off its operating point left tap0 at 0.8174
V instead. The I bank's nodes taken from the fit moved the frequency by less
than 0.1 MHz, while the I varactor's gates and the four taps taken from the
fit gave 1.49 MHz above 4.8 GHz at 37 ns, against the usual start's 1.67
MHz. The transistor run now takes those nodes from the fit too. The first fb
edge then trails its tank crossing by 2.1 to 2.6 ps less than the later
edges do at tt and ff. At ss it trails by 8.0 to 8.5 ps less, as the I swing
dips from 0.71 to 0.49 V while the Q tank grows and the prescaler's delay
follows it (build/scratch/first_ss, divider start only). The loop bench
reads as follows (build/runs/loop_var_tt, _ss and _ff, schematic), and every
other loop row is met at each corner.

======  ===============  ==========  ================================
corner  model_agreement  step        first fb period less 6.667 ns
        %                ps          transistor and model, ps
======  ===============  ==========  ================================
tt      5.64             288.2       -5.1 and -5.2
ss      11.26            260.9       +6.9 and -5.0
ff      10.97            305.7       -11.9 and -5.5
======  ===============  ==========  ================================

The circuit did not change. The divider bench reads 3.2053 GHz, the top of
its sweep, at tt, ss and ff, at -40 °C at tt and ss, and at ss with the
passives low (build/runs/div_tt, div_ss, div_ff and div_ss_passives_low,
schematic).

**Oscillator off the fit line (open).** Before the first reference edge the
transistor run's I tank runs at periods of 208.37 ps at tt, 208.60 ps at ss
and 208.16 ps at ff, against the 208.33 ps that the fit line gives at vlock.
The fit measures its frequencies while the taps still move, and neither the
line nor the model holds that settling, which is the likely source of
what remains of the disagreement.

**Varactor overflow in the mismatch and order decks (fixed).** With the
tree in the product, qvco_mm at tt logged the kit varactor's "out of range
for cosh" in the operating point of 3 of its 10 samples, and at ff in 2,
and the order bench at ff in its one run (build/runs/q_qvco_mm_tt,
q_qvco_mm_ff and q_order_ff of the integration tree). signoff takes no value
from a run whose log carries an error, so these samples gave no figure
although each operating point was then found by gmin stepping. Starting the
operating point with gmin stepping (``.option noopiter``) cleared the tt
samples but not those at ff, where the stepping itself overflowed. The
leaf's nodesets at their -40 °C values cleared all but one, and gmin at
1e-10 S in place of 1e-12 S cleared that one with the operating point
unchanged to 0.1 mV on the tanks (scratch operating points of the failed
samples). A sample at ff and -40 °C then failed again after the bench's
code change, where the kit drivers of the band bits failed Newton's steps.
The qvco_mm and order decks now run with gmin at 1e-10 S, and the qvco_mm,
qvco and tank_quadrature decks set the band bits at mid supply, as the drift
deck does.

**Quadrature on 30 samples (met in the first ten).** ``make quadrature``
ran 30 samples a corner on commit 4d00957 (build/quadrature/tt,
ss and ff). Its first ten samples at each corner are those of CI. The
figures are listed below.

======================================  =====================  =====================  =====================
Figure                                  tt                     ss                     ff
======================================  =====================  =====================  =====================
error at clk_i and clk_q, deg           -1.64 to +2.10,        -2.20 to +2.49,        -1.21 to +1.63,
                                        σ 0.97                 σ 1.06                 σ 0.68
error at the tanks, deg                 -0.91 to +1.82,        -1.48 to +2.50,        -0.56 to +1.18,
                                        σ 0.74                 σ 0.97                 σ 0.50
buffer skew, ps                         -0.85 to +1.04,        -0.78 to +0.85,        -0.67 to +0.76,
                                        σ 0.38                 σ 0.39                 σ 0.29
samples outside ±2.5°                   0 of 29                0 of 30                0 of 30
first ten samples, deg                  -1.64 to +1.72         -1.27 to +2.49         -0.95 to +0.85
======================================  =====================  =====================  =====================

At tt sample 11 again logged the varactor overflow in its operating point,
before gmin stepping found the point, so signoff took no value from it. It
read +0.003°, and the tt column leaves it out. That sample's bandgap sits at
0.491 V against 0.450 V nominal. A scratch operating point of it with gmin
at 1e-9 S solved in Newton's steps alone, and the deck was left at 1e-10 S
because the ten samples of CI were run at that value. The quadrature_3sigma
stretch row reads 3.43° at ss on the 30 samples, with the tanks' σ of 0.97°
above the 0.5° that architecture.md section 4 gives the QVCO. Sample 2
carries the largest tank error at tt and ss, +1.73° and +2.50°.

**Crossings.** The bias, pump, divider, output buffer and order benches ran
at the six crossings of ``crossings/crossings.toml`` on the circuits of
commit 6bd9ea1 (``doc/crossings.rst``). Every row is met there but the
divider's and the buffers' node ranges, which stand in
``signoff/pending``. The divider reaches the top of its sweep, 3.2053 GHz,
everywhere but at ss with the passives low at -40 °C, where it reads
2.892 GHz, and Icp·R1 reads -3.92% at ff, 105 °C and 1.71 V.
