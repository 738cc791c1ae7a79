* gm bench case with an ideal gain cell
* ----------------------------------------------------------------------------
* gm_ideal.sp    known currents, gate swings and DC balance for gm_cell.sp
* ----------------------------------------------------------------------------

* cell law, replaced by the test
* Amplitudes are the differential half currents the cell delivers, and phases
* are against the differential output. The nfets carry n_share of each pair's
* current and the pfets the rest.
.param cross_amp    = 1m
.param cross_phase  = -30
.param couple_amp   = 0.6m
.param couple_phase = 60
.param n_share      = 0.7
.param term_amp     = 3m
.param term_phase   = -70
.param input_amp    = 0.4m
.param input_phase  = 150
.param cm_zero      = 1.05
.param cm_slope     = 10m
.param gate_lag     = 30
.param couple_lag   = 25
.param gate_amp     = 0.4
.param swing        = 0.48
.param fosc         = 4.8e9

* drive, as in the bench
vcm     cm    0  1.0
boutp   drive_outp  0  v = v(cm) + swing*sin(2*pi*fosc*time)
boutn   drive_outn  0  v = v(cm) - swing*sin(2*pi*fosc*time)
bcplp   drive_cplp  0  v = v(cm) - swing*cos(2*pi*fosc*time)
bcpln   drive_cpln  0  v = v(cm) + swing*cos(2*pi*fosc*time)
voutp   outp  drive_outp  0
voutn   outn  drive_outn  0
vcplp   cplp  drive_cplp  0
vcpln   cpln  drive_cpln  0
vgm     vdd   0  1.8

* channel of one device
* A level 1 nfet held at 5 V on its gate conducts 1 A/V at a few mV, so its
* drain current follows the set voltage across it, in amperes.
.model ideal_channel nmos level=1 kp=0.2 vto=0
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b amp=0 phase=0
bset  drain  0  v = amp*sin(2*pi*fosc*time + pi*phase/180)
vgate gate   0  5
msky130_fd_pr__nfet_01v8_lvt drain gate 0 0 ideal_channel w=1 l=1
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b amp=0 phase=0
bset  drain  0  v = amp*sin(2*pi*fosc*time + pi*phase/180)
vgate gate   0  5
msky130_fd_pr__pfet_01v8 drain gate 0 0 ideal_channel w=1 l=1
.ends

* ideal cell
* An nfet's drain current counts into its drain and a pfet's out of it, as
* in the kit's models, so the signs below deliver the set currents to outp.
.subckt gm_cell vdd vss outp outn cplp cpln itail
xm1  outp  cross_gate_n   tail  vss  sky130_fd_pr__nfet_01v8_lvt amp={-n_share*cross_amp}       phase={cross_phase}
xm2  outn  cross_gate_p   tail  vss  sky130_fd_pr__nfet_01v8_lvt amp={n_share*cross_amp}        phase={cross_phase}
xm3  outp  cross_gate_n   vdd   vdd  sky130_fd_pr__pfet_01v8 amp={(1-n_share)*cross_amp}    phase={cross_phase}
xm4  outn  cross_gate_p   vdd   vdd  sky130_fd_pr__pfet_01v8 amp={-(1-n_share)*cross_amp}   phase={cross_phase}
xm5  outp  couple_gate_p  tail  vss  sky130_fd_pr__nfet_01v8_lvt amp={-n_share*couple_amp}      phase={couple_phase}
xm6  outn  couple_gate_n  tail  vss  sky130_fd_pr__nfet_01v8_lvt amp={n_share*couple_amp}       phase={couple_phase}
xm7  outp  couple_gate_p  vdd   vdd  sky130_fd_pr__pfet_01v8 amp={(1-n_share)*couple_amp}   phase={couple_phase}
xm8  outn  couple_gate_n  vdd   vdd  sky130_fd_pr__pfet_01v8 amp={-(1-n_share)*couple_amp}  phase={couple_phase}

* terminal currents, drawn from each node, with the DC that sets the balance
bterminal_p  outp  vss  i = -term_amp*sin(2*pi*fosc*time + pi*term_phase/180) + cm_slope*((v(outp) + v(outn))/2 - cm_zero)/2
bterminal_n  outn  vss  i = term_amp*sin(2*pi*fosc*time + pi*term_phase/180) + cm_slope*((v(outp) + v(outn))/2 - cm_zero)/2
binput_p     cplp  vss  i = -input_amp*sin(2*pi*fosc*time + pi*(input_phase - 90)/180)
binput_n     cpln  vss  i = input_amp*sin(2*pi*fosc*time + pi*(input_phase - 90)/180)

* gate nodes behind their drives
bgxp  cross_gate_p   vss  v = 1 + gate_amp*sin(2*pi*fosc*time - pi*gate_lag/180)
bgxn  cross_gate_n   vss  v = 1 - gate_amp*sin(2*pi*fosc*time - pi*gate_lag/180)
bgcp  couple_gate_p  vss  v = 1 - gate_amp*cos(2*pi*fosc*time - pi*couple_lag/180)
bgcn  couple_gate_n  vss  v = 1 + gate_amp*cos(2*pi*fosc*time - pi*couple_lag/180)
.ends

xgm  vdd  0  outp  outn  cplp  cpln  itail  gm_cell
