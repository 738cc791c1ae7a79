v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf.sch    first-cut labelled drawing, to be redrawn as a circuit} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p3 lab=inn}
C {ipin.sym} -400 160 0 0 {name=p4 lab=ibias}
C {opin.sym} -400 200 0 0 {name=p5 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=4 L=0.5}
C {lab_pin.sym} 20 -30 0 0 {name=lM1_d lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=lM1_g lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=lM1_s lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=lM1_b lab=vss}
T {50 uA consumer diode} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=8 L=8 MF=1}
C {lab_pin.sym} 360 -30 0 0 {name=lC1_c0 lab=inp}
C {lab_pin.sym} 360 30 0 0 {name=lC1_c1 lab=gate_p}
T {0.13 pF, 16x the first gate} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=8 L=8 MF=1}
C {lab_pin.sym} 720 -30 0 0 {name=lC2_c0 lab=inn}
C {lab_pin.sym} 720 30 0 0 {name=lC2_c1 lab=gate_n}
T {0.13 pF, 16x the first gate} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1080 0 0 0 {name=R1 model=res_xhigh_po spiceprefix=X W=0.35 L=17.5}
C {lab_pin.sym} 1080 -30 0 0 {name=lR1_p lab=gate_p}
C {lab_pin.sym} 1080 30 0 0 {name=lR1_m lab=one_p}
C {lab_pin.sym} 1060 0 0 0 {name=lR1_b lab=vss}
T {100 kOhm, holds the first gate at its trip} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1440 0 0 0 {name=R2 model=res_xhigh_po spiceprefix=X W=0.35 L=17.5}
C {lab_pin.sym} 1440 -30 0 0 {name=lR2_p lab=gate_n}
C {lab_pin.sym} 1440 30 0 0 {name=lR2_m lab=one_n}
C {lab_pin.sym} 1420 0 0 0 {name=lR2_b lab=vss}
T {100 kOhm, holds the first gate at its trip} 1400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M1pp model=pfet_01v8 spiceprefix=X W=6 L=0.15}
C {lab_pin.sym} 1820 30 0 0 {name=lM1pp_d lab=one_p}
C {lab_pin.sym} 1780 0 0 0 {name=lM1pp_g lab=gate_p}
C {lab_pin.sym} 1820 -30 0 0 {name=lM1pp_s lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=lM1pp_b lab=vdd}
T {self-biased gain stage, 3:1 sets trip near vdd/2} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M1pn model=nfet_01v8 spiceprefix=X W=2 L=0.15}
C {lab_pin.sym} 20 230 0 0 {name=lM1pn_d lab=one_p}
C {lab_pin.sym} -20 260 0 0 {name=lM1pn_g lab=gate_p}
C {lab_pin.sym} 20 290 0 0 {name=lM1pn_s lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=lM1pn_b lab=vss}
T {self-biased gain stage, 3:1 sets trip near vdd/2} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=M1np model=pfet_01v8 spiceprefix=X W=6 L=0.15}
C {lab_pin.sym} 380 290 0 0 {name=lM1np_d lab=one_n}
C {lab_pin.sym} 340 260 0 0 {name=lM1np_g lab=gate_n}
C {lab_pin.sym} 380 230 0 0 {name=lM1np_s lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=lM1np_b lab=vdd}
T {self-biased gain stage, 3:1 sets trip near vdd/2} 320 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=M1nn model=nfet_01v8 spiceprefix=X W=2 L=0.15}
C {lab_pin.sym} 740 230 0 0 {name=lM1nn_d lab=one_n}
C {lab_pin.sym} 700 260 0 0 {name=lM1nn_g lab=gate_n}
C {lab_pin.sym} 740 290 0 0 {name=lM1nn_s lab=vss}
C {lab_pin.sym} 740 260 0 0 {name=lM1nn_b lab=vss}
T {self-biased gain stage, 3:1 sets trip near vdd/2} 680 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 260 0 0 {name=M2pp model=pfet_01v8 spiceprefix=X W=6 L=0.15}
C {lab_pin.sym} 1100 290 0 0 {name=lM2pp_d lab=two_p}
C {lab_pin.sym} 1060 260 0 0 {name=lM2pp_g lab=one_p}
C {lab_pin.sym} 1100 230 0 0 {name=lM2pp_s lab=vdd}
C {lab_pin.sym} 1100 260 0 0 {name=lM2pp_b lab=vdd}
T {fanout 1 gain stage} 1040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=M2pn model=nfet_01v8 spiceprefix=X W=2 L=0.15}
C {lab_pin.sym} 1460 230 0 0 {name=lM2pn_d lab=two_p}
C {lab_pin.sym} 1420 260 0 0 {name=lM2pn_g lab=one_p}
C {lab_pin.sym} 1460 290 0 0 {name=lM2pn_s lab=vss}
C {lab_pin.sym} 1460 260 0 0 {name=lM2pn_b lab=vss}
T {fanout 1 gain stage} 1400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=M2np model=pfet_01v8 spiceprefix=X W=6 L=0.15}
C {lab_pin.sym} 1820 290 0 0 {name=lM2np_d lab=two_n}
C {lab_pin.sym} 1780 260 0 0 {name=lM2np_g lab=one_n}
C {lab_pin.sym} 1820 230 0 0 {name=lM2np_s lab=vdd}
C {lab_pin.sym} 1820 260 0 0 {name=lM2np_b lab=vdd}
T {fanout 1 gain stage} 1760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M2nn model=nfet_01v8 spiceprefix=X W=2 L=0.15}
C {lab_pin.sym} 20 490 0 0 {name=lM2nn_d lab=two_n}
C {lab_pin.sym} -20 520 0 0 {name=lM2nn_g lab=one_n}
C {lab_pin.sym} 20 550 0 0 {name=lM2nn_s lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=lM2nn_b lab=vss}
T {fanout 1 gain stage} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 520 0 0 {name=M3pp model=pfet_01v8 spiceprefix=X W=6 L=0.15}
C {lab_pin.sym} 380 550 0 0 {name=lM3pp_d lab=three_p}
C {lab_pin.sym} 340 520 0 0 {name=lM3pp_g lab=two_p}
C {lab_pin.sym} 380 490 0 0 {name=lM3pp_s lab=vdd}
C {lab_pin.sym} 380 520 0 0 {name=lM3pp_b lab=vdd}
T {fanout 1 gain stage} 320 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=M3pn model=nfet_01v8 spiceprefix=X W=2 L=0.15}
C {lab_pin.sym} 740 490 0 0 {name=lM3pn_d lab=three_p}
C {lab_pin.sym} 700 520 0 0 {name=lM3pn_g lab=two_p}
C {lab_pin.sym} 740 550 0 0 {name=lM3pn_s lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=lM3pn_b lab=vss}
T {fanout 1 gain stage} 680 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 520 0 0 {name=M3np model=pfet_01v8 spiceprefix=X W=6 L=0.15}
C {lab_pin.sym} 1100 550 0 0 {name=lM3np_d lab=three_n}
C {lab_pin.sym} 1060 520 0 0 {name=lM3np_g lab=two_n}
C {lab_pin.sym} 1100 490 0 0 {name=lM3np_s lab=vdd}
C {lab_pin.sym} 1100 520 0 0 {name=lM3np_b lab=vdd}
T {fanout 1 gain stage} 1040 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=M3nn model=nfet_01v8 spiceprefix=X W=2 L=0.15}
C {lab_pin.sym} 1460 490 0 0 {name=lM3nn_d lab=three_n}
C {lab_pin.sym} 1420 520 0 0 {name=lM3nn_g lab=two_n}
C {lab_pin.sym} 1460 550 0 0 {name=lM3nn_s lab=vss}
C {lab_pin.sym} 1460 520 0 0 {name=lM3nn_b lab=vss}
T {fanout 1 gain stage} 1400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=M4pp model=pfet_01v8 spiceprefix=X W=8 L=0.15}
C {lab_pin.sym} 1820 550 0 0 {name=lM4pp_d lab=four_p}
C {lab_pin.sym} 1780 520 0 0 {name=lM4pp_g lab=three_p}
C {lab_pin.sym} 1820 490 0 0 {name=lM4pp_s lab=vdd}
C {lab_pin.sym} 1820 520 0 0 {name=lM4pp_b lab=vdd}
T {first taper step} 1760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M4pn model=nfet_01v8 spiceprefix=X W=3 L=0.15}
C {lab_pin.sym} 20 750 0 0 {name=lM4pn_d lab=four_p}
C {lab_pin.sym} -20 780 0 0 {name=lM4pn_g lab=three_p}
C {lab_pin.sym} 20 810 0 0 {name=lM4pn_s lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=lM4pn_b lab=vss}
T {first taper step} -40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 780 0 0 {name=M4np model=pfet_01v8 spiceprefix=X W=8 L=0.15}
C {lab_pin.sym} 380 810 0 0 {name=lM4np_d lab=four_n}
C {lab_pin.sym} 340 780 0 0 {name=lM4np_g lab=three_n}
C {lab_pin.sym} 380 750 0 0 {name=lM4np_s lab=vdd}
C {lab_pin.sym} 380 780 0 0 {name=lM4np_b lab=vdd}
T {first taper step} 320 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=M4nn model=nfet_01v8 spiceprefix=X W=3 L=0.15}
C {lab_pin.sym} 740 750 0 0 {name=lM4nn_d lab=four_n}
C {lab_pin.sym} 700 780 0 0 {name=lM4nn_g lab=three_n}
C {lab_pin.sym} 740 810 0 0 {name=lM4nn_s lab=vss}
C {lab_pin.sym} 740 780 0 0 {name=lM4nn_b lab=vss}
T {first taper step} 680 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 780 0 0 {name=M5pp model=pfet_01v8 spiceprefix=X W=10 L=0.15}
C {lab_pin.sym} 1100 810 0 0 {name=lM5pp_d lab=five_p}
C {lab_pin.sym} 1060 780 0 0 {name=lM5pp_g lab=four_p}
C {lab_pin.sym} 1100 750 0 0 {name=lM5pp_s lab=vdd}
C {lab_pin.sym} 1100 780 0 0 {name=lM5pp_b lab=vdd}
T {second taper step, cross-coupled} 1040 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 780 0 0 {name=M5pn model=nfet_01v8 spiceprefix=X W=4 L=0.15}
C {lab_pin.sym} 1460 750 0 0 {name=lM5pn_d lab=five_p}
C {lab_pin.sym} 1420 780 0 0 {name=lM5pn_g lab=four_p}
C {lab_pin.sym} 1460 810 0 0 {name=lM5pn_s lab=vss}
C {lab_pin.sym} 1460 780 0 0 {name=lM5pn_b lab=vss}
T {second taper step, cross-coupled} 1400 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 780 0 0 {name=M5np model=pfet_01v8 spiceprefix=X W=10 L=0.15}
C {lab_pin.sym} 1820 810 0 0 {name=lM5np_d lab=five_n}
C {lab_pin.sym} 1780 780 0 0 {name=lM5np_g lab=four_n}
C {lab_pin.sym} 1820 750 0 0 {name=lM5np_s lab=vdd}
C {lab_pin.sym} 1820 780 0 0 {name=lM5np_b lab=vdd}
T {second taper step, cross-coupled} 1760 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M5nn model=nfet_01v8 spiceprefix=X W=4 L=0.15}
C {lab_pin.sym} 20 1010 0 0 {name=lM5nn_d lab=five_n}
C {lab_pin.sym} -20 1040 0 0 {name=lM5nn_g lab=four_n}
C {lab_pin.sym} 20 1070 0 0 {name=lM5nn_s lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=lM5nn_b lab=vss}
T {second taper step, cross-coupled} -40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1040 0 0 {name=MXpp model=pfet_01v8 spiceprefix=X W=3 L=0.15}
C {lab_pin.sym} 380 1070 0 0 {name=lMXpp_d lab=five_p}
C {lab_pin.sym} 340 1040 0 0 {name=lMXpp_g lab=five_n}
C {lab_pin.sym} 380 1010 0 0 {name=lMXpp_s lab=vdd}
C {lab_pin.sym} 380 1040 0 0 {name=lMXpp_b lab=vdd}
T {a third of stage 5} 320 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=MXpn model=nfet_01v8 spiceprefix=X W=1 L=0.15}
C {lab_pin.sym} 740 1010 0 0 {name=lMXpn_d lab=five_p}
C {lab_pin.sym} 700 1040 0 0 {name=lMXpn_g lab=five_n}
C {lab_pin.sym} 740 1070 0 0 {name=lMXpn_s lab=vss}
C {lab_pin.sym} 740 1040 0 0 {name=lMXpn_b lab=vss}
T {a third of stage 5} 680 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1040 0 0 {name=MXnp model=pfet_01v8 spiceprefix=X W=3 L=0.15}
C {lab_pin.sym} 1100 1070 0 0 {name=lMXnp_d lab=five_n}
C {lab_pin.sym} 1060 1040 0 0 {name=lMXnp_g lab=five_p}
C {lab_pin.sym} 1100 1010 0 0 {name=lMXnp_s lab=vdd}
C {lab_pin.sym} 1100 1040 0 0 {name=lMXnp_b lab=vdd}
T {a third of stage 5} 1040 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1040 0 0 {name=MXnn model=nfet_01v8 spiceprefix=X W=1 L=0.15}
C {lab_pin.sym} 1460 1010 0 0 {name=lMXnn_d lab=five_n}
C {lab_pin.sym} 1420 1040 0 0 {name=lMXnn_g lab=five_p}
C {lab_pin.sym} 1460 1070 0 0 {name=lMXnn_s lab=vss}
C {lab_pin.sym} 1460 1040 0 0 {name=lMXnn_b lab=vss}
T {a third of stage 5} 1400 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1040 0 0 {name=M6pp model=pfet_01v8 spiceprefix=X W=14 L=0.15}
C {lab_pin.sym} 1820 1070 0 0 {name=lM6pp_d lab=out}
C {lab_pin.sym} 1780 1040 0 0 {name=lM6pp_g lab=five_p}
C {lab_pin.sym} 1820 1010 0 0 {name=lM6pp_s lab=vdd}
C {lab_pin.sym} 1820 1040 0 0 {name=lM6pp_b lab=vdd}
T {20 fF load in 15 ps} 1760 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M6pn model=nfet_01v8 spiceprefix=X W=6 L=0.15}
C {lab_pin.sym} 20 1270 0 0 {name=lM6pn_d lab=out}
C {lab_pin.sym} -20 1300 0 0 {name=lM6pn_g lab=five_p}
C {lab_pin.sym} 20 1330 0 0 {name=lM6pn_s lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=lM6pn_b lab=vss}
T {20 fF load in 15 ps} -40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1300 0 0 {name=M6np model=pfet_01v8 spiceprefix=X W=14 L=0.15}
C {lab_pin.sym} 380 1330 0 0 {name=lM6np_d lab=dummy}
C {lab_pin.sym} 340 1300 0 0 {name=lM6np_g lab=five_n}
C {lab_pin.sym} 380 1270 0 0 {name=lM6np_s lab=vdd}
C {lab_pin.sym} 380 1300 0 0 {name=lM6np_b lab=vdd}
T {balances the latch load} 320 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=M6nn model=nfet_01v8 spiceprefix=X W=6 L=0.15}
C {lab_pin.sym} 740 1270 0 0 {name=lM6nn_d lab=dummy}
C {lab_pin.sym} 700 1300 0 0 {name=lM6nn_g lab=five_n}
C {lab_pin.sym} 740 1330 0 0 {name=lM6nn_s lab=vss}
C {lab_pin.sym} 740 1300 0 0 {name=lM6nn_b lab=vss}
T {balances the latch load} 680 1350 0 0 0.2 0.2 {}
C {capa.sym} 1080 1300 0 0 {name=C3 value=5f}
C {lab_pin.sym} 1080 1270 0 0 {name=lC3_p lab=out}
C {lab_pin.sym} 1080 1330 0 0 {name=lC3_m lab=vss}
T {wire load estimate} 1040 1350 0 0 0.2 0.2 {}
