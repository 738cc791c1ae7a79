v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div2.sch    first-cut labelled drawing, to be redrawn as a circuit} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p3 lab=rstb}
C {opin.sym} -400 160 0 0 {name=p4 lab=q}
C {opin.sym} -400 200 0 0 {name=p5 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 model=pfet_01v8 spiceprefix=X W=1.5 L=0.15}
C {lab_pin.sym} 20 30 0 0 {name=lM1_d lab=sample_top}
C {lab_pin.sym} -20 0 0 0 {name=lM1_g lab=state}
C {lab_pin.sym} 20 -30 0 0 {name=lM1_s lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=lM1_b lab=vdd}
T {series pull-up of a, sets clock-low settling} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 model=pfet_01v8 spiceprefix=X W=1.5 L=0.15}
C {lab_pin.sym} 380 30 0 0 {name=lM2_d lab=a}
C {lab_pin.sym} 340 0 0 0 {name=lM2_g lab=clk}
C {lab_pin.sym} 380 -30 0 0 {name=lM2_s lab=sample_top}
C {lab_pin.sym} 380 0 0 0 {name=lM2_b lab=vdd}
T {clock gate of the sample stage} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 model=nfet_01v8 spiceprefix=X W=0.84 L=0.15}
C {lab_pin.sym} 740 -30 0 0 {name=lM3_d lab=a}
C {lab_pin.sym} 700 0 0 0 {name=lM3_g lab=state}
C {lab_pin.sym} 740 30 0 0 {name=lM3_s lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=lM3_b lab=vss}
T {discharges a, one device in the path} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M4 model=pfet_01v8 spiceprefix=X W=1.5 L=0.15}
C {lab_pin.sym} 1100 30 0 0 {name=lM4_d lab=b}
C {lab_pin.sym} 1060 0 0 0 {name=lM4_g lab=clk}
C {lab_pin.sym} 1100 -30 0 0 {name=lM4_s lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=lM4_b lab=vdd}
T {precharges b within the clock-low half} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M5 model=nfet_01v8 spiceprefix=X W=2 L=0.15}
C {lab_pin.sym} 1460 -30 0 0 {name=lM5_d lab=b}
C {lab_pin.sym} 1420 0 0 0 {name=lM5_g lab=a}
C {lab_pin.sym} 1460 30 0 0 {name=lM5_s lab=eval}
C {lab_pin.sym} 1460 0 0 0 {name=lM5_b lab=vss}
T {evaluates b, the critical discharge} 1400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 model=nfet_01v8 spiceprefix=X W=2 L=0.15}
C {lab_pin.sym} 1820 -30 0 0 {name=lM6_d lab=eval}
C {lab_pin.sym} 1780 0 0 0 {name=lM6_g lab=clk}
C {lab_pin.sym} 1820 30 0 0 {name=lM6_s lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=lM6_b lab=vss}
T {clock foot of b} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M7 model=pfet_01v8 spiceprefix=X W=1.5 L=0.15}
C {lab_pin.sym} 20 290 0 0 {name=lM7_d lab=state}
C {lab_pin.sym} -20 260 0 0 {name=lM7_g lab=b}
C {lab_pin.sym} 20 230 0 0 {name=lM7_s lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=lM7_b lab=vdd}
T {raises state once b falls} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 260 0 0 {name=M8 model=nfet_01v8 spiceprefix=X W=2 L=0.15}
C {lab_pin.sym} 380 230 0 0 {name=lM8_d lab=state}
C {lab_pin.sym} 340 260 0 0 {name=lM8_g lab=clk}
C {lab_pin.sym} 380 290 0 0 {name=lM8_s lab=hold}
C {lab_pin.sym} 380 260 0 0 {name=lM8_b lab=vss}
T {clock gate of the state pull-down} 320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=M9 model=nfet_01v8 spiceprefix=X W=2 L=0.15}
C {lab_pin.sym} 740 230 0 0 {name=lM9_d lab=hold}
C {lab_pin.sym} 700 260 0 0 {name=lM9_g lab=b}
C {lab_pin.sym} 740 290 0 0 {name=lM9_s lab=foot}
C {lab_pin.sym} 740 260 0 0 {name=lM9_b lab=vss}
T {state pull-down} 680 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=3 L=0.15}
C {lab_pin.sym} 1100 230 0 0 {name=lM10_d lab=foot}
C {lab_pin.sym} 1060 260 0 0 {name=lM10_g lab=rstb}
C {lab_pin.sym} 1100 290 0 0 {name=lM10_s lab=vss}
C {lab_pin.sym} 1100 260 0 0 {name=lM10_b lab=vss}
T {blocks the pull-down in reset, wide to cost little speed} 1040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 260 0 0 {name=M11 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 1460 290 0 0 {name=lM11_d lab=state}
C {lab_pin.sym} 1420 260 0 0 {name=lM11_g lab=rstb}
C {lab_pin.sym} 1460 230 0 0 {name=lM11_s lab=vdd}
C {lab_pin.sym} 1460 260 0 0 {name=lM11_b lab=vdd}
T {holds state high in reset, so q is low} 1400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=M12 model=pfet_01v8 spiceprefix=X W=2 L=0.15}
C {lab_pin.sym} 1820 290 0 0 {name=lM12_d lab=q}
C {lab_pin.sym} 1780 260 0 0 {name=lM12_g lab=state}
C {lab_pin.sym} 1820 230 0 0 {name=lM12_s lab=vdd}
C {lab_pin.sym} 1820 260 0 0 {name=lM12_b lab=vdd}
T {drives the next clock input} 1760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M13 model=nfet_01v8 spiceprefix=X W=1 L=0.15}
C {lab_pin.sym} 20 490 0 0 {name=lM13_d lab=q}
C {lab_pin.sym} -20 520 0 0 {name=lM13_g lab=state}
C {lab_pin.sym} 20 550 0 0 {name=lM13_s lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=lM13_b lab=vss}
T {drives the next clock input} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 520 0 0 {name=M14 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15}
C {lab_pin.sym} 380 550 0 0 {name=lM14_d lab=qb}
C {lab_pin.sym} 340 520 0 0 {name=lM14_g lab=q}
C {lab_pin.sym} 380 490 0 0 {name=lM14_s lab=vdd}
C {lab_pin.sym} 380 520 0 0 {name=lM14_b lab=vdd}
T {complement, light load only} 320 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=M15 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 740 490 0 0 {name=lM15_d lab=qb}
C {lab_pin.sym} 700 520 0 0 {name=lM15_g lab=q}
C {lab_pin.sym} 740 550 0 0 {name=lM15_s lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=lM15_b lab=vss}
T {complement, light load only} 680 570 0 0 0.2 0.2 {}
C {capa.sym} 1080 520 0 0 {name=C1 value=1f}
C {lab_pin.sym} 1080 490 0 0 {name=lC1_p lab=state}
C {lab_pin.sym} 1080 550 0 0 {name=lC1_m lab=vss}
T {wire load estimate} 1040 570 0 0 0.2 0.2 {}
C {capa.sym} 1440 520 0 0 {name=C2 value=2f}
C {lab_pin.sym} 1440 490 0 0 {name=lC2_p lab=q}
C {lab_pin.sym} 1440 550 0 0 {name=lC2_m lab=vss}
T {wire load estimate} 1400 570 0 0 0.2 0.2 {}
