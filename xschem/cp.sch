v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp.sch    first-cut labelled drawing, to be redrawn as a circuit} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=up}
C {ipin.sym} -400 120 0 0 {name=p3 lab=upb}
C {ipin.sym} -400 160 0 0 {name=p4 lab=dn}
C {ipin.sym} -400 200 0 0 {name=p5 lab=dnb}
C {ipin.sym} -400 240 0 0 {name=p6 lab=irep}
C {ipin.sym} -400 280 0 0 {name=p7 lab=trim1}
C {ipin.sym} -400 320 0 0 {name=p8 lab=trim0}
C {ipin.sym} -400 360 0 0 {name=p9 lab=hold}
C {opin.sym} -400 400 0 0 {name=p10 lab=vout}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 model=res_high_po spiceprefix=X W=0.69 L=43}
C {lab_pin.sym} 0 -30 0 0 {name=lR1_p lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=lR1_m lab=tap3}
C {lab_pin.sym} -20 0 0 0 {name=lR1_b lab=vss}
T {20 kOhm, 22 uA divider} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=R2 model=res_high_po spiceprefix=X W=0.69 L=43}
C {lab_pin.sym} 360 -30 0 0 {name=lR2_p lab=tap3}
C {lab_pin.sym} 360 30 0 0 {name=lR2_m lab=vhalf}
C {lab_pin.sym} 340 0 0 0 {name=lR2_b lab=vss}
T {divider unit} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R3 model=res_high_po spiceprefix=X W=0.69 L=43}
C {lab_pin.sym} 720 -30 0 0 {name=lR3_p lab=vhalf}
C {lab_pin.sym} 720 30 0 0 {name=lR3_m lab=vquarter}
C {lab_pin.sym} 700 0 0 0 {name=lR3_b lab=vss}
T {divider unit} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=R4 model=res_high_po spiceprefix=X W=0.69 L=43}
C {lab_pin.sym} 1080 -30 0 0 {name=lR4_p lab=vquarter}
C {lab_pin.sym} 1080 30 0 0 {name=lR4_m lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=lR4_b lab=vss}
T {divider unit} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=R5 model=res_high_po spiceprefix=X W=0.35 L=60}
C {lab_pin.sym} 1440 -30 0 0 {name=lR5_p lab=vibias}
C {lab_pin.sym} 1440 30 0 0 {name=lR5_m lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=lR5_b lab=vss}
T {about 60 kOhm, 10 uA} 1400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M1 model=pfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1820 30 0 0 {name=lM1_d lab=vibias}
C {lab_pin.sym} 1780 0 0 0 {name=lM1_g lab=vibias}
C {lab_pin.sym} 1820 -30 0 0 {name=lM1_s lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=lM1_b lab=vdd}
T {amplifier bias diode} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M2 model=pfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 20 290 0 0 {name=lM2_d lab=vitail}
C {lab_pin.sym} -20 260 0 0 {name=lM2_g lab=vibias}
C {lab_pin.sym} 20 230 0 0 {name=lM2_s lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=lM2_b lab=vdd}
T {10 uA tail} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=M3 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=2}
C {lab_pin.sym} 380 290 0 0 {name=lM3_d lab=vimirror}
C {lab_pin.sym} 340 260 0 0 {name=lM3_g lab=vquarter}
C {lab_pin.sym} 380 230 0 0 {name=lM3_s lab=vitail}
C {lab_pin.sym} 380 260 0 0 {name=lM3_b lab=vdd}
T {input pair, low offset} 320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=M4 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=2}
C {lab_pin.sym} 740 290 0 0 {name=lM4_d lab=vigate}
C {lab_pin.sym} 700 260 0 0 {name=lM4_g lab=vsense}
C {lab_pin.sym} 740 230 0 0 {name=lM4_s lab=vitail}
C {lab_pin.sym} 740 260 0 0 {name=lM4_b lab=vdd}
T {input pair, low offset} 680 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=M5 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 1100 230 0 0 {name=lM5_d lab=vimirror}
C {lab_pin.sym} 1060 260 0 0 {name=lM5_g lab=vimirror}
C {lab_pin.sym} 1100 290 0 0 {name=lM5_s lab=vss}
C {lab_pin.sym} 1100 260 0 0 {name=lM5_b lab=vss}
T {load mirror} 1040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=M6 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 1460 230 0 0 {name=lM6_d lab=vigate}
C {lab_pin.sym} 1420 260 0 0 {name=lM6_g lab=vimirror}
C {lab_pin.sym} 1460 290 0 0 {name=lM6_s lab=vss}
C {lab_pin.sym} 1460 260 0 0 {name=lM6_b lab=vss}
T {load mirror} 1400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 260 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=10 L=10 MF=1}
C {lab_pin.sym} 1800 230 0 0 {name=lC1_c0 lab=vigate}
C {lab_pin.sym} 1800 290 0 0 {name=lC1_c1 lab=vss}
T {0.2 pF dominant pole} 1760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M7 model=nfet_01v8 spiceprefix=X W=4 L=0.5 nf=1}
C {lab_pin.sym} 20 490 0 0 {name=lM7_d lab=pref}
C {lab_pin.sym} -20 520 0 0 {name=lM7_g lab=vigate}
C {lab_pin.sym} 20 550 0 0 {name=lM7_s lab=vsense}
C {lab_pin.sym} 20 520 0 0 {name=lM7_b lab=vss}
T {pass device} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 520 0 0 {name=R6 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 360 490 0 0 {name=lR6_p lab=vsense}
C {lab_pin.sym} 360 550 0 0 {name=lR6_m lab=sense1}
C {lab_pin.sym} 340 520 0 0 {name=lR6_b lab=vss}
T {reference 13.43 kOhm, same units as R1 of the filter} 320 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 520 0 0 {name=R7 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 720 490 0 0 {name=lR7_p lab=sense1}
C {lab_pin.sym} 720 550 0 0 {name=lR7_m lab=sense2}
C {lab_pin.sym} 700 520 0 0 {name=lR7_b lab=vss}
T {reference unit} 680 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 520 0 0 {name=R8 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 1080 490 0 0 {name=lR8_p lab=sense2}
C {lab_pin.sym} 1080 550 0 0 {name=lR8_m lab=sense3}
C {lab_pin.sym} 1060 520 0 0 {name=lR8_b lab=vss}
T {reference unit} 1040 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 520 0 0 {name=R9 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 1440 490 0 0 {name=lR9_p lab=sense3}
C {lab_pin.sym} 1440 550 0 0 {name=lR9_m lab=vss}
C {lab_pin.sym} 1420 520 0 0 {name=lR9_b lab=vss}
T {reference unit} 1400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=M8 model=pfet_01v8 spiceprefix=X W=27 L=1 nf=9}
C {lab_pin.sym} 1820 550 0 0 {name=lM8_d lab=pref}
C {lab_pin.sym} 1780 520 0 0 {name=lM8_g lab=pref}
C {lab_pin.sym} 1820 490 0 0 {name=lM8_s lab=vdd}
C {lab_pin.sym} 1820 520 0 0 {name=lM8_b lab=vdd}
T {nine fixed 3 um units} 1760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M9 model=pfet_01v8 spiceprefix=X W=3 L=1 nf=1}
C {lab_pin.sym} 20 810 0 0 {name=lM9_d lab=trim0x}
C {lab_pin.sym} -20 780 0 0 {name=lM9_g lab=pref}
C {lab_pin.sym} 20 750 0 0 {name=lM9_s lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=lM9_b lab=vdd}
T {trim0 unit} -40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 780 0 0 {name=M10 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 380 810 0 0 {name=lM10_d lab=pref}
C {lab_pin.sym} 340 780 0 0 {name=lM10_g lab=trim0}
C {lab_pin.sym} 380 750 0 0 {name=lM10_s lab=trim0x}
C {lab_pin.sym} 380 780 0 0 {name=lM10_b lab=vdd}
T {trim0 switch, 3 uA} 320 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 780 0 0 {name=M11 model=pfet_01v8 spiceprefix=X W=3 L=1 nf=1}
C {lab_pin.sym} 740 810 0 0 {name=lM11_d lab=trim1x}
C {lab_pin.sym} 700 780 0 0 {name=lM11_g lab=pref}
C {lab_pin.sym} 740 750 0 0 {name=lM11_s lab=vdd}
C {lab_pin.sym} 740 780 0 0 {name=lM11_b lab=vdd}
T {trim1 unit, kept single because W=6 nf=2 hits a broken model bin} 680 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 780 0 0 {name=M36 model=pfet_01v8 spiceprefix=X W=3 L=1 nf=1}
C {lab_pin.sym} 1100 810 0 0 {name=lM36_d lab=trim1x}
C {lab_pin.sym} 1060 780 0 0 {name=lM36_g lab=pref}
C {lab_pin.sym} 1100 750 0 0 {name=lM36_s lab=vdd}
C {lab_pin.sym} 1100 780 0 0 {name=lM36_b lab=vdd}
T {trim1 unit} 1040 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 780 0 0 {name=M12 model=pfet_01v8 spiceprefix=X W=2 L=0.15 nf=1}
C {lab_pin.sym} 1460 810 0 0 {name=lM12_d lab=pref}
C {lab_pin.sym} 1420 780 0 0 {name=lM12_g lab=trim1}
C {lab_pin.sym} 1460 750 0 0 {name=lM12_s lab=trim1x}
C {lab_pin.sym} 1460 780 0 0 {name=lM12_b lab=vdd}
T {trim1 switch, 6 uA} 1400 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 780 0 0 {name=M13 model=pfet_01v8 spiceprefix=X W=33 L=1 nf=11}
C {lab_pin.sym} 1820 810 0 0 {name=lM13_d lab=nref}
C {lab_pin.sym} 1780 780 0 0 {name=lM13_g lab=pref}
C {lab_pin.sym} 1820 750 0 0 {name=lM13_s lab=vdd}
C {lab_pin.sym} 1820 780 0 0 {name=lM13_b lab=vdd}
T {equal to the diode at code 1} 1760 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M14 model=nfet_01v8 spiceprefix=X W=7.1 L=1 nf=1}
C {lab_pin.sym} 20 1010 0 0 {name=lM14_d lab=nref}
C {lab_pin.sym} -20 1040 0 0 {name=lM14_g lab=nref}
C {lab_pin.sym} 20 1070 0 0 {name=lM14_s lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=lM14_b lab=vss}
T {down reference diode, narrow so the pulse charge meets Icp R1 at tt} -40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1040 0 0 {name=M15 model=pfet_01v8 spiceprefix=X W=198 L=1 nf=66}
C {lab_pin.sym} 380 1070 0 0 {name=lM15_d lab=upsource}
C {lab_pin.sym} 340 1040 0 0 {name=lM15_g lab=pref}
C {lab_pin.sym} 380 1010 0 0 {name=lM15_s lab=vdd}
C {lab_pin.sym} 380 1040 0 0 {name=lM15_b lab=vdd}
T {66 units, short of down so the trim device always adds} 320 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1040 0 0 {name=M37 model=pfet_01v8 spiceprefix=X W=30 L=1 nf=10}
C {lab_pin.sym} 740 1070 0 0 {name=lM37_d lab=upsource}
C {lab_pin.sym} 700 1040 0 0 {name=lM37_g lab=upctrl}
C {lab_pin.sym} 740 1010 0 0 {name=lM37_s lab=vdd}
C {lab_pin.sym} 740 1040 0 0 {name=lM37_b lab=vdd}
T {trim device, about 16 uA at tt with room both ways} 680 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1040 0 0 {name=M16 model=nfet_01v8 spiceprefix=X W=48 L=1 nf=6}
C {lab_pin.sym} 1100 1010 0 0 {name=lM16_d lab=dnsource}
C {lab_pin.sym} 1060 1040 0 0 {name=lM16_g lab=nref}
C {lab_pin.sym} 1100 1070 0 0 {name=lM16_s lab=vss}
C {lab_pin.sym} 1100 1040 0 0 {name=lM16_b lab=vss}
T {six 8 um units} 1040 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1040 0 0 {name=M17 model=pfet_01v8 spiceprefix=X W=8 L=0.15 nf=2}
C {lab_pin.sym} 1460 1070 0 0 {name=lM17_d lab=vout}
C {lab_pin.sym} 1420 1040 0 0 {name=lM17_g lab=upvout}
C {lab_pin.sym} 1460 1010 0 0 {name=lM17_s lab=upsource}
C {lab_pin.sym} 1460 1040 0 0 {name=lM17_b lab=vdd}
T {up to output} 1400 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1040 0 0 {name=M18 model=pfet_01v8 spiceprefix=X W=8 L=0.15 nf=2}
C {lab_pin.sym} 1820 1070 0 0 {name=lM18_d lab=dummy}
C {lab_pin.sym} 1780 1040 0 0 {name=lM18_g lab=updummy}
C {lab_pin.sym} 1820 1010 0 0 {name=lM18_s lab=upsource}
C {lab_pin.sym} 1820 1040 0 0 {name=lM18_b lab=vdd}
T {up to dummy} 1760 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M19 model=nfet_01v8 spiceprefix=X W=4 L=0.15 nf=1}
C {lab_pin.sym} 20 1270 0 0 {name=lM19_d lab=vout}
C {lab_pin.sym} -20 1300 0 0 {name=lM19_g lab=dnvout}
C {lab_pin.sym} 20 1330 0 0 {name=lM19_s lab=dnsource}
C {lab_pin.sym} 20 1300 0 0 {name=lM19_b lab=vss}
T {down to output} -40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1300 0 0 {name=M20 model=nfet_01v8 spiceprefix=X W=4 L=0.15 nf=1}
C {lab_pin.sym} 380 1270 0 0 {name=lM20_d lab=dummy}
C {lab_pin.sym} 340 1300 0 0 {name=lM20_g lab=dndummy}
C {lab_pin.sym} 380 1330 0 0 {name=lM20_s lab=dnsource}
C {lab_pin.sym} 380 1300 0 0 {name=lM20_b lab=vss}
T {down to dummy} 320 1350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 720 1300 0 0 {name=X1 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
C {lab_pin.sym} 680 1300 0 0 {name=lX1_A lab=hold}
C {lab_pin.sym} 760 1300 0 0 {name=lX1_Y lab=holdb}
T {hold inverse} 680 1350 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1080 1300 0 0 {name=X2 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
C {lab_pin.sym} 1020 1280 0 0 {name=lX2_A lab=up}
C {lab_pin.sym} 1020 1320 0 0 {name=lX2_B lab=holdb}
C {lab_pin.sym} 1140 1300 0 0 {name=lX2_Y lab=upvout}
T {low when up and not hold} 1040 1350 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1440 1300 0 0 {name=X3 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
C {lab_pin.sym} 1380 1280 0 0 {name=lX3_A lab=upb}
C {lab_pin.sym} 1380 1320 0 0 {name=lX3_B lab=hold}
C {lab_pin.sym} 1500 1300 0 0 {name=lX3_Y lab=updummy}
T {low unless up and not hold} 1400 1350 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 1800 1300 0 0 {name=X4 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
C {lab_pin.sym} 1740 1280 0 0 {name=lX4_A lab=dnb}
C {lab_pin.sym} 1740 1320 0 0 {name=lX4_B lab=hold}
C {lab_pin.sym} 1860 1300 0 0 {name=lX4_Y lab=dnvout}
T {high when dn and not hold, strong pull-up matches the up on-time} 1760 1350 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 1560 0 0 {name=X5 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
C {lab_pin.sym} -60 1540 0 0 {name=lX5_A lab=dn}
C {lab_pin.sym} -60 1580 0 0 {name=lX5_B lab=holdb}
C {lab_pin.sym} 60 1560 0 0 {name=lX5_Y lab=dndummy}
T {high unless dn and not hold} -40 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1560 0 0 {name=M21 model=nfet_01v8 spiceprefix=X W=8 L=1 nf=2}
C {lab_pin.sym} 380 1530 0 0 {name=lM21_d lab=irep}
C {lab_pin.sym} 340 1560 0 0 {name=lM21_g lab=irep}
C {lab_pin.sym} 380 1590 0 0 {name=lM21_s lab=vss}
C {lab_pin.sym} 380 1560 0 0 {name=lM21_b lab=vss}
T {irep diode, 50 uA} 320 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1560 0 0 {name=M22 model=nfet_01v8 spiceprefix=X W=2 L=1 nf=1}
C {lab_pin.sym} 740 1530 0 0 {name=lM22_d lab=ntail}
C {lab_pin.sym} 700 1560 0 0 {name=lM22_g lab=irep}
C {lab_pin.sym} 740 1590 0 0 {name=lM22_s lab=vss}
C {lab_pin.sym} 740 1560 0 0 {name=lM22_b lab=vss}
T {12.5 uA} 680 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1560 0 0 {name=M23 model=nfet_01v8 spiceprefix=X W=2 L=1 nf=1}
C {lab_pin.sym} 1100 1530 0 0 {name=lM23_d lab=pbias}
C {lab_pin.sym} 1060 1560 0 0 {name=lM23_g lab=irep}
C {lab_pin.sym} 1100 1590 0 0 {name=lM23_s lab=vss}
C {lab_pin.sym} 1100 1560 0 0 {name=lM23_b lab=vss}
T {12.5 uA} 1040 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1560 0 0 {name=M24 model=pfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1460 1590 0 0 {name=lM24_d lab=pbias}
C {lab_pin.sym} 1420 1560 0 0 {name=lM24_g lab=pbias}
C {lab_pin.sym} 1460 1530 0 0 {name=lM24_s lab=vdd}
C {lab_pin.sym} 1460 1560 0 0 {name=lM24_b lab=vdd}
T {p tail diode} 1400 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1560 0 0 {name=M25 model=pfet_01v8 spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1820 1590 0 0 {name=lM25_d lab=ptail}
C {lab_pin.sym} 1780 1560 0 0 {name=lM25_g lab=pbias}
C {lab_pin.sym} 1820 1530 0 0 {name=lM25_s lab=vdd}
C {lab_pin.sym} 1820 1560 0 0 {name=lM25_b lab=vdd}
T {12.5 uA} 1760 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=M26 model=nfet_01v8 spiceprefix=X W=4 L=0.5 nf=1}
C {lab_pin.sym} 20 1790 0 0 {name=lM26_d lab=nload}
C {lab_pin.sym} -20 1820 0 0 {name=lM26_g lab=vout}
C {lab_pin.sym} 20 1850 0 0 {name=lM26_s lab=ntail}
C {lab_pin.sym} 20 1820 0 0 {name=lM26_b lab=vss}
T {n pair, upper range} -40 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1820 0 0 {name=M27 model=nfet_01v8 spiceprefix=X W=4 L=0.5 nf=1}
C {lab_pin.sym} 380 1790 0 0 {name=lM27_d lab=dummy}
C {lab_pin.sym} 340 1820 0 0 {name=lM27_g lab=dummy}
C {lab_pin.sym} 380 1850 0 0 {name=lM27_s lab=ntail}
C {lab_pin.sym} 380 1820 0 0 {name=lM27_b lab=vss}
T {n pair, upper range} 320 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1820 0 0 {name=M28 model=pfet_01v8 spiceprefix=X W=4 L=4 nf=1}
C {lab_pin.sym} 740 1850 0 0 {name=lM28_d lab=nload}
C {lab_pin.sym} 700 1820 0 0 {name=lM28_g lab=nload}
C {lab_pin.sym} 740 1790 0 0 {name=lM28_s lab=vdd}
C {lab_pin.sym} 740 1820 0 0 {name=lM28_b lab=vdd}
T {n pair load, long for low offset} 680 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1820 0 0 {name=M29 model=pfet_01v8 spiceprefix=X W=4 L=4 nf=1}
C {lab_pin.sym} 1100 1850 0 0 {name=lM29_d lab=dummy}
C {lab_pin.sym} 1060 1820 0 0 {name=lM29_g lab=nload}
C {lab_pin.sym} 1100 1790 0 0 {name=lM29_s lab=vdd}
C {lab_pin.sym} 1100 1820 0 0 {name=lM29_b lab=vdd}
T {n pair load, long for low offset} 1040 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1820 0 0 {name=M30 model=pfet_01v8 spiceprefix=X W=8 L=0.5 nf=1}
C {lab_pin.sym} 1460 1850 0 0 {name=lM30_d lab=pload}
C {lab_pin.sym} 1420 1820 0 0 {name=lM30_g lab=vout}
C {lab_pin.sym} 1460 1790 0 0 {name=lM30_s lab=ptail}
C {lab_pin.sym} 1460 1820 0 0 {name=lM30_b lab=vdd}
T {p pair, lower range} 1400 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1820 0 0 {name=M31 model=pfet_01v8 spiceprefix=X W=8 L=0.5 nf=1}
C {lab_pin.sym} 1820 1850 0 0 {name=lM31_d lab=dummy}
C {lab_pin.sym} 1780 1820 0 0 {name=lM31_g lab=dummy}
C {lab_pin.sym} 1820 1790 0 0 {name=lM31_s lab=ptail}
C {lab_pin.sym} 1820 1820 0 0 {name=lM31_b lab=vdd}
T {p pair, lower range} 1760 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=M32 model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 20 2050 0 0 {name=lM32_d lab=pload}
C {lab_pin.sym} -20 2080 0 0 {name=lM32_g lab=pload}
C {lab_pin.sym} 20 2110 0 0 {name=lM32_s lab=vss}
C {lab_pin.sym} 20 2080 0 0 {name=lM32_b lab=vss}
T {p pair load, long for low offset} -40 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2080 0 0 {name=M33 model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 380 2050 0 0 {name=lM33_d lab=dummy}
C {lab_pin.sym} 340 2080 0 0 {name=lM33_g lab=pload}
C {lab_pin.sym} 380 2110 0 0 {name=lM33_s lab=vss}
C {lab_pin.sym} 380 2080 0 0 {name=lM33_b lab=vss}
T {p pair load, long for low offset} 320 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2080 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
C {lab_pin.sym} 720 2050 0 0 {name=lC2_c0 lab=dummy}
C {lab_pin.sym} 720 2110 0 0 {name=lC2_c1 lab=vss}
T {1.8 pF, holds the dummy through one-sided pulses the amplifier cannot follow} 680 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2080 0 0 {name=M38 model=nfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1100 2050 0 0 {name=lM38_d lab=etail}
C {lab_pin.sym} 1060 2080 0 0 {name=lM38_g lab=irep}
C {lab_pin.sym} 1100 2110 0 0 {name=lM38_s lab=vss}
C {lab_pin.sym} 1100 2080 0 0 {name=lM38_b lab=vss}
T {3 uA, slow integrator} 1040 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2080 0 0 {name=M39 model=nfet_01v8 spiceprefix=X W=4 L=0.5 nf=1}
C {lab_pin.sym} 1460 2050 0 0 {name=lM39_d lab=eload}
C {lab_pin.sym} 1420 2080 0 0 {name=lM39_g lab=dummy}
C {lab_pin.sym} 1460 2110 0 0 {name=lM39_s lab=etail}
C {lab_pin.sym} 1460 2080 0 0 {name=lM39_b lab=vss}
T {n pair, upper range} 1400 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2080 0 0 {name=M40 model=nfet_01v8 spiceprefix=X W=4 L=0.5 nf=1}
C {lab_pin.sym} 1820 2050 0 0 {name=lM40_d lab=upctrl}
C {lab_pin.sym} 1780 2080 0 0 {name=lM40_g lab=vout}
C {lab_pin.sym} 1820 2110 0 0 {name=lM40_s lab=etail}
C {lab_pin.sym} 1820 2080 0 0 {name=lM40_b lab=vss}
T {n pair, upper range} 1760 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=M41 model=pfet_01v8 spiceprefix=X W=4 L=4 nf=1}
C {lab_pin.sym} 20 2370 0 0 {name=lM41_d lab=eload}
C {lab_pin.sym} -20 2340 0 0 {name=lM41_g lab=eload}
C {lab_pin.sym} 20 2310 0 0 {name=lM41_s lab=vdd}
C {lab_pin.sym} 20 2340 0 0 {name=lM41_b lab=vdd}
T {n pair load} -40 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2340 0 0 {name=M42 model=pfet_01v8 spiceprefix=X W=4 L=4 nf=1}
C {lab_pin.sym} 380 2370 0 0 {name=lM42_d lab=upctrl}
C {lab_pin.sym} 340 2340 0 0 {name=lM42_g lab=eload}
C {lab_pin.sym} 380 2310 0 0 {name=lM42_s lab=vdd}
C {lab_pin.sym} 380 2340 0 0 {name=lM42_b lab=vdd}
T {n pair load} 320 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2340 0 0 {name=M43 model=pfet_01v8 spiceprefix=X W=1 L=1 nf=1}
C {lab_pin.sym} 740 2370 0 0 {name=lM43_d lab=eptail}
C {lab_pin.sym} 700 2340 0 0 {name=lM43_g lab=pbias}
C {lab_pin.sym} 740 2310 0 0 {name=lM43_s lab=vdd}
C {lab_pin.sym} 740 2340 0 0 {name=lM43_b lab=vdd}
T {3 uA} 680 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2340 0 0 {name=M44 model=pfet_01v8 spiceprefix=X W=8 L=0.5 nf=1}
C {lab_pin.sym} 1100 2370 0 0 {name=lM44_d lab=epload}
C {lab_pin.sym} 1060 2340 0 0 {name=lM44_g lab=dummy}
C {lab_pin.sym} 1100 2310 0 0 {name=lM44_s lab=eptail}
C {lab_pin.sym} 1100 2340 0 0 {name=lM44_b lab=vdd}
T {p pair, lower range} 1040 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2340 0 0 {name=M45 model=pfet_01v8 spiceprefix=X W=8 L=0.5 nf=1}
C {lab_pin.sym} 1460 2370 0 0 {name=lM45_d lab=upctrl}
C {lab_pin.sym} 1420 2340 0 0 {name=lM45_g lab=vout}
C {lab_pin.sym} 1460 2310 0 0 {name=lM45_s lab=eptail}
C {lab_pin.sym} 1460 2340 0 0 {name=lM45_b lab=vdd}
T {p pair, lower range} 1400 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2340 0 0 {name=M46 model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 1820 2310 0 0 {name=lM46_d lab=epload}
C {lab_pin.sym} 1780 2340 0 0 {name=lM46_g lab=epload}
C {lab_pin.sym} 1820 2370 0 0 {name=lM46_s lab=vss}
C {lab_pin.sym} 1820 2340 0 0 {name=lM46_b lab=vss}
T {p pair load} 1760 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M47 model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 20 2570 0 0 {name=lM47_d lab=upctrl}
C {lab_pin.sym} -20 2600 0 0 {name=lM47_g lab=epload}
C {lab_pin.sym} 20 2630 0 0 {name=lM47_s lab=vss}
C {lab_pin.sym} 20 2600 0 0 {name=lM47_b lab=vss}
T {p pair load} -40 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2600 0 0 {name=C6 model=cap_mim_m3_1 spiceprefix=X W=32 L=32 MF=1}
C {lab_pin.sym} 360 2570 0 0 {name=lC6_c0 lab=upctrl}
C {lab_pin.sym} 360 2630 0 0 {name=lC6_c1 lab=vdd}
T {2 pF, integrator well below the dummy pole} 320 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2600 0 0 {name=M34 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 740 2570 0 0 {name=lM34_d lab=vout}
C {lab_pin.sym} 700 2600 0 0 {name=lM34_g lab=hold}
C {lab_pin.sym} 740 2630 0 0 {name=lM34_s lab=vhalf}
C {lab_pin.sym} 740 2600 0 0 {name=lM34_b lab=vss}
T {parks vout at vdd/2 in hold} 680 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2600 0 0 {name=M35 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 1100 2630 0 0 {name=lM35_d lab=vout}
C {lab_pin.sym} 1060 2600 0 0 {name=lM35_g lab=holdb}
C {lab_pin.sym} 1100 2570 0 0 {name=lM35_s lab=vhalf}
C {lab_pin.sym} 1100 2600 0 0 {name=lM35_b lab=vdd}
T {parks vout at vdd/2 in hold} 1040 2650 0 0 0.2 0.2 {}
C {capa.sym} 1440 2600 0 0 {name=C3 value=10f}
C {lab_pin.sym} 1440 2570 0 0 {name=lC3_p lab=vout}
C {lab_pin.sym} 1440 2630 0 0 {name=lC3_m lab=vss}
T {wire load estimate} 1400 2650 0 0 0.2 0.2 {}
C {capa.sym} 1800 2600 0 0 {name=C4 value=5f}
C {lab_pin.sym} 1800 2570 0 0 {name=lC4_p lab=upsource}
C {lab_pin.sym} 1800 2630 0 0 {name=lC4_m lab=vss}
T {wire load estimate} 1760 2650 0 0 0.2 0.2 {}
C {capa.sym} 0 2860 0 0 {name=C5 value=5f}
C {lab_pin.sym} 0 2830 0 0 {name=lC5_p lab=dnsource}
C {lab_pin.sym} 0 2890 0 0 {name=lC5_m lab=vss}
T {wire load estimate} -40 2910 0 0 0.2 0.2 {}
