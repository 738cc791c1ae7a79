v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -340 -700 1160 -700 {}
L 4 -340 -630 1160 -630 {}
P 4 5 -140 -560 -140 -140 100 -140 100 -560 -140 -560 {dash=4}
P 4 5 140 -560 140 -140 660 -140 660 -560 140 -560 {dash=4}
P 4 5 700 -560 700 -140 940 -140 940 -560 700 -560 {dash=4}
P 4 5 140 -110 140 40 660 40 660 -110 140 -110 {dash=4}
T {gm_cell.sch    complementary gain cell of one QVCO core} -320 -685 0 0 0.5 0.5 {}
T {tail mirror} 150 -100 0 0 0.3 0.3 {}
T {diode, 50 uA} 150 10 0 0 0.2 0.2 {}
T {58x diode, 40 fingers of 5.8 um: 2.93 mA a core at tt in oscillation, within the 3.0 mA of table 4;
the tail sits in triode at every corner, so the current follows the corner} 420 10 0 0 0.2 0.2 {}
N -60 -470 800 -470 {lab=vdd}
N 0 -470 0 -430 {lab=vdd}
N 200 -470 200 -430 {lab=vdd}
N 600 -470 600 -430 {lab=vdd}
N 800 -470 800 -430 {lab=vdd}
N 0 -370 0 -300 {lab=outp}
N 0 -300 0 -230 {lab=outp}
N 0 -300 200 -300 {lab=outp}
N 800 -370 800 -300 {lab=outn}
N 800 -300 800 -230 {lab=outn}
N 600 -300 800 -300 {lab=outn}
N 0 -170 0 -120 {lab=tail}
N 200 -170 200 -120 {lab=tail}
N 600 -170 600 -120 {lab=tail}
N 800 -170 800 -120 {lab=tail}
N 0 -120 400 -120 {lab=tail}
N 400 -120 800 -120 {lab=tail}
N 400 -120 400 -90 {lab=tail}
N 220 -90 300 -90 {lab=itail}
N 300 -90 300 -60 {lab=itail}
N 260 -60 300 -60 {lab=itail}
N 300 -60 360 -60 {lab=itail}
N 160 -90 220 -90 {lab=itail}
N 220 -30 220 0 {lab=vss}
N 400 -30 400 0 {lab=vss}
N 220 0 400 0 {lab=vss}
C {iopin.sym} -60 -470 0 1 {name=p0 lab=vdd}
C {iopin.sym} 220 0 0 1 {name=p1 lab=vss}
C {iopin.sym} 200 -300 0 0 {name=p2 lab=outp}
C {iopin.sym} 600 -300 0 1 {name=p3 lab=outn}
C {ipin.sym} -130 -330 0 0 {name=p4 lab=cplp}
C {ipin.sym} 930 -330 0 1 {name=p5 lab=cpln}
C {ipin.sym} 160 -90 0 0 {name=p6 lab=itail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -400 0 0 {name=M7 model=pfet_01v8_lvt spiceprefix=X W=14 L=0.35 nf=8}
C {lab_pin.sym} 40 -400 0 1 {name=l1 lab=vdd}
N 0 -400 40 -400 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -200 0 0 {name=M5 model=nfet_01v8_lvt spiceprefix=X W=14.7 L=0.15 nf=4}
C {lab_pin.sym} 40 -200 0 1 {name=l2 lab=vss}
N 0 -200 40 -200 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -400 0 1 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=40 L=0.35 nf=16}
C {lab_pin.sym} 160 -400 0 0 {name=l3 lab=vdd}
N 160 -400 200 -400 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -400 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=40 L=0.35 nf=16}
C {lab_pin.sym} 640 -400 0 1 {name=l4 lab=vdd}
N 600 -400 640 -400 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -200 0 1 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=42 L=0.15 nf=8}
C {lab_pin.sym} 160 -200 0 0 {name=l5 lab=vss}
N 160 -200 200 -200 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -200 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=42 L=0.15 nf=8}
C {lab_pin.sym} 640 -200 0 1 {name=l6 lab=vss}
N 600 -200 640 -200 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -400 0 1 {name=M8 model=pfet_01v8_lvt spiceprefix=X W=14 L=0.35 nf=8}
C {lab_pin.sym} 760 -400 0 0 {name=l7 lab=vdd}
N 760 -400 800 -400 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -200 0 1 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=14.7 L=0.15 nf=4}
C {lab_pin.sym} 760 -200 0 0 {name=l8 lab=vss}
N 760 -200 800 -200 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -60 0 1 {name=M9 model=nfet_01v8 spiceprefix=X W=4 L=0.5}
C {lab_pin.sym} 180 -60 0 0 {name=l9 lab=vss}
N 180 -60 220 -60 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -60 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=232 L=0.5 nf=40}
C {lab_pin.sym} 440 -60 0 1 {name=l10 lab=vss}
N 400 -60 440 -60 {lab=vss}
C {lab_wire.sym} 300 -120 0 0 {name=l17 sig_type=std_logic lab=tail}
T {coupling pair, I side} -130 -550 0 0 0.3 0.3 {}
T {cross-coupled pairs, nfet gates behind R1 and R2} 150 -550 0 0 0.3 0.3 {}
T {coupling pair, Q side} 710 -550 0 0 0.3 0.3 {}
T {W2p = 0.35 W1p, gate straight from the Q core} -130 -520 0 0 0.2 0.2 {}
T {W2n = 0.35 W1n, less coupling needs less lag} -130 -160 0 0 0.2 0.2 {}
T {W2p = 0.35 W1p, gate straight from the Q core} 710 -520 0 0 0.2 0.2 {}
T {W2n = 0.35 W1n, less coupling needs less lag} 710 -160 0 0 0.2 0.2 {}
T {W1p, sets output common mode near vdd/2, LVT at 0.35 um, since regular Vt
leaves the stack no start at ss and -40 C; gate on the tank, so no lag loss} 150 -520 0 0 0.2 0.2 {}
T {W1n 1.4 times the first cut, since the lagged nfets set the swing at ss} 150 -160 0 0 0.2 0.2 {}
T {R1, R2 about 270 Ohm with C1, C2 4.2 by 4.2 um (38 fF) across lag the drawn nfet gates 28 to 30 degrees;
the MIM keeps the lag near its peak, so it follows the resistor corner only in part} 150 -610 0 0 0.2 0.2 {}
T {R3 about 1.1 kOhm and C3 2 by 2 um,
for 0.35 of the gate, a lag
close to the cross gates'} -335 -430 0 0 0.2 0.2 {}
T {R4 about 1.1 kOhm and C4 2 by 2 um,
for 0.35 of the gate, a lag
close to the cross gates'} 960 -430 0 0 0.2 0.2 {}
N 200 -370 200 -230 {lab=outp}
N 600 -370 600 -230 {lab=outn}
N 240 -260 240 -200 {lab=cross_gate_n}
N 560 -340 560 -200 {lab=cross_gate_p}
N 200 -340 330 -340 {lab=outp}
N 390 -340 560 -340 {lab=cross_gate_p}
N 600 -260 470 -260 {lab=outn}
N 410 -260 240 -260 {lab=cross_gate_n}
C {sky130_fd_pr/res_xhigh_po.sym} 360 -340 1 0 {name=R2 W=5.73 L=0.75 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 440 -260 1 0 {name=R1 W=5.73 L=0.75 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_wire.sym} 500 -340 0 0 {name=l18 sig_type=std_logic lab=cross_gate_p}
C {lab_wire.sym} 300 -260 0 0 {name=l19 sig_type=std_logic lab=cross_gate_n}
N -40 -330 -40 -200 {lab=couple_gate_p}
N -130 -330 -100 -330 {lab=cplp}
C {sky130_fd_pr/res_xhigh_po.sym} -70 -330 1 0 {name=R3 W=5.73 L=3.1 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_wire.sym} -40 -270 0 0 {name=l20 sig_type=std_logic lab=couple_gate_p}
N 840 -330 840 -200 {lab=couple_gate_n}
N 900 -330 930 -330 {lab=cpln}
C {sky130_fd_pr/res_xhigh_po.sym} 870 -330 1 0 {name=R4 W=5.73 L=3.1 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_wire.sym} 840 -270 0 0 {name=l21 sig_type=std_logic lab=couple_gate_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -300 1 0 {name=C2 model=cap_mim_m3_1 W=4.2 L=4.2 MF=1 spiceprefix=X}
N 330 -340 330 -300 {lab=outp}
N 390 -340 390 -300 {lab=cross_gate_p}
N 360 -360 360 -390 {lab=vss}
C {lab_pin.sym} 360 -390 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -200 3 0 {name=C1 model=cap_mim_m3_1 W=4.2 L=4.2 MF=1 spiceprefix=X}
N 410 -260 410 -200 {lab=cross_gate_n}
N 470 -260 470 -200 {lab=outn}
N 440 -280 440 -300 {lab=vss}
C {lab_pin.sym} 440 -300 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -70 -270 1 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N -100 -330 -100 -270 {lab=cplp}
N -70 -350 -70 -370 {lab=vss}
C {lab_pin.sym} -70 -370 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 870 -270 3 0 {name=C4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 900 -330 900 -270 {lab=cpln}
N 870 -350 870 -370 {lab=vss}
C {lab_pin.sym} 870 -370 0 1 {name=l25 lab=vss}
N 240 -400 270 -400 {lab=outn}
C {lab_pin.sym} 270 -400 0 1 {name=l26 lab=outn}
N 530 -400 560 -400 {lab=outp}
C {lab_pin.sym} 530 -400 0 0 {name=l27 lab=outp}
N -70 -400 -40 -400 {lab=cplp}
C {lab_pin.sym} -70 -400 0 0 {name=l28 lab=cplp}
N 840 -400 870 -400 {lab=cpln}
C {lab_pin.sym} 870 -400 0 1 {name=l29 lab=cpln}
