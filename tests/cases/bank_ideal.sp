* band bank bench case with an ideal bank of known steps
* ----------------------------------------------------------------------------
* bank_ideal.sp    known capacitance steps for cap_bank.sp
* ----------------------------------------------------------------------------

* bank law, replaced by the test
* Code 0 has cfix across the tank, and the step into code m adds unit times
* s_m, so a planted step error sits at one known code.
.param cfix = 150f
.param unit = 5f
.param s1  = 1
.param s2  = 1
.param s3  = 1
.param s4  = 1
.param s5  = 1
.param s6  = 1
.param s7  = 1
.param s8  = 1
.param s9  = 1
.param s10 = 1
.param s11 = 1
.param s12 = 1
.param s13 = 1
.param s14 = 1
.param s15 = 1
.param s16 = 1
.param s17 = 1
.param s18 = 1
.param s19 = 1
.param s20 = 1
.param s21 = 1
.param s22 = 1
.param s23 = 1
.param s24 = 1
.param s25 = 1
.param s26 = 1
.param s27 = 1
.param s28 = 1
.param s29 = 1
.param s30 = 1
.param s31 = 1

* supply, tank drive and bits the measurement sets
vsupply  vdd   0  1.8
vp       outp  0  dc 1.0  ac 0.5
vn       outn  0  dc 1.0  ac 0.5 180
vb4      b4    0  0
vb3      b3    0  0
vb2      b2    0  0
vb1      b1    0  0
vb0      b0    0  0

* code as a voltage, named apart from the measurement's vectors
bcode  setting 0 v = (16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0))/v(vdd)

* one step, each side to ground through a conductance from code level
* Each side carries twice the step, which the tank sees at half. A B source
* stands for the switch, since ngspice's sw element stays open in .ac.
.subckt step outp outn setting level=1 c=5f
cp      outp   sidep {2*c}
cn      outn   siden {2*c}
bp      sidep  0     i = v(sidep)*(v(setting) > level - 0.5 ? 1 : 1e-12)
bn      siden  0     i = v(siden)*(v(setting) > level - 0.5 ? 1 : 1e-12)
.ends

* bank
cfixed  outp outn {cfix}
xs1   outp outn setting step level=1  c={unit*s1}
xs2   outp outn setting step level=2  c={unit*s2}
xs3   outp outn setting step level=3  c={unit*s3}
xs4   outp outn setting step level=4  c={unit*s4}
xs5   outp outn setting step level=5  c={unit*s5}
xs6   outp outn setting step level=6  c={unit*s6}
xs7   outp outn setting step level=7  c={unit*s7}
xs8   outp outn setting step level=8  c={unit*s8}
xs9   outp outn setting step level=9  c={unit*s9}
xs10  outp outn setting step level=10 c={unit*s10}
xs11  outp outn setting step level=11 c={unit*s11}
xs12  outp outn setting step level=12 c={unit*s12}
xs13  outp outn setting step level=13 c={unit*s13}
xs14  outp outn setting step level=14 c={unit*s14}
xs15  outp outn setting step level=15 c={unit*s15}
xs16  outp outn setting step level=16 c={unit*s16}
xs17  outp outn setting step level=17 c={unit*s17}
xs18  outp outn setting step level=18 c={unit*s18}
xs19  outp outn setting step level=19 c={unit*s19}
xs20  outp outn setting step level=20 c={unit*s20}
xs21  outp outn setting step level=21 c={unit*s21}
xs22  outp outn setting step level=22 c={unit*s22}
xs23  outp outn setting step level=23 c={unit*s23}
xs24  outp outn setting step level=24 c={unit*s24}
xs25  outp outn setting step level=25 c={unit*s25}
xs26  outp outn setting step level=26 c={unit*s26}
xs27  outp outn setting step level=27 c={unit*s27}
xs28  outp outn setting step level=28 c={unit*s28}
xs29  outp outn setting step level=29 c={unit*s29}
xs30  outp outn setting step level=30 c={unit*s30}
xs31  outp outn setting step level=31 c={unit*s31}
