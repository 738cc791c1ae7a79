v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -340 -700 1060 -700 {}
L 4 -340 -630 1060 -630 {}
P 4 5 -140 -560 -140 -140 100 -140 100 -560 -140 -560 {dash=4}
P 4 5 140 -560 140 -140 660 -140 660 -560 140 -560 {dash=4}
P 4 5 700 -560 700 -140 940 -140 940 -560 700 -560 {dash=4}
P 4 5 140 -110 140 40 660 40 660 -110 140 -110 {dash=4}
T {gm_cell.sch    complementary gain cell of one QVCO core} -320 -685 0 0 0.5 0.5 {}
T {coupling pair, I side} -130 -550 0 0 0.3 0.3 {}
T {cross-coupled pairs} 150 -550 0 0 0.3 0.3 {}
T {coupling pair, Q side} 710 -550 0 0 0.3 0.3 {}
T {tail mirror} 150 -100 0 0 0.3 0.3 {}
T {W2p = W1p tan(dphi)} -130 -520 0 0 0.2 0.2 {}
T {W2n = W1n tan(dphi)} -130 -170 0 0 0.2 0.2 {}
T {W1p, sets output common mode near vdd/2} 150 -520 0 0 0.2 0.2 {}
T {W1n, start-up gain above 2 at ss} 150 -170 0 0 0.2 0.2 {}
T {W2p = W1p tan(dphi)} 710 -520 0 0 0.2 0.2 {}
T {W2n = W1n tan(dphi)} 710 -170 0 0 0.2 0.2 {}
T {diode, 50 uA} 150 10 0 0 0.2 0.2 {}
T {35x diode, 1.75 mA keeps the swing off the rails} 420 10 0 0 0.2 0.2 {}
N -60 -470 800 -470 {lab=vdd}
N 0 -470 0 -430 {lab=vdd}
N 200 -470 200 -430 {lab=vdd}
N 600 -470 600 -430 {lab=vdd}
N 800 -470 800 -430 {lab=vdd}
N 0 -370 0 -300 {lab=outp}
N 0 -300 0 -230 {lab=outp}
N 0 -300 200 -300 {lab=outp}
N 200 -370 200 -340 {lab=outp}
N 200 -340 200 -300 {lab=outp}
N 200 -300 200 -260 {lab=outp}
N 200 -260 200 -230 {lab=outp}
N 800 -370 800 -300 {lab=outn}
N 800 -300 800 -230 {lab=outn}
N 600 -300 800 -300 {lab=outn}
N 600 -370 600 -320 {lab=outn}
N 600 -320 600 -300 {lab=outn}
N 600 -300 600 -280 {lab=outn}
N 600 -280 600 -230 {lab=outn}
N 240 -400 240 -320 {lab=outn}
N 240 -320 600 -320 {lab=outn}
N 560 -400 560 -340 {lab=outp}
N 560 -340 200 -340 {lab=outp}
N 240 -200 240 -280 {lab=outn}
N 240 -280 600 -280 {lab=outn}
N 560 -200 560 -260 {lab=outp}
N 560 -260 200 -260 {lab=outp}
N -40 -400 -40 -330 {lab=cplp}
N -40 -330 -40 -200 {lab=cplp}
N -100 -330 -40 -330 {lab=cplp}
N 840 -400 840 -330 {lab=cpln}
N 840 -330 840 -200 {lab=cpln}
N 840 -330 900 -330 {lab=cpln}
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
C {ipin.sym} -100 -330 0 0 {name=p4 lab=cplp}
C {ipin.sym} 900 -330 0 1 {name=p5 lab=cpln}
C {ipin.sym} 160 -90 0 0 {name=p6 lab=itail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -400 0 0 {name=M7 model=pfet_01v8_lvt spiceprefix=X W=5 L=0.35 nf=2}
C {lab_pin.sym} 40 -400 0 1 {name=l1 lab=vdd}
N 0 -400 40 -400 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -200 0 0 {name=M5 model=nfet_01v8_lvt spiceprefix=X W=3.8 L=0.15 nf=2}
C {lab_pin.sym} 40 -200 0 1 {name=l2 lab=vss}
N 0 -200 40 -200 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -400 0 1 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=40 L=0.35 nf=16}
C {lab_pin.sym} 160 -400 0 0 {name=l3 lab=vdd}
N 160 -400 200 -400 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -400 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=40 L=0.35 nf=16}
C {lab_pin.sym} 640 -400 0 1 {name=l4 lab=vdd}
N 600 -400 640 -400 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -200 0 1 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=30 L=0.15 nf=8}
C {lab_pin.sym} 160 -200 0 0 {name=l5 lab=vss}
N 160 -200 200 -200 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -200 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=30 L=0.15 nf=8}
C {lab_pin.sym} 640 -200 0 1 {name=l6 lab=vss}
N 600 -200 640 -200 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -400 0 1 {name=M8 model=pfet_01v8_lvt spiceprefix=X W=5 L=0.35 nf=2}
C {lab_pin.sym} 760 -400 0 0 {name=l7 lab=vdd}
N 760 -400 800 -400 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -200 0 1 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=3.8 L=0.15 nf=2}
C {lab_pin.sym} 760 -200 0 0 {name=l8 lab=vss}
N 760 -200 800 -200 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -60 0 1 {name=M9 model=nfet_01v8 spiceprefix=X W=4 L=0.5}
C {lab_pin.sym} 180 -60 0 0 {name=l9 lab=vss}
N 180 -60 220 -60 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -60 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=140 L=0.5 nf=28}
C {lab_pin.sym} 440 -60 0 1 {name=l10 lab=vss}
N 400 -60 440 -60 {lab=vss}
C {lab_wire.sym} 300 -120 0 0 {name=l17 sig_type=std_logic lab=tail}
