v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch    first-cut labelled drawing, to be redrawn as a circuit} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ref}
C {ipin.sym} -400 120 0 0 {name=p3 lab=fb}
C {opin.sym} -400 160 0 0 {name=p4 lab=up}
C {opin.sym} -400 200 0 0 {name=p5 lab=upb}
C {opin.sym} -400 240 0 0 {name=p6 lab=dn}
C {opin.sym} -400 280 0 0 {name=p7 lab=dnb}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=X1 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
C {lab_pin.sym} -90 -20 0 0 {name=lX1_CLK lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=lX1_D lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=lX1_RESET_B lab=clearb}
C {lab_pin.sym} 90 -20 0 0 {name=lX1_Q lab=upq}
T {kit flop, D tied high} -40 50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 360 0 0 0 {name=X2 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
C {lab_pin.sym} 270 -20 0 0 {name=lX2_CLK lab=fb}
C {lab_pin.sym} 270 0 0 0 {name=lX2_D lab=vdd}
C {lab_pin.sym} 270 20 0 0 {name=lX2_RESET_B lab=clearb}
C {lab_pin.sym} 450 -20 0 0 {name=lX2_Q lab=dnq}
T {kit flop, D tied high} 320 50 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 720 0 0 0 {name=X3 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
C {lab_pin.sym} 660 -20 0 0 {name=lX3_A lab=upq}
C {lab_pin.sym} 660 20 0 0 {name=lX3_B lab=dnq}
C {lab_pin.sym} 780 0 0 0 {name=lX3_Y lab=both}
T {both flops set} 680 50 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1080 0 0 0 {name=X4 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
C {lab_pin.sym} 1040 0 0 0 {name=lX4_A lab=both}
C {lab_pin.sym} 1120 0 0 0 {name=lX4_X lab=clearb}
T {reset delay, one buffer leaves about 290 ps of full overlap at the switches} 1040 50 0 0 0.2 0.2 {}
C {capa.sym} 1440 0 0 0 {name=C1 value=4f}
C {lab_pin.sym} 1440 -30 0 0 {name=lC1_p lab=clearb}
C {lab_pin.sym} 1440 30 0 0 {name=lC1_m lab=vss}
T {wire load estimate} 1400 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1800 0 0 0 {name=X5 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
C {lab_pin.sym} 1760 0 0 0 {name=lX5_A lab=upq}
C {lab_pin.sym} 1840 0 0 0 {name=lX5_Y lab=upn}
T {true path first stage} 1760 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 260 0 0 {name=X6 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
C {lab_pin.sym} -40 260 0 0 {name=lX6_A lab=upn}
C {lab_pin.sym} 40 260 0 0 {name=lX6_Y lab=up}
T {drives the pump gating} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 260 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 380 230 0 0 {name=lM1_d lab=upq}
C {lab_pin.sym} 340 260 0 0 {name=lM1_g lab=vdd}
C {lab_pin.sym} 380 290 0 0 {name=lM1_s lab=upp}
C {lab_pin.sym} 380 260 0 0 {name=lM1_b lab=vss}
T {pass gate, delay of one inv_1} 320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=M2 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 740 290 0 0 {name=lM2_d lab=upq}
C {lab_pin.sym} 700 260 0 0 {name=lM2_g lab=vss}
C {lab_pin.sym} 740 230 0 0 {name=lM2_s lab=upp}
C {lab_pin.sym} 740 260 0 0 {name=lM2_b lab=vdd}
T {pass gate, delay of one inv_1} 680 310 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1080 260 0 0 {name=X7 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
C {lab_pin.sym} 1040 260 0 0 {name=lX7_A lab=upp}
C {lab_pin.sym} 1120 260 0 0 {name=lX7_Y lab=upb}
T {drives the pump gating} 1040 310 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1440 260 0 0 {name=X8 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
C {lab_pin.sym} 1400 260 0 0 {name=lX8_A lab=dnq}
C {lab_pin.sym} 1480 260 0 0 {name=lX8_Y lab=dnn}
T {true path first stage} 1400 310 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1800 260 0 0 {name=X9 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
C {lab_pin.sym} 1760 260 0 0 {name=lX9_A lab=dnn}
C {lab_pin.sym} 1840 260 0 0 {name=lX9_Y lab=dn}
T {drives the pump gating} 1760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M3 model=nfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 20 490 0 0 {name=lM3_d lab=dnq}
C {lab_pin.sym} -20 520 0 0 {name=lM3_g lab=vdd}
C {lab_pin.sym} 20 550 0 0 {name=lM3_s lab=dnp}
C {lab_pin.sym} 20 520 0 0 {name=lM3_b lab=vss}
T {pass gate, delay of one inv_1} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 520 0 0 {name=M4 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 380 550 0 0 {name=lM4_d lab=dnq}
C {lab_pin.sym} 340 520 0 0 {name=lM4_g lab=vss}
C {lab_pin.sym} 380 490 0 0 {name=lM4_s lab=dnp}
C {lab_pin.sym} 380 520 0 0 {name=lM4_b lab=vdd}
T {pass gate, delay of one inv_1} 320 570 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 720 520 0 0 {name=X10 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
C {lab_pin.sym} 680 520 0 0 {name=lX10_A lab=dnp}
C {lab_pin.sym} 760 520 0 0 {name=lX10_Y lab=dnb}
T {drives the pump gating} 680 570 0 0 0.2 0.2 {}
C {capa.sym} 1080 520 0 0 {name=C2 value=3f}
C {lab_pin.sym} 1080 490 0 0 {name=lC2_p lab=up}
C {lab_pin.sym} 1080 550 0 0 {name=lC2_m lab=vss}
T {wire load estimate} 1040 570 0 0 0.2 0.2 {}
C {capa.sym} 1440 520 0 0 {name=C3 value=3f}
C {lab_pin.sym} 1440 490 0 0 {name=lC3_p lab=upb}
C {lab_pin.sym} 1440 550 0 0 {name=lC3_m lab=vss}
T {wire load estimate} 1400 570 0 0 0.2 0.2 {}
C {capa.sym} 1800 520 0 0 {name=C4 value=3f}
C {lab_pin.sym} 1800 490 0 0 {name=lC4_p lab=dn}
C {lab_pin.sym} 1800 550 0 0 {name=lC4_m lab=vss}
T {wire load estimate} 1760 570 0 0 0.2 0.2 {}
C {capa.sym} 0 780 0 0 {name=C5 value=3f}
C {lab_pin.sym} 0 750 0 0 {name=lC5_p lab=dnb}
C {lab_pin.sym} 0 810 0 0 {name=lC5_m lab=vss}
T {wire load estimate} -40 830 0 0 0.2 0.2 {}
