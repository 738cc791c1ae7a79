v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    first-cut labelled drawing, to be redrawn as a circuit} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=en}
C {ipin.sym} -400 120 0 0 {name=p3 lab=en_vco}
C {ipin.sym} -400 160 0 0 {name=p4 lab=en_div}
C {opin.sym} -400 200 0 0 {name=p5 lab=ivco}
C {opin.sym} -400 240 0 0 {name=p6 lab=icml}
C {opin.sym} -400 280 0 0 {name=p7 lab=irep}
C {opin.sym} -400 320 0 0 {name=p8 lab=ibuf}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=5 L=1}
C {lab_pin.sym} 20 -30 0 0 {name=lM1_d lab=vn}
C {lab_pin.sym} -20 0 0 0 {name=lM1_g lab=vn}
C {lab_pin.sym} 20 30 0 0 {name=lM1_s lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=lM1_b lab=vss}
T {unit diode, 25 uA core branch} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=20 L=1 nf=4}
C {lab_pin.sym} 380 -30 0 0 {name=lM2_d lab=vp}
C {lab_pin.sym} 340 0 0 0 {name=lM2_g lab=vn}
C {lab_pin.sym} 380 30 0 0 {name=lM2_s lab=sense}
C {lab_pin.sym} 380 0 0 0 {name=lM2_b lab=vss}
T {four units, sets the 1/sqrt(4) ratio} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R1 model=res_high_po spiceprefix=X W=0.69 L=6.7}
C {lab_pin.sym} 720 -30 0 0 {name=lR1_p lab=sense}
C {lab_pin.sym} 720 30 0 0 {name=lR1_m lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=lR1_b lab=vss}
T {about 3.5 kOhm, sets 25 uA} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=10 L=1}
C {lab_pin.sym} 1100 30 0 0 {name=lM3_d lab=vp}
C {lab_pin.sym} 1060 0 0 0 {name=lM3_g lab=vp}
C {lab_pin.sym} 1100 -30 0 0 {name=lM3_s lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=lM3_b lab=vdd}
T {mirror diode} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=10 L=1}
C {lab_pin.sym} 1460 30 0 0 {name=lM4_d lab=vn}
C {lab_pin.sym} 1420 0 0 0 {name=lM4_g lab=vp}
C {lab_pin.sym} 1460 -30 0 0 {name=lM4_s lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=lM4_b lab=vdd}
T {returns the core current} 1400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M5 model=pfet_01v8_lvt spiceprefix=X W=40 L=1 nf=4}
C {lab_pin.sym} 1820 30 0 0 {name=lM5_d lab=dvco}
C {lab_pin.sym} 1780 0 0 0 {name=lM5_g lab=vp}
C {lab_pin.sym} 1820 -30 0 0 {name=lM5_s lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=lM5_b lab=vdd}
T {4x core, 100 uA into two diodes} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M6 model=pfet_01v8 spiceprefix=X W=4 L=0.15}
C {lab_pin.sym} 20 290 0 0 {name=lM6_d lab=ivco}
C {lab_pin.sym} -20 260 0 0 {name=lM6_g lab=vcob}
C {lab_pin.sym} 20 230 0 0 {name=lM6_s lab=dvco}
C {lab_pin.sym} 20 260 0 0 {name=lM6_b lab=vdd}
T {oscillator switch, 20 mV drop} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 260 0 0 {name=M7 model=pfet_01v8_lvt spiceprefix=X W=40 L=1 nf=4}
C {lab_pin.sym} 380 290 0 0 {name=lM7_d lab=dcml}
C {lab_pin.sym} 340 260 0 0 {name=lM7_g lab=vp}
C {lab_pin.sym} 380 230 0 0 {name=lM7_s lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=lM7_b lab=vdd}
T {4x core, 100 uA into two diodes} 320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=M8 model=pfet_01v8 spiceprefix=X W=4 L=0.15}
C {lab_pin.sym} 740 290 0 0 {name=lM8_d lab=icml}
C {lab_pin.sym} 700 260 0 0 {name=lM8_g lab=divb}
C {lab_pin.sym} 740 230 0 0 {name=lM8_s lab=dcml}
C {lab_pin.sym} 740 260 0 0 {name=lM8_b lab=vdd}
T {divider switch, 20 mV drop} 680 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 260 0 0 {name=M9 model=pfet_01v8_lvt spiceprefix=X W=20 L=1 nf=2}
C {lab_pin.sym} 1100 290 0 0 {name=lM9_d lab=drep}
C {lab_pin.sym} 1060 260 0 0 {name=lM9_g lab=vp}
C {lab_pin.sym} 1100 230 0 0 {name=lM9_s lab=vdd}
C {lab_pin.sym} 1100 260 0 0 {name=lM9_b lab=vdd}
T {2x core, 50 uA into one diode} 1040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 260 0 0 {name=M10 model=pfet_01v8 spiceprefix=X W=2 L=0.15}
C {lab_pin.sym} 1460 290 0 0 {name=lM10_d lab=irep}
C {lab_pin.sym} 1420 260 0 0 {name=lM10_g lab=enb}
C {lab_pin.sym} 1460 230 0 0 {name=lM10_s lab=drep}
C {lab_pin.sym} 1460 260 0 0 {name=lM10_b lab=vdd}
T {same drop as the gated outputs} 1400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 260 0 0 {name=M11 model=pfet_01v8_lvt spiceprefix=X W=40 L=1 nf=4}
C {lab_pin.sym} 1820 290 0 0 {name=lM11_d lab=dbuf}
C {lab_pin.sym} 1780 260 0 0 {name=lM11_g lab=vp}
C {lab_pin.sym} 1820 230 0 0 {name=lM11_s lab=vdd}
C {lab_pin.sym} 1820 260 0 0 {name=lM11_b lab=vdd}
T {4x core, 100 uA into two diodes} 1760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M12 model=pfet_01v8 spiceprefix=X W=4 L=0.15}
C {lab_pin.sym} 20 550 0 0 {name=lM12_d lab=ibuf}
C {lab_pin.sym} -20 520 0 0 {name=lM12_g lab=enb}
C {lab_pin.sym} 20 490 0 0 {name=lM12_s lab=dbuf}
C {lab_pin.sym} 20 520 0 0 {name=lM12_b lab=vdd}
T {same drop as the gated outputs} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 520 0 0 {name=M13 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 380 550 0 0 {name=lM13_d lab=enb}
C {lab_pin.sym} 340 520 0 0 {name=lM13_g lab=en}
C {lab_pin.sym} 380 490 0 0 {name=lM13_s lab=vdd}
C {lab_pin.sym} 380 520 0 0 {name=lM13_b lab=vdd}
T {minimum inverter} 320 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=M14 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 740 490 0 0 {name=lM14_d lab=enb}
C {lab_pin.sym} 700 520 0 0 {name=lM14_g lab=en}
C {lab_pin.sym} 740 550 0 0 {name=lM14_s lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=lM14_b lab=vss}
T {minimum inverter} 680 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 520 0 0 {name=M15 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 1100 550 0 0 {name=lM15_d lab=vcob}
C {lab_pin.sym} 1060 520 0 0 {name=lM15_g lab=en_vco}
C {lab_pin.sym} 1100 490 0 0 {name=lM15_s lab=vdd}
C {lab_pin.sym} 1100 520 0 0 {name=lM15_b lab=vdd}
T {minimum inverter} 1040 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=M16 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 1460 490 0 0 {name=lM16_d lab=vcob}
C {lab_pin.sym} 1420 520 0 0 {name=lM16_g lab=en_vco}
C {lab_pin.sym} 1460 550 0 0 {name=lM16_s lab=vss}
C {lab_pin.sym} 1460 520 0 0 {name=lM16_b lab=vss}
T {minimum inverter} 1400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=M17 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 1820 550 0 0 {name=lM17_d lab=divb}
C {lab_pin.sym} 1780 520 0 0 {name=lM17_g lab=en_div}
C {lab_pin.sym} 1820 490 0 0 {name=lM17_s lab=vdd}
C {lab_pin.sym} 1820 520 0 0 {name=lM17_b lab=vdd}
T {minimum inverter} 1760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M18 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 20 750 0 0 {name=lM18_d lab=divb}
C {lab_pin.sym} -20 780 0 0 {name=lM18_g lab=en_div}
C {lab_pin.sym} 20 810 0 0 {name=lM18_s lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=lM18_b lab=vss}
T {minimum inverter} -40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 780 0 0 {name=M19 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15}
C {lab_pin.sym} 380 810 0 0 {name=lM19_d lab=vp}
C {lab_pin.sym} 340 780 0 0 {name=lM19_g lab=en}
C {lab_pin.sym} 380 750 0 0 {name=lM19_s lab=vdd}
C {lab_pin.sym} 380 780 0 0 {name=lM19_b lab=vdd}
T {lifts mirror gates when off} 320 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=M20 model=nfet_01v8 spiceprefix=X W=0.84 L=0.15}
C {lab_pin.sym} 740 750 0 0 {name=lM20_d lab=vn}
C {lab_pin.sym} 700 780 0 0 {name=lM20_g lab=enb}
C {lab_pin.sym} 740 810 0 0 {name=lM20_s lab=vss}
C {lab_pin.sym} 740 780 0 0 {name=lM20_b lab=vss}
T {grounds core gate when off} 680 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 780 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=10 L=10 MF=1}
C {lab_pin.sym} 1080 750 0 0 {name=lC1_c0 lab=kick}
C {lab_pin.sym} 1080 810 0 0 {name=lC1_c1 lab=vdd}
T {0.2 pF against 5 fF of kick parasitics} 1040 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 780 0 0 {name=M21 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 1460 810 0 0 {name=lM21_d lab=kick}
C {lab_pin.sym} 1420 780 0 0 {name=lM21_g lab=en}
C {lab_pin.sym} 1460 750 0 0 {name=lM21_s lab=vdd}
C {lab_pin.sym} 1460 780 0 0 {name=lM21_b lab=vdd}
T {rearms kick while disabled} 1400 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=M22 model=nfet_01v8 spiceprefix=X W=0.42 L=1}
C {lab_pin.sym} 1820 750 0 0 {name=lM22_d lab=kick}
C {lab_pin.sym} 1780 780 0 0 {name=lM22_g lab=vn}
C {lab_pin.sym} 1820 810 0 0 {name=lM22_s lab=vss}
C {lab_pin.sym} 1820 780 0 0 {name=lM22_b lab=vss}
T {clears kick once the core runs, low leakage} 1760 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M23 model=nfet_01v8 spiceprefix=X W=1 L=0.15}
C {lab_pin.sym} 20 1010 0 0 {name=lM23_d lab=vp}
C {lab_pin.sym} -20 1040 0 0 {name=lM23_g lab=kick}
C {lab_pin.sym} 20 1070 0 0 {name=lM23_s lab=inject}
C {lab_pin.sym} 20 1040 0 0 {name=lM23_b lab=vss}
T {pulls mirror gates into the core} -40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1040 0 0 {name=M24 model=nfet_01v8 spiceprefix=X W=1 L=0.15}
C {lab_pin.sym} 380 1010 0 0 {name=lM24_d lab=inject}
C {lab_pin.sym} 340 1040 0 0 {name=lM24_g lab=en}
C {lab_pin.sym} 380 1070 0 0 {name=lM24_s lab=vn}
C {lab_pin.sym} 380 1040 0 0 {name=lM24_b lab=vss}
T {opens the kick path when off} 320 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1040 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1}
C {lab_pin.sym} 720 1010 0 0 {name=lC2_c0 lab=vp}
C {lab_pin.sym} 720 1070 0 0 {name=lC2_c1 lab=vdd}
T {0.8 pF, holds mirror gates to vdd} 680 1090 0 0 0.2 0.2 {}
C {capa.sym} 1080 1040 0 0 {name=C3 value=10f}
C {lab_pin.sym} 1080 1010 0 0 {name=lC3_p lab=vp}
C {lab_pin.sym} 1080 1070 0 0 {name=lC3_m lab=vss}
T {wire load estimate} 1040 1090 0 0 0.2 0.2 {}
C {capa.sym} 1440 1040 0 0 {name=C4 value=20f}
C {lab_pin.sym} 1440 1010 0 0 {name=lC4_p lab=ivco}
C {lab_pin.sym} 1440 1070 0 0 {name=lC4_m lab=vss}
T {wire load estimate} 1400 1090 0 0 0.2 0.2 {}
C {capa.sym} 1800 1040 0 0 {name=C5 value=20f}
C {lab_pin.sym} 1800 1010 0 0 {name=lC5_p lab=icml}
C {lab_pin.sym} 1800 1070 0 0 {name=lC5_m lab=vss}
T {wire load estimate} 1760 1090 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=C6 value=20f}
C {lab_pin.sym} 0 1270 0 0 {name=lC6_p lab=irep}
C {lab_pin.sym} 0 1330 0 0 {name=lC6_m lab=vss}
T {wire load estimate} -40 1350 0 0 0.2 0.2 {}
C {capa.sym} 360 1300 0 0 {name=C7 value=20f}
C {lab_pin.sym} 360 1270 0 0 {name=lC7_p lab=ibuf}
C {lab_pin.sym} 360 1330 0 0 {name=lC7_m lab=vss}
T {wire load estimate} 320 1350 0 0 0.2 0.2 {}
