* ----------------------------------------------------------------------------
* coil.spice    center-tapped tank coil, differential pi model
* ----------------------------------------------------------------------------

* The halves carry no mutual coupling, so the differential inductance is
* their sum. At 2.4 nH each tank node needs 0.92 pF to ground at 4.8 GHz,
* which holds the gain cells, both cores' coupling gates, the divider and
* buffer loads, the bank and the varactor, with 0.16 pF of fixed MIM across
* the tank for the rest. The tank resistance is then near 800 Ohm, so 1.75 mA
* a core reaches about 1 V of differential swing. Each series resistance is omega L / 11 at 4.8 GHz.

.subckt coil p n ct vss
.param lhalf = 1.2n
.param qcoil = 11
.param rhalf = {2*3.14159265*4.8e9*lhalf/qcoil}
.param cshunt = 20f

* halves
L1  p   pmid  {lhalf}
R1  pmid ct   {rhalf}
L2  ct  nmid  {lhalf}
R2  nmid n    {rhalf}

* winding capacitance
C1  p   vss   {cshunt}
C2  n   vss   {cshunt}
.ends coil
