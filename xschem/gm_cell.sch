v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_cell.sch    first-cut labelled drawing, to be redrawn as a circuit} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p2 lab=outp}
C {iopin.sym} -400 120 0 0 {name=p3 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p4 lab=cplp}
C {ipin.sym} -400 200 0 0 {name=p5 lab=cpln}
C {ipin.sym} -400 240 0 0 {name=p6 lab=itail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=30 L=0.15 nf=8}
C {lab_pin.sym} 20 -30 0 0 {name=lM1_d lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=lM1_g lab=outn}
C {lab_pin.sym} 20 30 0 0 {name=lM1_s lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=lM1_b lab=vss}
T {W1n, start-up gain above 2 at ss} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 0 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=30 L=0.15 nf=8}
C {lab_pin.sym} 380 -30 0 0 {name=lM2_d lab=outn}
C {lab_pin.sym} 340 0 0 0 {name=lM2_g lab=outp}
C {lab_pin.sym} 380 30 0 0 {name=lM2_s lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=lM2_b lab=vss}
T {W1n, start-up gain above 2 at ss} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=40 L=0.35 nf=16}
C {lab_pin.sym} 740 30 0 0 {name=lM3_d lab=outp}
C {lab_pin.sym} 700 0 0 0 {name=lM3_g lab=outn}
C {lab_pin.sym} 740 -30 0 0 {name=lM3_s lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=lM3_b lab=vdd}
T {W1p, sets output common mode near vdd/2} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=40 L=0.35 nf=16}
C {lab_pin.sym} 1100 30 0 0 {name=lM4_d lab=outn}
C {lab_pin.sym} 1060 0 0 0 {name=lM4_g lab=outp}
C {lab_pin.sym} 1100 -30 0 0 {name=lM4_s lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=lM4_b lab=vdd}
T {W1p, sets output common mode near vdd/2} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=M5 model=nfet_01v8_lvt spiceprefix=X W=3.8 L=0.15 nf=1}
C {lab_pin.sym} 1460 -30 0 0 {name=lM5_d lab=outp}
C {lab_pin.sym} 1420 0 0 0 {name=lM5_g lab=cplp}
C {lab_pin.sym} 1460 30 0 0 {name=lM5_s lab=tail}
C {lab_pin.sym} 1460 0 0 0 {name=lM5_b lab=vss}
T {W2n = W1n tan(dphi)} 1400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=3.8 L=0.15 nf=1}
C {lab_pin.sym} 1820 -30 0 0 {name=lM6_d lab=outn}
C {lab_pin.sym} 1780 0 0 0 {name=lM6_g lab=cpln}
C {lab_pin.sym} 1820 30 0 0 {name=lM6_s lab=tail}
C {lab_pin.sym} 1820 0 0 0 {name=lM6_b lab=vss}
T {W2n = W1n tan(dphi)} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M7 model=pfet_01v8_lvt spiceprefix=X W=5 L=0.35 nf=2}
C {lab_pin.sym} 20 290 0 0 {name=lM7_d lab=outp}
C {lab_pin.sym} -20 260 0 0 {name=lM7_g lab=cplp}
C {lab_pin.sym} 20 230 0 0 {name=lM7_s lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=lM7_b lab=vdd}
T {W2p = W1p tan(dphi)} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 260 0 0 {name=M8 model=pfet_01v8_lvt spiceprefix=X W=5 L=0.35 nf=2}
C {lab_pin.sym} 380 290 0 0 {name=lM8_d lab=outn}
C {lab_pin.sym} 340 260 0 0 {name=lM8_g lab=cpln}
C {lab_pin.sym} 380 230 0 0 {name=lM8_s lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=lM8_b lab=vdd}
T {W2p = W1p tan(dphi)} 320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=M9 model=nfet_01v8 spiceprefix=X W=4 L=0.5}
C {lab_pin.sym} 740 230 0 0 {name=lM9_d lab=itail}
C {lab_pin.sym} 700 260 0 0 {name=lM9_g lab=itail}
C {lab_pin.sym} 740 290 0 0 {name=lM9_s lab=vss}
C {lab_pin.sym} 740 260 0 0 {name=lM9_b lab=vss}
T {diode, 50 uA} 680 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=140 L=0.5 nf=28}
C {lab_pin.sym} 1100 230 0 0 {name=lM10_d lab=tail}
C {lab_pin.sym} 1060 260 0 0 {name=lM10_g lab=itail}
C {lab_pin.sym} 1100 290 0 0 {name=lM10_s lab=vss}
C {lab_pin.sym} 1100 260 0 0 {name=lM10_b lab=vss}
T {35x diode, 1.75 mA keeps the swing off the rails} 1040 310 0 0 0.2 0.2 {}
C {capa.sym} 1440 260 0 0 {name=C1 value=10f}
C {lab_pin.sym} 1440 230 0 0 {name=lC1_p lab=outp}
C {lab_pin.sym} 1440 290 0 0 {name=lC1_m lab=vss}
T {wire load estimate} 1400 310 0 0 0.2 0.2 {}
C {capa.sym} 1800 260 0 0 {name=C2 value=10f}
C {lab_pin.sym} 1800 230 0 0 {name=lC2_p lab=outn}
C {lab_pin.sym} 1800 290 0 0 {name=lC2_m lab=vss}
T {wire load estimate} 1760 310 0 0 0.2 0.2 {}
C {capa.sym} 0 520 0 0 {name=C3 value=5f}
C {lab_pin.sym} 0 490 0 0 {name=lC3_p lab=tail}
C {lab_pin.sym} 0 550 0 0 {name=lC3_m lab=vss}
T {wire load estimate} -40 570 0 0 0.2 0.2 {}
