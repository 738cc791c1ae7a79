v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -780 -860 1960 -860 {}
L 4 -780 -790 1960 -790 {}
P 4 5 -780 -720 -780 -340 -520 -340 -520 -720 -780 -720 {dash=4}
P 4 5 -780 -300 -780 40 -220 40 -220 -300 -780 -300 {dash=4}
P 4 5 -20 470 -20 620 300 620 300 470 -20 470 {dash=4}
T {varactor.sch    tuning varactors of one tank in four groups} -760 -845 0 0 0.5 0.5 {}
T {ports} -770 -710 0 0 0.3 0.3 {}
T {staggered groups} -770 -290 0 0 0.3 0.3 {}
T {Each group's gates sit at its own tap
and the wells at vctrl, so each group
is steepest near its tap less 0.25 V.
Taps 0.24 V apart, heavy outer groups
and light inner ones hold Kvco within
10% over about 0.8 V. The taps come
from tune_bias.} -770 -260 0 0 0.2 0.2 {}
T {wire load estimate} -10 475 0 0 0.3 0.3 {}
C {iopin.sym} -700 -680 0 1 {name=p0 lab=outp}
C {iopin.sym} -700 -640 0 1 {name=p1 lab=outn}
C {ipin.sym} -700 -600 0 0 {name=p2 lab=vctrl}
C {ipin.sym} -700 -560 0 0 {name=p3 lab=tap3}
C {ipin.sym} -700 -520 0 0 {name=p4 lab=tap2}
C {ipin.sym} -700 -480 0 0 {name=p5 lab=tap1}
C {ipin.sym} -700 -440 0 0 {name=p6 lab=tap0}
C {iopin.sym} -700 -400 0 1 {name=p7 lab=vss}
P 4 5 30 -740 30 -460 960 -460 960 -740 30 -740 {dash=4}
T {tap3 group, outp side} 40 -735 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -650 0 0 {name=CP3 model=cap_mim_m3_1 spiceprefix=X W=9.34 L=9.34 MF=1}
N 80 -680 80 -700 {lab=outp}
C {lab_pin.sym} 80 -700 0 0 {name=l10 lab=outp}
C {sky130_fd_pr/res_high_po.sym} 200 -650 2 0 {name=RP3 model=res_high_po spiceprefix=X W=0.35 L=3.0}
N 200 -680 200 -700 {lab=tap3}
C {lab_pin.sym} 200 -700 0 1 {name=l11 lab=tap3}
N 220 -650 240 -650 {lab=vss}
C {lab_pin.sym} 240 -650 0 1 {name=l12 lab=vss}
N 80 -620 800 -620 {lab=gp3}
C {lab_wire.sym} 140 -620 0 0 {name=l13 sig_type=std_logic lab=gp3}
T {0.18 pF, in scale with the
group, cuts the gate swing} 40 -605 0 0 0.2 0.2 {}
T {3.3 kOhm gate feed,
settles in 1 ns} 260 -715 0 0 0.2 0.2 {}
T {five alike, the top of the range} 330 -485 0 0 0.2 0.2 {}
N 280 -500 800 -500 {lab=vctrl}
C {lab_pin.sym} 280 -500 0 0 {name=l14 lab=vctrl}
C {sky130_fd_pr/cap_var_hvt.sym} 320 -560 0 0 {name=XP3_0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 320 -620 320 -590 {lab=gp3}
N 320 -530 320 -500 {lab=vctrl}
C {lab_pin.sym} 280 -540 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 440 -560 0 0 {name=XP3_1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 440 -620 440 -590 {lab=gp3}
N 440 -530 440 -500 {lab=vctrl}
C {lab_pin.sym} 400 -540 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 560 -560 0 0 {name=XP3_2 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 560 -620 560 -590 {lab=gp3}
N 560 -530 560 -500 {lab=vctrl}
C {lab_pin.sym} 520 -540 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 680 -560 0 0 {name=XP3_3 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 680 -620 680 -590 {lab=gp3}
N 680 -530 680 -500 {lab=vctrl}
C {lab_pin.sym} 640 -540 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 800 -560 0 0 {name=XP3_4 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 800 -620 800 -590 {lab=gp3}
N 800 -530 800 -500 {lab=vctrl}
C {lab_pin.sym} 760 -540 0 0 {name=l19 lab=vss}
P 4 5 1000 -740 1000 -460 1930 -460 1930 -740 1000 -740 {dash=4}
T {tap3 group, outn side} 1010 -735 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -650 0 0 {name=CN3 model=cap_mim_m3_1 spiceprefix=X W=9.34 L=9.34 MF=1}
N 1050 -680 1050 -700 {lab=outn}
C {lab_pin.sym} 1050 -700 0 0 {name=l20 lab=outn}
C {sky130_fd_pr/res_high_po.sym} 1170 -650 2 0 {name=RN3 model=res_high_po spiceprefix=X W=0.35 L=3.0}
N 1170 -680 1170 -700 {lab=tap3}
C {lab_pin.sym} 1170 -700 0 1 {name=l21 lab=tap3}
N 1190 -650 1210 -650 {lab=vss}
C {lab_pin.sym} 1210 -650 0 1 {name=l22 lab=vss}
N 1050 -620 1770 -620 {lab=gn3}
C {lab_wire.sym} 1110 -620 0 0 {name=l23 sig_type=std_logic lab=gn3}
T {as the outp side} 1010 -605 0 0 0.2 0.2 {}
N 1250 -500 1770 -500 {lab=vctrl}
C {lab_pin.sym} 1250 -500 0 0 {name=l24 lab=vctrl}
C {sky130_fd_pr/cap_var_hvt.sym} 1290 -560 0 0 {name=XN3_0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 1290 -620 1290 -590 {lab=gn3}
N 1290 -530 1290 -500 {lab=vctrl}
C {lab_pin.sym} 1250 -540 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 1410 -560 0 0 {name=XN3_1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 1410 -620 1410 -590 {lab=gn3}
N 1410 -530 1410 -500 {lab=vctrl}
C {lab_pin.sym} 1370 -540 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 1530 -560 0 0 {name=XN3_2 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 1530 -620 1530 -590 {lab=gn3}
N 1530 -530 1530 -500 {lab=vctrl}
C {lab_pin.sym} 1490 -540 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 1650 -560 0 0 {name=XN3_3 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 1650 -620 1650 -590 {lab=gn3}
N 1650 -530 1650 -500 {lab=vctrl}
C {lab_pin.sym} 1610 -540 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 1770 -560 0 0 {name=XN3_4 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 1770 -620 1770 -590 {lab=gn3}
N 1770 -530 1770 -500 {lab=vctrl}
C {lab_pin.sym} 1730 -540 0 0 {name=l29 lab=vss}
P 4 5 30 -440 30 -160 960 -160 960 -440 30 -440 {dash=4}
T {tap2 group, outp side} 40 -435 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -350 0 0 {name=CP2 model=cap_mim_m3_1 spiceprefix=X W=5.92 L=5.92 MF=1}
N 80 -380 80 -400 {lab=outp}
C {lab_pin.sym} 80 -400 0 0 {name=l30 lab=outp}
C {sky130_fd_pr/res_high_po.sym} 200 -350 2 0 {name=RP2 model=res_high_po spiceprefix=X W=0.35 L=3.0}
N 200 -380 200 -400 {lab=tap2}
C {lab_pin.sym} 200 -400 0 1 {name=l31 lab=tap2}
N 220 -350 240 -350 {lab=vss}
C {lab_pin.sym} 240 -350 0 1 {name=l32 lab=vss}
N 80 -320 440 -320 {lab=gp2}
C {lab_wire.sym} 140 -320 0 0 {name=l33 sig_type=std_logic lab=gp2}
T {0.07 pF, in scale
with the group} 40 -305 0 0 0.2 0.2 {}
T {two alike, an inner group fills
the dip between its neighbours} 330 -200 0 0 0.2 0.2 {}
N 280 -200 440 -200 {lab=vctrl}
C {lab_pin.sym} 280 -200 0 0 {name=l34 lab=vctrl}
C {sky130_fd_pr/cap_var_hvt.sym} 320 -260 0 0 {name=XP2_0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 320 -320 320 -290 {lab=gp2}
N 320 -230 320 -200 {lab=vctrl}
C {lab_pin.sym} 280 -240 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 440 -260 0 0 {name=XP2_1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 440 -320 440 -290 {lab=gp2}
N 440 -230 440 -200 {lab=vctrl}
C {lab_pin.sym} 400 -240 0 0 {name=l36 lab=vss}
P 4 5 1000 -440 1000 -160 1930 -160 1930 -440 1000 -440 {dash=4}
T {tap2 group, outn side} 1010 -435 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -350 0 0 {name=CN2 model=cap_mim_m3_1 spiceprefix=X W=5.92 L=5.92 MF=1}
N 1050 -380 1050 -400 {lab=outn}
C {lab_pin.sym} 1050 -400 0 0 {name=l40 lab=outn}
C {sky130_fd_pr/res_high_po.sym} 1170 -350 2 0 {name=RN2 model=res_high_po spiceprefix=X W=0.35 L=3.0}
N 1170 -380 1170 -400 {lab=tap2}
C {lab_pin.sym} 1170 -400 0 1 {name=l41 lab=tap2}
N 1190 -350 1210 -350 {lab=vss}
C {lab_pin.sym} 1210 -350 0 1 {name=l42 lab=vss}
N 1050 -320 1410 -320 {lab=gn2}
C {lab_wire.sym} 1110 -320 0 0 {name=l43 sig_type=std_logic lab=gn2}
T {as the outp side} 1010 -305 0 0 0.2 0.2 {}
N 1250 -200 1410 -200 {lab=vctrl}
C {lab_pin.sym} 1250 -200 0 0 {name=l44 lab=vctrl}
C {sky130_fd_pr/cap_var_hvt.sym} 1290 -260 0 0 {name=XN2_0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 1290 -320 1290 -290 {lab=gn2}
N 1290 -230 1290 -200 {lab=vctrl}
C {lab_pin.sym} 1250 -240 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 1410 -260 0 0 {name=XN2_1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 1410 -320 1410 -290 {lab=gn2}
N 1410 -230 1410 -200 {lab=vctrl}
C {lab_pin.sym} 1370 -240 0 0 {name=l46 lab=vss}
P 4 5 30 -140 30 140 960 140 960 -140 30 -140 {dash=4}
T {tap1 group, outp side} 40 -135 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -50 0 0 {name=CP1 model=cap_mim_m3_1 spiceprefix=X W=5.92 L=5.92 MF=1}
N 80 -80 80 -100 {lab=outp}
C {lab_pin.sym} 80 -100 0 0 {name=l50 lab=outp}
C {sky130_fd_pr/res_high_po.sym} 200 -50 2 0 {name=RP1 model=res_high_po spiceprefix=X W=0.35 L=3.0}
N 200 -80 200 -100 {lab=tap1}
C {lab_pin.sym} 200 -100 0 1 {name=l51 lab=tap1}
N 220 -50 240 -50 {lab=vss}
C {lab_pin.sym} 240 -50 0 1 {name=l52 lab=vss}
N 80 -20 440 -20 {lab=gp1}
C {lab_wire.sym} 140 -20 0 0 {name=l53 sig_type=std_logic lab=gp1}
T {0.07 pF, in scale
with the group} 40 -5 0 0 0.2 0.2 {}
T {two alike, an inner group} 330 115 0 0 0.2 0.2 {}
N 280 100 440 100 {lab=vctrl}
C {lab_pin.sym} 280 100 0 0 {name=l54 lab=vctrl}
C {sky130_fd_pr/cap_var_hvt.sym} 320 40 0 0 {name=XP1_0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 320 -20 320 10 {lab=gp1}
N 320 70 320 100 {lab=vctrl}
C {lab_pin.sym} 280 60 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 440 40 0 0 {name=XP1_1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 440 -20 440 10 {lab=gp1}
N 440 70 440 100 {lab=vctrl}
C {lab_pin.sym} 400 60 0 0 {name=l56 lab=vss}
P 4 5 1000 -140 1000 140 1930 140 1930 -140 1000 -140 {dash=4}
T {tap1 group, outn side} 1010 -135 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -50 0 0 {name=CN1 model=cap_mim_m3_1 spiceprefix=X W=5.92 L=5.92 MF=1}
N 1050 -80 1050 -100 {lab=outn}
C {lab_pin.sym} 1050 -100 0 0 {name=l60 lab=outn}
C {sky130_fd_pr/res_high_po.sym} 1170 -50 2 0 {name=RN1 model=res_high_po spiceprefix=X W=0.35 L=3.0}
N 1170 -80 1170 -100 {lab=tap1}
C {lab_pin.sym} 1170 -100 0 1 {name=l61 lab=tap1}
N 1190 -50 1210 -50 {lab=vss}
C {lab_pin.sym} 1210 -50 0 1 {name=l62 lab=vss}
N 1050 -20 1410 -20 {lab=gn1}
C {lab_wire.sym} 1110 -20 0 0 {name=l63 sig_type=std_logic lab=gn1}
T {as the outp side} 1010 -5 0 0 0.2 0.2 {}
N 1250 100 1410 100 {lab=vctrl}
C {lab_pin.sym} 1250 100 0 0 {name=l64 lab=vctrl}
C {sky130_fd_pr/cap_var_hvt.sym} 1290 40 0 0 {name=XN1_0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 1290 -20 1290 10 {lab=gn1}
N 1290 70 1290 100 {lab=vctrl}
C {lab_pin.sym} 1250 60 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 1410 40 0 0 {name=XN1_1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 1410 -20 1410 10 {lab=gn1}
N 1410 70 1410 100 {lab=vctrl}
C {lab_pin.sym} 1370 60 0 0 {name=l66 lab=vss}
P 4 5 30 160 30 440 960 440 960 160 30 160 {dash=4}
T {tap0 group, outp side} 40 165 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 250 0 0 {name=CP0 model=cap_mim_m3_1 spiceprefix=X W=10.24 L=10.24 MF=1}
N 80 220 80 200 {lab=outp}
C {lab_pin.sym} 80 200 0 0 {name=l70 lab=outp}
C {sky130_fd_pr/res_high_po.sym} 200 250 2 0 {name=RP0 model=res_high_po spiceprefix=X W=0.35 L=3.0}
N 200 220 200 200 {lab=tap0}
C {lab_pin.sym} 200 200 0 1 {name=l71 lab=tap0}
N 220 250 240 250 {lab=vss}
C {lab_pin.sym} 240 250 0 1 {name=l72 lab=vss}
N 80 280 920 280 {lab=gp0}
C {lab_wire.sym} 140 280 0 0 {name=l73 sig_type=std_logic lab=gp0}
T {0.22 pF, in scale
with the group} 40 295 0 0 0.2 0.2 {}
T {six alike, the bottom of the range} 330 415 0 0 0.2 0.2 {}
N 280 400 920 400 {lab=vctrl}
C {lab_pin.sym} 280 400 0 0 {name=l74 lab=vctrl}
C {sky130_fd_pr/cap_var_hvt.sym} 320 340 0 0 {name=XP0_0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 320 280 320 310 {lab=gp0}
N 320 370 320 400 {lab=vctrl}
C {lab_pin.sym} 280 360 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 440 340 0 0 {name=XP0_1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 440 280 440 310 {lab=gp0}
N 440 370 440 400 {lab=vctrl}
C {lab_pin.sym} 400 360 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 560 340 0 0 {name=XP0_2 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 560 280 560 310 {lab=gp0}
N 560 370 560 400 {lab=vctrl}
C {lab_pin.sym} 520 360 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 680 340 0 0 {name=XP0_3 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 680 280 680 310 {lab=gp0}
N 680 370 680 400 {lab=vctrl}
C {lab_pin.sym} 640 360 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 800 340 0 0 {name=XP0_4 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 800 280 800 310 {lab=gp0}
N 800 370 800 400 {lab=vctrl}
C {lab_pin.sym} 760 360 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 920 340 0 0 {name=XP0_5 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 920 280 920 310 {lab=gp0}
N 920 370 920 400 {lab=vctrl}
C {lab_pin.sym} 880 360 0 0 {name=l80 lab=vss}
P 4 5 1000 160 1000 440 1930 440 1930 160 1000 160 {dash=4}
T {tap0 group, outn side} 1010 165 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 250 0 0 {name=CN0 model=cap_mim_m3_1 spiceprefix=X W=10.24 L=10.24 MF=1}
N 1050 220 1050 200 {lab=outn}
C {lab_pin.sym} 1050 200 0 0 {name=l90 lab=outn}
C {sky130_fd_pr/res_high_po.sym} 1170 250 2 0 {name=RN0 model=res_high_po spiceprefix=X W=0.35 L=3.0}
N 1170 220 1170 200 {lab=tap0}
C {lab_pin.sym} 1170 200 0 1 {name=l91 lab=tap0}
N 1190 250 1210 250 {lab=vss}
C {lab_pin.sym} 1210 250 0 1 {name=l92 lab=vss}
N 1050 280 1890 280 {lab=gn0}
C {lab_wire.sym} 1110 280 0 0 {name=l93 sig_type=std_logic lab=gn0}
T {as the outp side} 1010 295 0 0 0.2 0.2 {}
N 1250 400 1890 400 {lab=vctrl}
C {lab_pin.sym} 1250 400 0 0 {name=l94 lab=vctrl}
C {sky130_fd_pr/cap_var_hvt.sym} 1290 340 0 0 {name=XN0_0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 1290 280 1290 310 {lab=gn0}
N 1290 370 1290 400 {lab=vctrl}
C {lab_pin.sym} 1250 360 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 1410 340 0 0 {name=XN0_1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 1410 280 1410 310 {lab=gn0}
N 1410 370 1410 400 {lab=vctrl}
C {lab_pin.sym} 1370 360 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 1530 340 0 0 {name=XN0_2 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 1530 280 1530 310 {lab=gn0}
N 1530 370 1530 400 {lab=vctrl}
C {lab_pin.sym} 1490 360 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 1650 340 0 0 {name=XN0_3 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 1650 280 1650 310 {lab=gn0}
N 1650 370 1650 400 {lab=vctrl}
C {lab_pin.sym} 1610 360 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 1770 340 0 0 {name=XN0_4 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 1770 280 1770 310 {lab=gn0}
N 1770 370 1770 400 {lab=vctrl}
C {lab_pin.sym} 1730 360 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 1890 340 0 0 {name=XN0_5 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 1890 280 1890 310 {lab=gn0}
N 1890 370 1890 400 {lab=vctrl}
C {lab_pin.sym} 1850 360 0 0 {name=l100 lab=vss}
C {capa.sym} 40 550 0 0 {name=C3 value=5f}
C {lab_pin.sym} 40 520 0 0 {name=l101 lab=vctrl}
C {lab_pin.sym} 40 580 0 0 {name=l102 lab=vss}
