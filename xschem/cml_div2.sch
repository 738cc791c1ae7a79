v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_div2.sch    first-cut labelled drawing, to be redrawn as a circuit} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p3 lab=inn}
C {ipin.sym} -400 160 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 200 0 0 {name=p5 lab=en}
C {opin.sym} -400 240 0 0 {name=p6 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=2.52 L=0.15 nf=3}
C {lab_pin.sym} 20 -30 0 0 {name=lM1_d lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=lM1_g lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=lM1_s lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=lM1_b lab=vss}
T {50 uA diode, three clock fingers} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=12 L=12 MF=1}
C {lab_pin.sym} 360 -30 0 0 {name=lC1_c0 lab=ibias}
C {lab_pin.sym} 360 30 0 0 {name=lC1_c1 lab=vss}
T {0.3 pF, quiets the clock bias} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M2 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15}
C {lab_pin.sym} 740 30 0 0 {name=lM2_d lab=disable}
C {lab_pin.sym} 700 0 0 0 {name=lM2_g lab=en}
C {lab_pin.sym} 740 -30 0 0 {name=lM2_s lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=lM2_b lab=vdd}
T {enable inverter} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M3 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 1100 -30 0 0 {name=lM3_d lab=disable}
C {lab_pin.sym} 1060 0 0 0 {name=lM3_g lab=en}
C {lab_pin.sym} 1100 30 0 0 {name=lM3_s lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=lM3_b lab=vss}
T {enable inverter} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=7 L=7 MF=1}
C {lab_pin.sym} 1440 -30 0 0 {name=lC2_c0 lab=clockp}
C {lab_pin.sym} 1440 30 0 0 {name=lC2_c1 lab=inp}
T {0.1 pF, passes 0.9 of the swing} 1400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C3 model=cap_mim_m3_1 spiceprefix=X W=7 L=7 MF=1}
C {lab_pin.sym} 1800 -30 0 0 {name=lC3_c0 lab=clockn}
C {lab_pin.sym} 1800 30 0 0 {name=lC3_c1 lab=inn}
T {0.1 pF, passes 0.9 of the swing} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 260 0 0 {name=R1 model=res_xhigh_po spiceprefix=X W=0.35 L=3}
C {lab_pin.sym} 0 230 0 0 {name=lR1_p lab=clockp}
C {lab_pin.sym} 0 290 0 0 {name=lR1_m lab=ibias}
C {lab_pin.sym} -20 260 0 0 {name=lR1_b lab=vss}
T {22 kOhm, corner near 70 MHz} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 360 260 0 0 {name=R2 model=res_xhigh_po spiceprefix=X W=0.35 L=3}
C {lab_pin.sym} 360 230 0 0 {name=lR2_p lab=clockn}
C {lab_pin.sym} 360 290 0 0 {name=lR2_m lab=ibias}
C {lab_pin.sym} 340 260 0 0 {name=lR2_b lab=vss}
T {22 kOhm, corner near 70 MHz} 320 310 0 0 0.2 0.2 {}
C {capa.sym} 720 260 0 0 {name=C4 value=5f}
C {lab_pin.sym} 720 230 0 0 {name=lC4_p lab=inp}
C {lab_pin.sym} 720 290 0 0 {name=lC4_m lab=vss}
T {wire load estimate} 680 310 0 0 0.2 0.2 {}
C {capa.sym} 1080 260 0 0 {name=C5 value=5f}
C {lab_pin.sym} 1080 230 0 0 {name=lC5_p lab=inn}
C {lab_pin.sym} 1080 290 0 0 {name=lC5_m lab=vss}
T {wire load estimate} 1040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=M4 model=nfet_01v8 spiceprefix=X W=6 L=0.15 nf=3}
C {lab_pin.sym} 1460 230 0 0 {name=lM4_d lab=master_foot}
C {lab_pin.sym} 1420 260 0 0 {name=lM4_g lab=en}
C {lab_pin.sym} 1460 290 0 0 {name=lM4_s lab=vss}
C {lab_pin.sym} 1460 260 0 0 {name=lM4_b lab=vss}
T {foot switch, 50 mV at full current} 1400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 260 0 0 {name=M5 model=nfet_01v8_lvt spiceprefix=X W=7.56 L=0.15 nf=9}
C {lab_pin.sym} 1820 230 0 0 {name=lM5_d lab=master_sense}
C {lab_pin.sym} 1780 260 0 0 {name=lM5_g lab=clockp}
C {lab_pin.sym} 1820 290 0 0 {name=lM5_s lab=master_foot}
C {lab_pin.sym} 1820 260 0 0 {name=lM5_b lab=vss}
T {three diodes, near class B} 1760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=7.56 L=0.15 nf=9}
C {lab_pin.sym} 20 490 0 0 {name=lM6_d lab=master_hold}
C {lab_pin.sym} -20 520 0 0 {name=lM6_g lab=clockn}
C {lab_pin.sym} 20 550 0 0 {name=lM6_s lab=master_foot}
C {lab_pin.sym} 20 520 0 0 {name=lM6_b lab=vss}
T {three diodes, near class B} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 520 0 0 {name=M7 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 380 490 0 0 {name=lM7_d lab=master_n}
C {lab_pin.sym} 340 520 0 0 {name=lM7_g lab=slave_n}
C {lab_pin.sym} 380 550 0 0 {name=lM7_s lab=master_sense}
C {lab_pin.sym} 380 520 0 0 {name=lM7_b lab=vss}
T {sense pair, takes the inverted slave} 320 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 520 0 0 {name=M8 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 740 490 0 0 {name=lM8_d lab=master_p}
C {lab_pin.sym} 700 520 0 0 {name=lM8_g lab=slave_p}
C {lab_pin.sym} 740 550 0 0 {name=lM8_s lab=master_sense}
C {lab_pin.sym} 740 520 0 0 {name=lM8_b lab=vss}
T {sense pair, takes the inverted slave} 680 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 520 0 0 {name=M9 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 1100 490 0 0 {name=lM9_d lab=master_n}
C {lab_pin.sym} 1060 520 0 0 {name=lM9_g lab=master_p}
C {lab_pin.sym} 1100 550 0 0 {name=lM9_s lab=master_hold}
C {lab_pin.sym} 1100 520 0 0 {name=lM9_b lab=vss}
T {cross pair} 1040 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 520 0 0 {name=M10 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 1460 490 0 0 {name=lM10_d lab=master_p}
C {lab_pin.sym} 1420 520 0 0 {name=lM10_g lab=master_n}
C {lab_pin.sym} 1460 550 0 0 {name=lM10_s lab=master_hold}
C {lab_pin.sym} 1460 520 0 0 {name=lM10_b lab=vss}
T {cross pair} 1400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 520 0 0 {name=R3 model=res_high_po spiceprefix=X W=0.69 L=3.2}
C {lab_pin.sym} 1800 490 0 0 {name=lR3_p lab=vdd}
C {lab_pin.sym} 1800 550 0 0 {name=lR3_m lab=master_p}
C {lab_pin.sym} 1780 520 0 0 {name=lR3_b lab=vss}
T {2.0 kOhm, 0.5 V swing at 4.8 GHz} 1760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R4 model=res_high_po spiceprefix=X W=0.69 L=3.2}
C {lab_pin.sym} 0 750 0 0 {name=lR4_p lab=vdd}
C {lab_pin.sym} 0 810 0 0 {name=lR4_m lab=master_n}
C {lab_pin.sym} -20 780 0 0 {name=lR4_b lab=vss}
T {2.0 kOhm, 0.5 V swing at 4.8 GHz} -40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 780 0 0 {name=M11 model=nfet_01v8 spiceprefix=X W=6 L=0.15 nf=3}
C {lab_pin.sym} 380 750 0 0 {name=lM11_d lab=slave_foot}
C {lab_pin.sym} 340 780 0 0 {name=lM11_g lab=en}
C {lab_pin.sym} 380 810 0 0 {name=lM11_s lab=vss}
C {lab_pin.sym} 380 780 0 0 {name=lM11_b lab=vss}
T {foot switch, 50 mV at full current} 320 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 780 0 0 {name=M12 model=nfet_01v8_lvt spiceprefix=X W=7.56 L=0.15 nf=9}
C {lab_pin.sym} 740 750 0 0 {name=lM12_d lab=slave_sense}
C {lab_pin.sym} 700 780 0 0 {name=lM12_g lab=clockn}
C {lab_pin.sym} 740 810 0 0 {name=lM12_s lab=slave_foot}
C {lab_pin.sym} 740 780 0 0 {name=lM12_b lab=vss}
T {three diodes, near class B} 680 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 780 0 0 {name=M13 model=nfet_01v8_lvt spiceprefix=X W=7.56 L=0.15 nf=9}
C {lab_pin.sym} 1100 750 0 0 {name=lM13_d lab=slave_hold}
C {lab_pin.sym} 1060 780 0 0 {name=lM13_g lab=clockp}
C {lab_pin.sym} 1100 810 0 0 {name=lM13_s lab=slave_foot}
C {lab_pin.sym} 1100 780 0 0 {name=lM13_b lab=vss}
T {three diodes, near class B} 1040 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 780 0 0 {name=M14 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 1460 750 0 0 {name=lM14_d lab=slave_n}
C {lab_pin.sym} 1420 780 0 0 {name=lM14_g lab=master_p}
C {lab_pin.sym} 1460 810 0 0 {name=lM14_s lab=slave_sense}
C {lab_pin.sym} 1460 780 0 0 {name=lM14_b lab=vss}
T {sense pair} 1400 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 780 0 0 {name=M15 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 1820 750 0 0 {name=lM15_d lab=slave_p}
C {lab_pin.sym} 1780 780 0 0 {name=lM15_g lab=master_n}
C {lab_pin.sym} 1820 810 0 0 {name=lM15_s lab=slave_sense}
C {lab_pin.sym} 1820 780 0 0 {name=lM15_b lab=vss}
T {sense pair} 1760 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=M16 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 20 1010 0 0 {name=lM16_d lab=slave_n}
C {lab_pin.sym} -20 1040 0 0 {name=lM16_g lab=slave_p}
C {lab_pin.sym} 20 1070 0 0 {name=lM16_s lab=slave_hold}
C {lab_pin.sym} 20 1040 0 0 {name=lM16_b lab=vss}
T {cross pair} -40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1040 0 0 {name=M17 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 380 1010 0 0 {name=lM17_d lab=slave_p}
C {lab_pin.sym} 340 1040 0 0 {name=lM17_g lab=slave_n}
C {lab_pin.sym} 380 1070 0 0 {name=lM17_s lab=slave_hold}
C {lab_pin.sym} 380 1040 0 0 {name=lM17_b lab=vss}
T {cross pair} 320 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1040 0 0 {name=R5 model=res_high_po spiceprefix=X W=0.69 L=3.2}
C {lab_pin.sym} 720 1010 0 0 {name=lR5_p lab=vdd}
C {lab_pin.sym} 720 1070 0 0 {name=lR5_m lab=slave_p}
C {lab_pin.sym} 700 1040 0 0 {name=lR5_b lab=vss}
T {2.0 kOhm, 0.5 V swing at 4.8 GHz} 680 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1040 0 0 {name=R6 model=res_high_po spiceprefix=X W=0.69 L=3.2}
C {lab_pin.sym} 1080 1010 0 0 {name=lR6_p lab=vdd}
C {lab_pin.sym} 1080 1070 0 0 {name=lR6_m lab=slave_n}
C {lab_pin.sym} 1060 1040 0 0 {name=lR6_b lab=vss}
T {2.0 kOhm, 0.5 V swing at 4.8 GHz} 1040 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1040 0 0 {name=M18 model=nfet_01v8 spiceprefix=X W=0.42 L=1}
C {lab_pin.sym} 1460 1010 0 0 {name=lM18_d lab=master_p}
C {lab_pin.sym} 1420 1040 0 0 {name=lM18_g lab=disable}
C {lab_pin.sym} 1460 1070 0 0 {name=lM18_s lab=vss}
C {lab_pin.sym} 1460 1040 0 0 {name=lM18_b lab=vss}
T {weak, starts the master at 0 on release} 1400 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=M19 model=nfet_01v8 spiceprefix=X W=0.42 L=1}
C {lab_pin.sym} 1820 1010 0 0 {name=lM19_d lab=slave_p}
C {lab_pin.sym} 1780 1040 0 0 {name=lM19_g lab=disable}
C {lab_pin.sym} 1820 1070 0 0 {name=lM19_s lab=vss}
C {lab_pin.sym} 1820 1040 0 0 {name=lM19_b lab=vss}
T {weak, starts the slave at 0 on release} 1760 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M20 model=nfet_01v8 spiceprefix=X W=2 L=0.15}
C {lab_pin.sym} 20 1270 0 0 {name=lM20_d lab=follow_foot}
C {lab_pin.sym} -20 1300 0 0 {name=lM20_g lab=en}
C {lab_pin.sym} 20 1330 0 0 {name=lM20_s lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=lM20_b lab=vss}
T {follower sinks off in reset} -40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1300 0 0 {name=M21 model=nfet_01v8_lvt spiceprefix=X W=4 L=0.15 nf=2}
C {lab_pin.sym} 380 1270 0 0 {name=lM21_d lab=vdd}
C {lab_pin.sym} 340 1300 0 0 {name=lM21_g lab=slave_p}
C {lab_pin.sym} 380 1330 0 0 {name=lM21_s lab=shift_p}
C {lab_pin.sym} 380 1300 0 0 {name=lM21_b lab=vss}
T {wide follower, low overdrive keeps the shift small} 320 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1300 0 0 {name=M22 model=nfet_01v8_lvt spiceprefix=X W=4 L=0.15 nf=2}
C {lab_pin.sym} 740 1270 0 0 {name=lM22_d lab=vdd}
C {lab_pin.sym} 700 1300 0 0 {name=lM22_g lab=slave_n}
C {lab_pin.sym} 740 1330 0 0 {name=lM22_s lab=shift_n}
C {lab_pin.sym} 740 1300 0 0 {name=lM22_b lab=vss}
T {wide follower, low overdrive keeps the shift small} 680 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1300 0 0 {name=M23 model=nfet_01v8_lvt spiceprefix=X W=2.52 L=0.15 nf=3}
C {lab_pin.sym} 1100 1270 0 0 {name=lM23_d lab=shift_p}
C {lab_pin.sym} 1060 1300 0 0 {name=lM23_g lab=ibias}
C {lab_pin.sym} 1100 1330 0 0 {name=lM23_s lab=follow_foot}
C {lab_pin.sym} 1100 1300 0 0 {name=lM23_b lab=vss}
T {50 uA sink, one diode} 1040 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1300 0 0 {name=M24 model=nfet_01v8_lvt spiceprefix=X W=2.52 L=0.15 nf=3}
C {lab_pin.sym} 1460 1270 0 0 {name=lM24_d lab=shift_n}
C {lab_pin.sym} 1420 1300 0 0 {name=lM24_g lab=ibias}
C {lab_pin.sym} 1460 1330 0 0 {name=lM24_s lab=follow_foot}
C {lab_pin.sym} 1460 1300 0 0 {name=lM24_b lab=vss}
T {50 uA sink, one diode} 1400 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=M25 model=pfet_01v8 spiceprefix=X W=4 L=0.15 nf=2}
C {lab_pin.sym} 1820 1330 0 0 {name=lM25_d lab=header}
C {lab_pin.sym} 1780 1300 0 0 {name=lM25_g lab=disable}
C {lab_pin.sym} 1820 1270 0 0 {name=lM25_s lab=vdd}
C {lab_pin.sym} 1820 1300 0 0 {name=lM25_b lab=vdd}
T {cuts the converter in reset} 1760 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=M26 model=pfet_01v8 spiceprefix=X W=3 L=0.15 nf=2}
C {lab_pin.sym} 20 1590 0 0 {name=lM26_d lab=mirror}
C {lab_pin.sym} -20 1560 0 0 {name=lM26_g lab=mirror}
C {lab_pin.sym} 20 1530 0 0 {name=lM26_s lab=header}
C {lab_pin.sym} 20 1560 0 0 {name=lM26_b lab=vdd}
T {mirror diode} -40 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1560 0 0 {name=M27 model=pfet_01v8 spiceprefix=X W=3 L=0.15 nf=2}
C {lab_pin.sym} 380 1590 0 0 {name=lM27_d lab=convert}
C {lab_pin.sym} 340 1560 0 0 {name=lM27_g lab=mirror}
C {lab_pin.sym} 380 1530 0 0 {name=lM27_s lab=header}
C {lab_pin.sym} 380 1560 0 0 {name=lM27_b lab=vdd}
T {mirror output, raises convert} 320 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1560 0 0 {name=M28 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 740 1530 0 0 {name=lM28_d lab=mirror}
C {lab_pin.sym} 700 1560 0 0 {name=lM28_g lab=shift_p}
C {lab_pin.sym} 740 1590 0 0 {name=lM28_s lab=vss}
C {lab_pin.sym} 740 1560 0 0 {name=lM28_b lab=vss}
T {off at the low shifted level, no tail for headroom} 680 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1560 0 0 {name=M29 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 1100 1530 0 0 {name=lM29_d lab=convert}
C {lab_pin.sym} 1060 1560 0 0 {name=lM29_g lab=shift_n}
C {lab_pin.sym} 1100 1590 0 0 {name=lM29_s lab=vss}
C {lab_pin.sym} 1100 1560 0 0 {name=lM29_b lab=vss}
T {off at the low shifted level, no tail for headroom} 1040 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1560 0 0 {name=M30 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 1460 1530 0 0 {name=lM30_d lab=convert}
C {lab_pin.sym} 1420 1560 0 0 {name=lM30_g lab=disable}
C {lab_pin.sym} 1460 1590 0 0 {name=lM30_s lab=vss}
C {lab_pin.sym} 1460 1560 0 0 {name=lM30_b lab=vss}
T {holds out low in reset} 1400 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1560 0 0 {name=M31 model=pfet_01v8 spiceprefix=X W=1.5 L=0.15}
C {lab_pin.sym} 1820 1590 0 0 {name=lM31_d lab=restore}
C {lab_pin.sym} 1780 1560 0 0 {name=lM31_g lab=convert}
C {lab_pin.sym} 1820 1530 0 0 {name=lM31_s lab=vdd}
C {lab_pin.sym} 1820 1560 0 0 {name=lM31_b lab=vdd}
T {restores the rails} 1760 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=M32 model=nfet_01v8 spiceprefix=X W=0.75 L=0.15}
C {lab_pin.sym} 20 1790 0 0 {name=lM32_d lab=restore}
C {lab_pin.sym} -20 1820 0 0 {name=lM32_g lab=convert}
C {lab_pin.sym} 20 1850 0 0 {name=lM32_s lab=vss}
C {lab_pin.sym} 20 1820 0 0 {name=lM32_b lab=vss}
T {restores the rails} -40 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1820 0 0 {name=M33 model=pfet_01v8 spiceprefix=X W=4 L=0.15 nf=2}
C {lab_pin.sym} 380 1850 0 0 {name=lM33_d lab=out}
C {lab_pin.sym} 340 1820 0 0 {name=lM33_g lab=restore}
C {lab_pin.sym} 380 1790 0 0 {name=lM33_s lab=vdd}
C {lab_pin.sym} 380 1820 0 0 {name=lM33_b lab=vdd}
T {drives the first TSPC clock} 320 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1820 0 0 {name=M34 model=nfet_01v8 spiceprefix=X W=2 L=0.15}
C {lab_pin.sym} 740 1790 0 0 {name=lM34_d lab=out}
C {lab_pin.sym} 700 1820 0 0 {name=lM34_g lab=restore}
C {lab_pin.sym} 740 1850 0 0 {name=lM34_s lab=vss}
C {lab_pin.sym} 740 1820 0 0 {name=lM34_b lab=vss}
T {drives the first TSPC clock} 680 1870 0 0 0.2 0.2 {}
C {capa.sym} 1080 1820 0 0 {name=C6 value=2f}
C {lab_pin.sym} 1080 1790 0 0 {name=lC6_p lab=master_p}
C {lab_pin.sym} 1080 1850 0 0 {name=lC6_m lab=vss}
T {wire load estimate} 1040 1870 0 0 0.2 0.2 {}
C {capa.sym} 1440 1820 0 0 {name=C7 value=2f}
C {lab_pin.sym} 1440 1790 0 0 {name=lC7_p lab=master_n}
C {lab_pin.sym} 1440 1850 0 0 {name=lC7_m lab=vss}
T {wire load estimate} 1400 1870 0 0 0.2 0.2 {}
C {capa.sym} 1800 1820 0 0 {name=C8 value=2f}
C {lab_pin.sym} 1800 1790 0 0 {name=lC8_p lab=slave_p}
C {lab_pin.sym} 1800 1850 0 0 {name=lC8_m lab=vss}
T {wire load estimate} 1760 1870 0 0 0.2 0.2 {}
C {capa.sym} 0 2080 0 0 {name=C9 value=2f}
C {lab_pin.sym} 0 2050 0 0 {name=lC9_p lab=slave_n}
C {lab_pin.sym} 0 2110 0 0 {name=lC9_m lab=vss}
T {wire load estimate} -40 2130 0 0 0.2 0.2 {}
C {capa.sym} 360 2080 0 0 {name=C10 value=3f}
C {lab_pin.sym} 360 2050 0 0 {name=lC10_p lab=out}
C {lab_pin.sym} 360 2110 0 0 {name=lC10_m lab=vss}
T {wire load estimate} 320 2130 0 0 0.2 0.2 {}
