v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
outbuf.sch    CML-to-CMOS output buffer into the PHY load
------------------------------------------------------------------------} -40 -1000 0 0 0.4 0.4 {}
B 4 -40 -840 460 240 {dash=4 fill=false}
B 4 470 -840 870 240 {dash=4 fill=false}
B 4 880 -840 1340 -240 {dash=4 fill=false}
B 4 1350 -840 1640 -240 {dash=4 fill=false}
B 4 -40 300 660 560 {dash=4 fill=false}
T {AC coupling and first gain stage} -30 -830 0 0 0.3 0.3 {layer=4}
T {second gain stage} 480 -830 0 0 0.3 0.3 {layer=4}
T {limiting stage} 890 -830 0 0 0.3 0.3 {layer=4}
T {output driver} 1360 -830 0 0 0.3 0.3 {layer=4}
T {bias consumer} -30 310 0 0 0.3 0.3 {layer=4}
T {Both gain stages are resistor loaded: the load, not a threshold,
sets their current, so their delay rests on R and C and a Vt
mismatch moves only their gain. Every stage is AC coupled and
biased at its own operating point, so no offset passes on.
The inn side ends at stage two, which loads one_n as its twin
loads one_p, at less current, since it drives nothing.} 640 -1000 0 0 0.18 0.18 {}
C {iopin.sym} 20 -760 0 0 {name=p0 lab=vdd}
C {iopin.sym} 20 -720 0 0 {name=p1 lab=vss}
C {ipin.sym} 0 -400 0 0 {name=p2 lab=inp}
C {ipin.sym} 0 -40 0 0 {name=p3 lab=inn}
C {ipin.sym} 0 420 0 0 {name=p4 lab=ibias}
C {opin.sym} 1580 -400 0 0 {name=p5 lab=out}

N 0 420 60 420 {lab=ibias}
N 60 420 60 480 {lab=ibias}
N 60 480 80 480 {lab=ibias}
N 60 420 120 420 {lab=ibias}
N 120 420 120 450 {lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=M0 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 480 0 1 {name=l1 lab=vss}
N 120 510 120 530 {lab=vss}
C {lab_pin.sym} 120 530 0 1 {name=l2 lab=vss}
T {50 uA consumer diode} 230 460 0 0 0.15 0.15 {}

N 0 -400 90 -400 {lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -400 3 0 {name=C1p W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.13 pF, 14x
the first gate} 80 -470 0 0 0.15 0.15 {}
N 150 -400 220 -400 {lab=gate_p}
N 220 -400 280 -400 {lab=gate_p}
N 220 -400 220 -580 {lab=gate_p}
C {lab_wire.sym} 190 -400 0 0 {name=l3 lab=gate_p}
C {sky130_fd_pr/res_xhigh_po.sym} 250 -580 3 0 {name=R1p W=0.35 L=17.5 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 250 -560 0 1 {name=l4 lab=vss}
T {129 kOhm, holds the gate
at the drain's level} 160 -650 0 0 0.15 0.15 {}
N 280 -580 420 -580 {lab=one_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=M1p L=0.15 W=7 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -400 0 1 {name=l5 lab=vss}
N 320 -370 320 -350 {lab=vss}
C {lab_pin.sym} 320 -350 0 1 {name=l6 lab=vss}
T {LVT, 7 um, gain of
2 at 4.8 GHz} 340 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 -490 0 0 {name=RL1p W=2.85 L=25 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 300 -490 0 0 {name=l7 lab=vss}
N 320 -520 320 -540 {lab=vdd}
C {lab_pin.sym} 320 -540 0 1 {name=l8 lab=vdd}
T {3 kOhm load, sets
0.3 mA, 0.25 % match} 330 -530 0 0 0.15 0.15 {}
N 320 -460 320 -445 {lab=one_p}
N 320 -445 320 -430 {lab=one_p}
N 320 -445 420 -445 {lab=one_p}
N 420 -445 470 -445 {lab=one_p}
N 420 -445 420 -580 {lab=one_p}
C {lab_wire.sym} 370 -445 0 0 {name=l9 lab=one_p}
N 470 -445 470 -400 {lab=one_p}

N 0 -40 90 -40 {lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -40 3 0 {name=C1n W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.13 pF, 14x
the first gate} 80 -110 0 0 0.15 0.15 {}
N 150 -40 220 -40 {lab=gate_n}
N 220 -40 280 -40 {lab=gate_n}
N 220 -40 220 140 {lab=gate_n}
C {lab_wire.sym} 190 -40 0 0 {name=l10 lab=gate_n}
C {sky130_fd_pr/res_xhigh_po.sym} 250 140 3 0 {name=R1n W=0.35 L=17.5 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 250 160 0 1 {name=l11 lab=vss}
T {129 kOhm, holds the gate
at the drain's level} 160 170 0 0 0.15 0.15 {}
N 280 140 420 140 {lab=one_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -40 0 0 {name=M1n L=0.15 W=7 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -40 0 1 {name=l12 lab=vss}
N 320 -10 320 10 {lab=vss}
C {lab_pin.sym} 320 10 0 1 {name=l13 lab=vss}
T {LVT, 7 um, gain of
2 at 4.8 GHz} 340 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 -130 0 0 {name=RL1n W=2.85 L=25 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l14 lab=vss}
N 320 -160 320 -180 {lab=vdd}
C {lab_pin.sym} 320 -180 0 1 {name=l15 lab=vdd}
T {3 kOhm load, sets
0.3 mA, 0.25 % match} 330 -170 0 0 0.15 0.15 {}
N 320 -100 320 -85 {lab=one_n}
N 320 -85 320 -70 {lab=one_n}
N 320 -85 420 -85 {lab=one_n}
N 420 -85 470 -85 {lab=one_n}
N 420 -85 420 140 {lab=one_n}
C {lab_wire.sym} 370 -85 0 0 {name=l16 lab=one_n}
N 470 -85 470 -40 {lab=one_n}

C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -400 3 0 {name=C2p W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.2 pF, blocks
stage one's level} 480 -370 0 0 0.15 0.15 {}
N 530 -400 580 -400 {lab=two_gate_p}
N 580 -400 640 -400 {lab=two_gate_p}
N 580 -400 580 -580 {lab=two_gate_p}
C {lab_wire.sym} 610 -400 0 0 {name=l17 lab=two_gate_p}
C {sky130_fd_pr/res_xhigh_po.sym} 610 -580 3 0 {name=R2p W=1.41 L=21 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 610 -560 0 1 {name=l18 lab=vss}
T {31 kOhm, wide for a
0.9 % match, settles
in 70 cycles} 520 -680 0 0 0.15 0.15 {}
N 640 -580 780 -580 {lab=two_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -400 0 0 {name=M2p L=0.15 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -400 0 1 {name=l19 lab=vss}
N 680 -370 680 -350 {lab=vss}
C {lab_pin.sym} 680 -350 0 1 {name=l20 lab=vss}
T {LVT, 20 um, gain
of 2 into stage three} 700 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 680 -490 0 0 {name=RL2p W=2.85 L=10 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 660 -490 0 0 {name=l21 lab=vss}
N 680 -520 680 -540 {lab=vdd}
C {lab_pin.sym} 680 -540 0 1 {name=l22 lab=vdd}
T {1.3 kOhm load,
sets 0.8 mA} 690 -530 0 0 0.15 0.15 {}
N 680 -460 680 -445 {lab=two_p}
N 680 -445 680 -430 {lab=two_p}
N 680 -445 780 -445 {lab=two_p}
N 780 -445 820 -445 {lab=two_p}
N 780 -445 780 -580 {lab=two_p}
C {lab_wire.sym} 730 -445 0 0 {name=l23 lab=two_p}
N 820 -445 820 -400 {lab=two_p}

C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -40 3 0 {name=C2n W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.2 pF, blocks
stage one's level} 480 -10 0 0 0.15 0.15 {}
N 530 -40 580 -40 {lab=two_gate_n}
N 580 -40 640 -40 {lab=two_gate_n}
N 580 -40 580 140 {lab=two_gate_n}
C {lab_wire.sym} 610 -40 0 0 {name=l24 lab=two_gate_n}
C {sky130_fd_pr/res_xhigh_po.sym} 610 140 3 0 {name=R2n W=1.41 L=21 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 610 160 0 1 {name=l25 lab=vss}
T {31 kOhm, wide for a
0.9 % match, settles
in 70 cycles} 520 170 0 0 0.15 0.15 {}
N 640 140 780 140 {lab=two_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -40 0 0 {name=M2n L=0.15 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -40 0 1 {name=l26 lab=vss}
N 680 -10 680 10 {lab=vss}
C {lab_pin.sym} 680 10 0 1 {name=l27 lab=vss}
T {LVT, 20 um, the twin
of M2p, loads one_n} 700 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 680 -130 0 0 {name=RL2n W=2.85 L=30 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 660 -130 0 0 {name=l28 lab=vss}
N 680 -160 680 -180 {lab=vdd}
C {lab_pin.sym} 680 -180 0 1 {name=l29 lab=vdd}
T {3.5 kOhm, 0.35 mA,
enough as a load} 690 -170 0 0 0.15 0.15 {}
N 680 -100 680 -85 {lab=two_n}
N 680 -85 680 -70 {lab=two_n}
N 680 -85 780 -85 {lab=two_n}
N 780 -85 820 -85 {lab=two_n}
N 780 -85 780 140 {lab=two_n}
C {lab_wire.sym} 730 -85 0 0 {name=l30 lab=two_n}
N 820 -85 820 -40 {lab=two_n}

C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -400 3 0 {name=C3p W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.39 pF, blocks
stage two's level} 890 -370 0 0 0.15 0.15 {}
N 880 -400 940 -400 {lab=three_gate_p}
N 940 -400 1000 -400 {lab=three_gate_p}
N 940 -400 940 -580 {lab=three_gate_p}
C {lab_wire.sym} 910 -400 0 0 {name=l31 lab=three_gate_p}
C {sky130_fd_pr/res_xhigh_po.sym} 970 -580 3 0 {name=R3p W=1.41 L=21 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 970 -560 0 1 {name=l32 lab=vss}
T {31 kOhm, holds the
gate at the trip point} 890 -660 0 0 0.15 0.15 {}
N 1000 -580 1140 -580 {lab=three_p}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -460 0 0 {name=M3pp L=0.15 W=36 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 1040 -510 1040 -490 {lab=vdd}
C {lab_pin.sym} 1040 -510 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1040 -460 0 1 {name=l34 lab=vdd}
T {36 um, trip for 53 %
duty, wide for matching} 1060 -530 0 0 0.15 0.15 {}
N 1000 -460 1000 -400 {lab=three_gate_p}
N 1000 -400 1000 -340 {lab=three_gate_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 -340 0 0 {name=M3pn L=0.15 W=18 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 -340 0 1 {name=l35 lab=vss}
N 1040 -310 1040 -290 {lab=vss}
C {lab_pin.sym} 1040 -290 0 1 {name=l36 lab=vss}
T {LVT, 18 um, sets the
output's rising edge} 1060 -300 0 0 0.15 0.15 {}
N 1040 -430 1040 -400 {lab=three_p}
N 1040 -400 1040 -370 {lab=three_p}
N 1040 -400 1140 -400 {lab=three_p}
N 1140 -400 1300 -400 {lab=three_p}
N 1300 -400 1380 -400 {lab=three_p}
N 1140 -400 1140 -580 {lab=three_p}
C {lab_wire.sym} 1090 -400 0 0 {name=l37 lab=three_p}

N 1380 -460 1380 -400 {lab=three_p}
N 1380 -400 1380 -340 {lab=three_p}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -460 0 0 {name=M4pp L=0.15 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 1420 -510 1420 -490 {lab=vdd}
C {lab_pin.sym} 1420 -510 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1420 -460 0 1 {name=l56 lab=vdd}
T {24 um, wide for matching
into 20 fF} 1440 -550 0 0 0.15 0.15 {}
N 1420 -430 1420 -400 {lab=out}
N 1420 -400 1420 -370 {lab=out}
N 1420 -400 1500 -400 {lab=out}
N 1500 -400 1580 -400 {lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -340 0 0 {name=M4pn L=0.15 W=9 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -340 0 1 {name=l57 lab=vss}
N 1420 -310 1420 -290 {lab=vss}
C {lab_pin.sym} 1420 -290 0 1 {name=l58 lab=vss}
T {LVT, 9 um, wide for
matching into 20 fF} 1440 -280 0 0 0.15 0.15 {}
C {capa.sym} 1500 -370 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1500 -340 0 1 {name=l59 lab=vss}
T {wire load estimate} 1520 -380 0 0 0.15 0.15 {}
