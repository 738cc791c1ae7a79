* ----------------------------------------------------------------------------
* gm_direct_pfets.spice    gain cell with the lag on the nfet gates only
* ----------------------------------------------------------------------------

.subckt gm_cell vdd vss outp outn cplp cpln itail
X0 tail cross_gate_p outn vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15
X1 outp cross_gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15
X2 vdd outn outp vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35
X3 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35
X4 outp couple_gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X5 tail couple_gate_n outn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X6 outp cplp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X7 vdd cpln outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X8 tail itail vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.5
X9 cross_gate_n outn vss sky130_fd_pr__res_xhigh_po_5p73 l=1.0
X10 outp cross_gate_p vss sky130_fd_pr__res_xhigh_po_5p73 l=1.0
X11 cplp couple_gate_p vss sky130_fd_pr__res_xhigh_po_5p73 l=2.5
X12 couple_gate_n cpln vss sky130_fd_pr__res_xhigh_po_5p73 l=2.5
X13 cross_gate_n outn sky130_fd_pr__cap_mim_m3_1 l=3.6 w=3.6
X14 couple_gate_p cplp sky130_fd_pr__cap_mim_m3_1 l=2.3 w=2.3
C0 cross_gate_n outn 10f
.ends
