* ----------------------------------------------------------------------------
* divider.spice    feedback divider by 32 with a 75 MHz tap
* ----------------------------------------------------------------------------

.subckt divider vdd vss inp inn ibias rstb fb tap

* prescaler
xprescale vdd vss inp inn ibias rstb div2 cml_div2

* ripple chain
xstage1 vdd vss div2 rstb div4  div4b  tspc_div2
xstage2 vdd vss div4 rstb div8  div8b  tspc_div2
xstage3 vdd vss div8 rstb div16 div16b tspc_div2
xstage4 vdd vss div16 rstb fb   fbb    tspc_div2

* monitor tap
xstage5 vdd vss fb   rstb tap   tapb   tspc_div2

.ends divider
