v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_bank.sch    first-cut labelled drawing, to be redrawn as a circuit} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=outp}
C {iopin.sym} -400 40 0 0 {name=p1 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p2 lab=b4}
C {ipin.sym} -400 120 0 0 {name=p3 lab=b3}
C {ipin.sym} -400 160 0 0 {name=p4 lab=b2}
C {ipin.sym} -400 200 0 0 {name=p5 lab=b1}
C {ipin.sym} -400 240 0 0 {name=p6 lab=b0}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CF model=cap_mim_m3_1 spiceprefix=X W=8.74 L=8.74 MF=1}
C {lab_pin.sym} 0 -30 0 0 {name=lCF_c0 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=lCF_c1 lab=outn}
T {0.16 pF, sets the top band with the coil} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C0P model=cap_mim_m3_1 spiceprefix=X W=2.35 L=2.35 MF=1}
C {lab_pin.sym} 360 -30 0 0 {name=lC0P_c0 lab=outp}
C {lab_pin.sym} 360 30 0 0 {name=lC0P_c1 lab=x0p}
T {12.5 fF, band step near 29 MHz} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C0N model=cap_mim_m3_1 spiceprefix=X W=2.35 L=2.35 MF=1}
C {lab_pin.sym} 720 -30 0 0 {name=lC0N_c0 lab=outn}
C {lab_pin.sym} 720 30 0 0 {name=lC0N_c1 lab=x0n}
T {12.5 fF, band step near 29 MHz} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=S0 model=nfet_01v8 spiceprefix=X W=3 L=0.15 nf=1}
C {lab_pin.sym} 1100 -30 0 0 {name=lS0_d lab=x0p}
C {lab_pin.sym} 1060 0 0 0 {name=lS0_g lab=b0}
C {lab_pin.sym} 1100 30 0 0 {name=lS0_s lab=x0n}
C {lab_pin.sym} 1100 0 0 0 {name=lS0_b lab=vss}
T {switch Q near 30} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=D0P model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 1460 -30 0 0 {name=lD0P_d lab=x0p}
C {lab_pin.sym} 1420 0 0 0 {name=lD0P_g lab=b0}
C {lab_pin.sym} 1460 30 0 0 {name=lD0P_s lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=lD0P_b lab=vss}
T {grounds the switch when on} 1400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=D0N model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 1820 -30 0 0 {name=lD0N_d lab=x0n}
C {lab_pin.sym} 1780 0 0 0 {name=lD0N_g lab=b0}
C {lab_pin.sym} 1820 30 0 0 {name=lD0N_s lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=lD0N_b lab=vss}
T {grounds the switch when on} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 260 0 0 {name=R0P model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_pin.sym} 0 230 0 0 {name=lR0P_p lab=outp}
C {lab_pin.sym} 0 290 0 0 {name=lR0P_m lab=x0p}
C {lab_pin.sym} -20 260 0 0 {name=lR0P_b lab=vss}
T {100 kOhm, holds x0p at the tank level when off} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 360 260 0 0 {name=R0N model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_pin.sym} 360 230 0 0 {name=lR0N_p lab=outn}
C {lab_pin.sym} 360 290 0 0 {name=lR0N_m lab=x0n}
C {lab_pin.sym} 340 260 0 0 {name=lR0N_b lab=vss}
T {100 kOhm, holds x0n at the tank level when off} 320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 260 0 0 {name=C1P model=cap_mim_m3_1 spiceprefix=X W=3.38 L=3.38 MF=1}
C {lab_pin.sym} 720 230 0 0 {name=lC1P_c0 lab=outp}
C {lab_pin.sym} 720 290 0 0 {name=lC1P_c1 lab=x1p}
T {25 fF} 680 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 260 0 0 {name=C1N model=cap_mim_m3_1 spiceprefix=X W=3.38 L=3.38 MF=1}
C {lab_pin.sym} 1080 230 0 0 {name=lC1N_c0 lab=outn}
C {lab_pin.sym} 1080 290 0 0 {name=lC1N_c1 lab=x1n}
T {25 fF} 1040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=S1 model=nfet_01v8 spiceprefix=X W=6 L=0.15 nf=2}
C {lab_pin.sym} 1460 230 0 0 {name=lS1_d lab=x1p}
C {lab_pin.sym} 1420 260 0 0 {name=lS1_g lab=b1}
C {lab_pin.sym} 1460 290 0 0 {name=lS1_s lab=x1n}
C {lab_pin.sym} 1460 260 0 0 {name=lS1_b lab=vss}
T {twice bit 0} 1400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=D1P model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 1820 230 0 0 {name=lD1P_d lab=x1p}
C {lab_pin.sym} 1780 260 0 0 {name=lD1P_g lab=b1}
C {lab_pin.sym} 1820 290 0 0 {name=lD1P_s lab=vss}
C {lab_pin.sym} 1820 260 0 0 {name=lD1P_b lab=vss}
T {grounds the switch when on} 1760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=D1N model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 20 490 0 0 {name=lD1N_d lab=x1n}
C {lab_pin.sym} -20 520 0 0 {name=lD1N_g lab=b1}
C {lab_pin.sym} 20 550 0 0 {name=lD1N_s lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=lD1N_b lab=vss}
T {grounds the switch when on} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 360 520 0 0 {name=R1P model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_pin.sym} 360 490 0 0 {name=lR1P_p lab=outp}
C {lab_pin.sym} 360 550 0 0 {name=lR1P_m lab=x1p}
C {lab_pin.sym} 340 520 0 0 {name=lR1P_b lab=vss}
T {100 kOhm bias} 320 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 520 0 0 {name=R1N model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_pin.sym} 720 490 0 0 {name=lR1N_p lab=outn}
C {lab_pin.sym} 720 550 0 0 {name=lR1N_m lab=x1n}
C {lab_pin.sym} 700 520 0 0 {name=lR1N_b lab=vss}
T {100 kOhm bias} 680 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 520 0 0 {name=C2P model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1080 490 0 0 {name=lC2P_c0 lab=outp}
C {lab_pin.sym} 1080 550 0 0 {name=lC2P_c1 lab=x2p}
T {50 fF} 1040 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 520 0 0 {name=C2N model=cap_mim_m3_1 spiceprefix=X W=4.85 L=4.85 MF=1}
C {lab_pin.sym} 1440 490 0 0 {name=lC2N_c0 lab=outn}
C {lab_pin.sym} 1440 550 0 0 {name=lC2N_c1 lab=x2n}
T {50 fF} 1400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=S2 model=nfet_01v8 spiceprefix=X W=12 L=0.15 nf=4}
C {lab_pin.sym} 1820 490 0 0 {name=lS2_d lab=x2p}
C {lab_pin.sym} 1780 520 0 0 {name=lS2_g lab=b2}
C {lab_pin.sym} 1820 550 0 0 {name=lS2_s lab=x2n}
C {lab_pin.sym} 1820 520 0 0 {name=lS2_b lab=vss}
T {four times bit 0} 1760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=D2P model=nfet_01v8 spiceprefix=X W=0.84 L=0.15}
C {lab_pin.sym} 20 750 0 0 {name=lD2P_d lab=x2p}
C {lab_pin.sym} -20 780 0 0 {name=lD2P_g lab=b2}
C {lab_pin.sym} 20 810 0 0 {name=lD2P_s lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=lD2P_b lab=vss}
T {grounds the switch when on} -40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 780 0 0 {name=D2N model=nfet_01v8 spiceprefix=X W=0.84 L=0.15}
C {lab_pin.sym} 380 750 0 0 {name=lD2N_d lab=x2n}
C {lab_pin.sym} 340 780 0 0 {name=lD2N_g lab=b2}
C {lab_pin.sym} 380 810 0 0 {name=lD2N_s lab=vss}
C {lab_pin.sym} 380 780 0 0 {name=lD2N_b lab=vss}
T {grounds the switch when on} 320 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 780 0 0 {name=R2P model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_pin.sym} 720 750 0 0 {name=lR2P_p lab=outp}
C {lab_pin.sym} 720 810 0 0 {name=lR2P_m lab=x2p}
C {lab_pin.sym} 700 780 0 0 {name=lR2P_b lab=vss}
T {100 kOhm bias} 680 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1080 780 0 0 {name=R2N model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_pin.sym} 1080 750 0 0 {name=lR2N_p lab=outn}
C {lab_pin.sym} 1080 810 0 0 {name=lR2N_m lab=x2n}
C {lab_pin.sym} 1060 780 0 0 {name=lR2N_b lab=vss}
T {100 kOhm bias} 1040 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 780 0 0 {name=C3P model=cap_mim_m3_1 spiceprefix=X W=6.92 L=6.92 MF=1}
C {lab_pin.sym} 1440 750 0 0 {name=lC3P_c0 lab=outp}
C {lab_pin.sym} 1440 810 0 0 {name=lC3P_c1 lab=x3p}
T {100 fF} 1400 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 780 0 0 {name=C3N model=cap_mim_m3_1 spiceprefix=X W=6.92 L=6.92 MF=1}
C {lab_pin.sym} 1800 750 0 0 {name=lC3N_c0 lab=outn}
C {lab_pin.sym} 1800 810 0 0 {name=lC3N_c1 lab=x3n}
T {100 fF} 1760 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=S3 model=nfet_01v8 spiceprefix=X W=24 L=0.15 nf=8}
C {lab_pin.sym} 20 1010 0 0 {name=lS3_d lab=x3p}
C {lab_pin.sym} -20 1040 0 0 {name=lS3_g lab=b3}
C {lab_pin.sym} 20 1070 0 0 {name=lS3_s lab=x3n}
C {lab_pin.sym} 20 1040 0 0 {name=lS3_b lab=vss}
T {eight times bit 0} -40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1040 0 0 {name=D3P model=nfet_01v8 spiceprefix=X W=1.68 L=0.15}
C {lab_pin.sym} 380 1010 0 0 {name=lD3P_d lab=x3p}
C {lab_pin.sym} 340 1040 0 0 {name=lD3P_g lab=b3}
C {lab_pin.sym} 380 1070 0 0 {name=lD3P_s lab=vss}
C {lab_pin.sym} 380 1040 0 0 {name=lD3P_b lab=vss}
T {grounds the switch when on} 320 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=D3N model=nfet_01v8 spiceprefix=X W=1.68 L=0.15}
C {lab_pin.sym} 740 1010 0 0 {name=lD3N_d lab=x3n}
C {lab_pin.sym} 700 1040 0 0 {name=lD3N_g lab=b3}
C {lab_pin.sym} 740 1070 0 0 {name=lD3N_s lab=vss}
C {lab_pin.sym} 740 1040 0 0 {name=lD3N_b lab=vss}
T {grounds the switch when on} 680 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1080 1040 0 0 {name=R3P model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_pin.sym} 1080 1010 0 0 {name=lR3P_p lab=outp}
C {lab_pin.sym} 1080 1070 0 0 {name=lR3P_m lab=x3p}
C {lab_pin.sym} 1060 1040 0 0 {name=lR3P_b lab=vss}
T {100 kOhm bias} 1040 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1440 1040 0 0 {name=R3N model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_pin.sym} 1440 1010 0 0 {name=lR3N_p lab=outn}
C {lab_pin.sym} 1440 1070 0 0 {name=lR3N_m lab=x3n}
C {lab_pin.sym} 1420 1040 0 0 {name=lR3N_b lab=vss}
T {100 kOhm bias} 1400 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1040 0 0 {name=C4P model=cap_mim_m3_1 spiceprefix=X W=9.85 L=9.85 MF=1}
C {lab_pin.sym} 1800 1010 0 0 {name=lC4P_c0 lab=outp}
C {lab_pin.sym} 1800 1070 0 0 {name=lC4P_c1 lab=x4p}
T {200 fF} 1760 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=C4N model=cap_mim_m3_1 spiceprefix=X W=9.85 L=9.85 MF=1}
C {lab_pin.sym} 0 1270 0 0 {name=lC4N_c0 lab=outn}
C {lab_pin.sym} 0 1330 0 0 {name=lC4N_c1 lab=x4n}
T {200 fF} -40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1300 0 0 {name=S4 model=nfet_01v8 spiceprefix=X W=48 L=0.15 nf=16}
C {lab_pin.sym} 380 1270 0 0 {name=lS4_d lab=x4p}
C {lab_pin.sym} 340 1300 0 0 {name=lS4_g lab=b4}
C {lab_pin.sym} 380 1330 0 0 {name=lS4_s lab=x4n}
C {lab_pin.sym} 380 1300 0 0 {name=lS4_b lab=vss}
T {sixteen times bit 0} 320 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=D4P model=nfet_01v8 spiceprefix=X W=3.36 L=0.15}
C {lab_pin.sym} 740 1270 0 0 {name=lD4P_d lab=x4p}
C {lab_pin.sym} 700 1300 0 0 {name=lD4P_g lab=b4}
C {lab_pin.sym} 740 1330 0 0 {name=lD4P_s lab=vss}
C {lab_pin.sym} 740 1300 0 0 {name=lD4P_b lab=vss}
T {grounds the switch when on} 680 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1300 0 0 {name=D4N model=nfet_01v8 spiceprefix=X W=3.36 L=0.15}
C {lab_pin.sym} 1100 1270 0 0 {name=lD4N_d lab=x4n}
C {lab_pin.sym} 1060 1300 0 0 {name=lD4N_g lab=b4}
C {lab_pin.sym} 1100 1330 0 0 {name=lD4N_s lab=vss}
C {lab_pin.sym} 1100 1300 0 0 {name=lD4N_b lab=vss}
T {grounds the switch when on} 1040 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1440 1300 0 0 {name=R4P model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_pin.sym} 1440 1270 0 0 {name=lR4P_p lab=outp}
C {lab_pin.sym} 1440 1330 0 0 {name=lR4P_m lab=x4p}
C {lab_pin.sym} 1420 1300 0 0 {name=lR4P_b lab=vss}
T {100 kOhm bias} 1400 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 1300 0 0 {name=R4N model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_pin.sym} 1800 1270 0 0 {name=lR4N_p lab=outn}
C {lab_pin.sym} 1800 1330 0 0 {name=lR4N_m lab=x4n}
C {lab_pin.sym} 1780 1300 0 0 {name=lR4N_b lab=vss}
T {100 kOhm bias} 1760 1350 0 0 0.2 0.2 {}
C {capa.sym} 0 1560 0 0 {name=C5 value=10f}
C {lab_pin.sym} 0 1530 0 0 {name=lC5_p lab=outp}
C {lab_pin.sym} 0 1590 0 0 {name=lC5_m lab=vss}
T {wire load estimate} -40 1610 0 0 0.2 0.2 {}
C {capa.sym} 360 1560 0 0 {name=C6 value=10f}
C {lab_pin.sym} 360 1530 0 0 {name=lC6_p lab=outn}
C {lab_pin.sym} 360 1590 0 0 {name=lC6_m lab=vss}
T {wire load estimate} 320 1610 0 0 0.2 0.2 {}
