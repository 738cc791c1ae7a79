v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {varactor.sch    first-cut labelled drawing, to be redrawn as a circuit} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=outp}
C {iopin.sym} -400 40 0 0 {name=p1 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 0 0 0 0 {name=XPL0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 0 -30 0 0 {name=lXPL0_c0 lab=gpl}
C {lab_pin.sym} 0 30 0 0 {name=lXPL0_c1 lab=vctrl}
C {lab_pin.sym} -40 20 0 0 {name=lXPL0_b lab=vss}
T {one of six, 145 MHz/V over both groups} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 360 0 0 0 {name=XPL1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 360 -30 0 0 {name=lXPL1_c0 lab=gpl}
C {lab_pin.sym} 360 30 0 0 {name=lXPL1_c1 lab=vctrl}
C {lab_pin.sym} 320 20 0 0 {name=lXPL1_b lab=vss}
T {one of six, 145 MHz/V over both groups} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 720 0 0 0 {name=XPL2 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 720 -30 0 0 {name=lXPL2_c0 lab=gpl}
C {lab_pin.sym} 720 30 0 0 {name=lXPL2_c1 lab=vctrl}
C {lab_pin.sym} 680 20 0 0 {name=lXPL2_b lab=vss}
T {one of six, 145 MHz/V over both groups} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1080 0 0 0 {name=XPL3 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 1080 -30 0 0 {name=lXPL3_c0 lab=gpl}
C {lab_pin.sym} 1080 30 0 0 {name=lXPL3_c1 lab=vctrl}
C {lab_pin.sym} 1040 20 0 0 {name=lXPL3_b lab=vss}
T {one of six, 145 MHz/V over both groups} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1440 0 0 0 {name=XPL4 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 1440 -30 0 0 {name=lXPL4_c0 lab=gpl}
C {lab_pin.sym} 1440 30 0 0 {name=lXPL4_c1 lab=vctrl}
C {lab_pin.sym} 1400 20 0 0 {name=lXPL4_b lab=vss}
T {one of six, 145 MHz/V over both groups} 1400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1800 0 0 0 {name=XPL5 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 1800 -30 0 0 {name=lXPL5_c0 lab=gpl}
C {lab_pin.sym} 1800 30 0 0 {name=lXPL5_c1 lab=vctrl}
C {lab_pin.sym} 1760 20 0 0 {name=lXPL5_b lab=vss}
T {one of six, 145 MHz/V over both groups} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CPL model=cap_mim_m3_1 spiceprefix=X W=10.24 L=10.24 MF=1}
C {lab_pin.sym} 0 230 0 0 {name=lCPL_c0 lab=outp}
C {lab_pin.sym} 0 290 0 0 {name=lCPL_c1 lab=gpl}
T {0.22 pF, cuts the gate swing to 0.45 V} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 260 0 0 {name=RPL model=res_high_po spiceprefix=X W=0.35 L=3.0}
C {lab_pin.sym} 360 230 0 0 {name=lRPL_p lab=gpl}
C {lab_pin.sym} 360 290 0 0 {name=lRPL_m lab=vlow}
C {lab_pin.sym} 340 260 0 0 {name=lRPL_b lab=vss}
T {3.3 kOhm gate feed, settles in 1 ns} 320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 720 260 0 0 {name=XNL0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 720 230 0 0 {name=lXNL0_c0 lab=gnl}
C {lab_pin.sym} 720 290 0 0 {name=lXNL0_c1 lab=vctrl}
C {lab_pin.sym} 680 280 0 0 {name=lXNL0_b lab=vss}
T {one of six, 145 MHz/V over both groups} 680 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1080 260 0 0 {name=XNL1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 1080 230 0 0 {name=lXNL1_c0 lab=gnl}
C {lab_pin.sym} 1080 290 0 0 {name=lXNL1_c1 lab=vctrl}
C {lab_pin.sym} 1040 280 0 0 {name=lXNL1_b lab=vss}
T {one of six, 145 MHz/V over both groups} 1040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1440 260 0 0 {name=XNL2 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 1440 230 0 0 {name=lXNL2_c0 lab=gnl}
C {lab_pin.sym} 1440 290 0 0 {name=lXNL2_c1 lab=vctrl}
C {lab_pin.sym} 1400 280 0 0 {name=lXNL2_b lab=vss}
T {one of six, 145 MHz/V over both groups} 1400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1800 260 0 0 {name=XNL3 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 1800 230 0 0 {name=lXNL3_c0 lab=gnl}
C {lab_pin.sym} 1800 290 0 0 {name=lXNL3_c1 lab=vctrl}
C {lab_pin.sym} 1760 280 0 0 {name=lXNL3_b lab=vss}
T {one of six, 145 MHz/V over both groups} 1760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 0 520 0 0 {name=XNL4 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 0 490 0 0 {name=lXNL4_c0 lab=gnl}
C {lab_pin.sym} 0 550 0 0 {name=lXNL4_c1 lab=vctrl}
C {lab_pin.sym} -40 540 0 0 {name=lXNL4_b lab=vss}
T {one of six, 145 MHz/V over both groups} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 360 520 0 0 {name=XNL5 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 360 490 0 0 {name=lXNL5_c0 lab=gnl}
C {lab_pin.sym} 360 550 0 0 {name=lXNL5_c1 lab=vctrl}
C {lab_pin.sym} 320 540 0 0 {name=lXNL5_b lab=vss}
T {one of six, 145 MHz/V over both groups} 320 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 520 0 0 {name=CNL model=cap_mim_m3_1 spiceprefix=X W=10.24 L=10.24 MF=1}
C {lab_pin.sym} 720 490 0 0 {name=lCNL_c0 lab=outn}
C {lab_pin.sym} 720 550 0 0 {name=lCNL_c1 lab=gnl}
T {0.22 pF, cuts the gate swing to 0.45 V} 680 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 520 0 0 {name=RNL model=res_high_po spiceprefix=X W=0.35 L=3.0}
C {lab_pin.sym} 1080 490 0 0 {name=lRNL_p lab=gnl}
C {lab_pin.sym} 1080 550 0 0 {name=lRNL_m lab=vlow}
C {lab_pin.sym} 1060 520 0 0 {name=lRNL_b lab=vss}
T {3.3 kOhm gate feed, settles in 1 ns} 1040 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1440 520 0 0 {name=XPH0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 1440 490 0 0 {name=lXPH0_c0 lab=gph}
C {lab_pin.sym} 1440 550 0 0 {name=lXPH0_c1 lab=vctrl}
C {lab_pin.sym} 1400 540 0 0 {name=lXPH0_b lab=vss}
T {one of six, 145 MHz/V over both groups} 1400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1800 520 0 0 {name=XPH1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 1800 490 0 0 {name=lXPH1_c0 lab=gph}
C {lab_pin.sym} 1800 550 0 0 {name=lXPH1_c1 lab=vctrl}
C {lab_pin.sym} 1760 540 0 0 {name=lXPH1_b lab=vss}
T {one of six, 145 MHz/V over both groups} 1760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 0 780 0 0 {name=XPH2 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 0 750 0 0 {name=lXPH2_c0 lab=gph}
C {lab_pin.sym} 0 810 0 0 {name=lXPH2_c1 lab=vctrl}
C {lab_pin.sym} -40 800 0 0 {name=lXPH2_b lab=vss}
T {one of six, 145 MHz/V over both groups} -40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 360 780 0 0 {name=XPH3 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 360 750 0 0 {name=lXPH3_c0 lab=gph}
C {lab_pin.sym} 360 810 0 0 {name=lXPH3_c1 lab=vctrl}
C {lab_pin.sym} 320 800 0 0 {name=lXPH3_b lab=vss}
T {one of six, 145 MHz/V over both groups} 320 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 720 780 0 0 {name=XPH4 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 720 750 0 0 {name=lXPH4_c0 lab=gph}
C {lab_pin.sym} 720 810 0 0 {name=lXPH4_c1 lab=vctrl}
C {lab_pin.sym} 680 800 0 0 {name=lXPH4_b lab=vss}
T {one of six, 145 MHz/V over both groups} 680 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1080 780 0 0 {name=XPH5 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 1080 750 0 0 {name=lXPH5_c0 lab=gph}
C {lab_pin.sym} 1080 810 0 0 {name=lXPH5_c1 lab=vctrl}
C {lab_pin.sym} 1040 800 0 0 {name=lXPH5_b lab=vss}
T {one of six, 145 MHz/V over both groups} 1040 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 780 0 0 {name=CPH model=cap_mim_m3_1 spiceprefix=X W=10.24 L=10.24 MF=1}
C {lab_pin.sym} 1440 750 0 0 {name=lCPH_c0 lab=outp}
C {lab_pin.sym} 1440 810 0 0 {name=lCPH_c1 lab=gph}
T {0.22 pF, cuts the gate swing to 0.45 V} 1400 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 780 0 0 {name=RPH model=res_high_po spiceprefix=X W=0.35 L=3.0}
C {lab_pin.sym} 1800 750 0 0 {name=lRPH_p lab=gph}
C {lab_pin.sym} 1800 810 0 0 {name=lRPH_m lab=vhigh}
C {lab_pin.sym} 1780 780 0 0 {name=lRPH_b lab=vss}
T {3.3 kOhm gate feed, settles in 1 ns} 1760 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 0 1040 0 0 {name=XNH0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 0 1010 0 0 {name=lXNH0_c0 lab=gnh}
C {lab_pin.sym} 0 1070 0 0 {name=lXNH0_c1 lab=vctrl}
C {lab_pin.sym} -40 1060 0 0 {name=lXNH0_b lab=vss}
T {one of six, 145 MHz/V over both groups} -40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 360 1040 0 0 {name=XNH1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 360 1010 0 0 {name=lXNH1_c0 lab=gnh}
C {lab_pin.sym} 360 1070 0 0 {name=lXNH1_c1 lab=vctrl}
C {lab_pin.sym} 320 1060 0 0 {name=lXNH1_b lab=vss}
T {one of six, 145 MHz/V over both groups} 320 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 720 1040 0 0 {name=XNH2 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 720 1010 0 0 {name=lXNH2_c0 lab=gnh}
C {lab_pin.sym} 720 1070 0 0 {name=lXNH2_c1 lab=vctrl}
C {lab_pin.sym} 680 1060 0 0 {name=lXNH2_b lab=vss}
T {one of six, 145 MHz/V over both groups} 680 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1080 1040 0 0 {name=XNH3 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 1080 1010 0 0 {name=lXNH3_c0 lab=gnh}
C {lab_pin.sym} 1080 1070 0 0 {name=lXNH3_c1 lab=vctrl}
C {lab_pin.sym} 1040 1060 0 0 {name=lXNH3_b lab=vss}
T {one of six, 145 MHz/V over both groups} 1040 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1440 1040 0 0 {name=XNH4 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 1440 1010 0 0 {name=lXNH4_c0 lab=gnh}
C {lab_pin.sym} 1440 1070 0 0 {name=lXNH4_c1 lab=vctrl}
C {lab_pin.sym} 1400 1060 0 0 {name=lXNH4_b lab=vss}
T {one of six, 145 MHz/V over both groups} 1400 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1800 1040 0 0 {name=XNH5 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
C {lab_pin.sym} 1800 1010 0 0 {name=lXNH5_c0 lab=gnh}
C {lab_pin.sym} 1800 1070 0 0 {name=lXNH5_c1 lab=vctrl}
C {lab_pin.sym} 1760 1060 0 0 {name=lXNH5_b lab=vss}
T {one of six, 145 MHz/V over both groups} 1760 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CNH model=cap_mim_m3_1 spiceprefix=X W=10.24 L=10.24 MF=1}
C {lab_pin.sym} 0 1270 0 0 {name=lCNH_c0 lab=outn}
C {lab_pin.sym} 0 1330 0 0 {name=lCNH_c1 lab=gnh}
T {0.22 pF, cuts the gate swing to 0.45 V} -40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 1300 0 0 {name=RNH model=res_high_po spiceprefix=X W=0.35 L=3.0}
C {lab_pin.sym} 360 1270 0 0 {name=lRNH_p lab=gnh}
C {lab_pin.sym} 360 1330 0 0 {name=lRNH_m lab=vhigh}
C {lab_pin.sym} 340 1300 0 0 {name=lRNH_b lab=vss}
T {3.3 kOhm gate feed, settles in 1 ns} 320 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1300 0 0 {name=R1 model=res_high_po spiceprefix=X W=0.35 L=4.59}
C {lab_pin.sym} 720 1270 0 0 {name=lR1_p lab=vdd}
C {lab_pin.sym} 720 1330 0 0 {name=lR1_m lab=vhigh}
C {lab_pin.sym} 700 1300 0 0 {name=lR1_b lab=vss}
T {5 kOhm, high group at 0.72 vdd} 680 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1300 0 0 {name=R2 model=res_high_po spiceprefix=X W=0.35 L=5.50}
C {lab_pin.sym} 1080 1270 0 0 {name=lR2_p lab=vhigh}
C {lab_pin.sym} 1080 1330 0 0 {name=lR2_m lab=vlow}
C {lab_pin.sym} 1060 1300 0 0 {name=lR2_b lab=vss}
T {6 kOhm} 1040 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1300 0 0 {name=R3 model=res_high_po spiceprefix=X W=0.35 L=6.42}
C {lab_pin.sym} 1440 1270 0 0 {name=lR3_p lab=vlow}
C {lab_pin.sym} 1440 1330 0 0 {name=lR3_m lab=vss}
C {lab_pin.sym} 1420 1300 0 0 {name=lR3_b lab=vss}
T {7 kOhm, low group at 0.39 vdd} 1400 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1300 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=15.7 L=15.7 MF=1}
C {lab_pin.sym} 1800 1270 0 0 {name=lC1_c0 lab=vhigh}
C {lab_pin.sym} 1800 1330 0 0 {name=lC1_c1 lab=vss}
T {0.5 pF, filters divider noise} 1760 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=15.7 L=15.7 MF=1}
C {lab_pin.sym} 0 1530 0 0 {name=lC2_c0 lab=vlow}
C {lab_pin.sym} 0 1590 0 0 {name=lC2_c1 lab=vss}
T {0.5 pF, filters divider noise} -40 1610 0 0 0.2 0.2 {}
C {capa.sym} 360 1560 0 0 {name=C3 value=5f}
C {lab_pin.sym} 360 1530 0 0 {name=lC3_p lab=vctrl}
C {lab_pin.sym} 360 1590 0 0 {name=lC3_m lab=vss}
T {wire load estimate} 320 1610 0 0 0.2 0.2 {}
