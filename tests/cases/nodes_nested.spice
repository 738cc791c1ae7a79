* ----------------------------------------------------------------------------
* nodes_nested.spice    nested cells for the divider node list
* ----------------------------------------------------------------------------

.subckt leaf vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ nf=1 m=1
R1 vdd inner 2k
C1 inner out 5f m=1
.ends leaf

.subckt top vdd vss in out
* first stage
xfirst vdd vss in middle leaf
XR2 middle spare vss sky130_fd_pr__res_xhigh_po W=0.35 L=10 mult=1 m=1
xsecond vdd vss middle out
+ leaf
C3 spare 0 2f
.ends top

.subckt leaf vdd vss in out
R9 in never 1k
.ends leaf
