v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
cml_div2.sch    CML divide-by-two prescaler with CMOS output
------------------------------------------------------------------------} -60 -760 0 0 0.4 0.4 {}
B 4 -60 -540 980 120 {dash=4 fill=false}
B 4 -60 140 620 440 {dash=4 fill=false}
B 4 1100 -560 2780 340 {dash=4 fill=false}
B 4 2800 -560 4480 340 {dash=4 fill=false}
B 4 4500 -560 5560 140 {dash=4 fill=false}
B 4 4500 160 5560 620 {dash=4 fill=false}
B 4 5580 -560 6400 140 {dash=4 fill=false}
T {clock bias and AC coupling} -50 -530 0 0 0.3 0.3 {layer=4}
T {enable inverter} -50 150 0 0 0.3 0.3 {layer=4}
T {master latch} 1110 -550 0 0 0.3 0.3 {layer=4}
T {slave latch} 2810 -550 0 0 0.3 0.3 {layer=4}
T {AC-coupled converter} 4510 -550 0 0 0.3 0.3 {layer=4}
T {slave_p balance} 4510 170 0 0 0.3 0.3 {layer=4}
T {restore and output drive} 5590 -550 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -20 -460 0 0 {name=p0 lab=vdd}
C {iopin.sym} -20 -420 0 0 {name=p1 lab=vss}
C {ipin.sym} 0 -90 0 0 {name=p2 lab=inp}
C {ipin.sym} 0 10 0 0 {name=p3 lab=inn}
C {ipin.sym} 0 -300 0 0 {name=p4 lab=ibias}
C {ipin.sym} 0 280 0 0 {name=p5 lab=en}
C {opin.sym} 6340 -205 0 0 {name=p6 lab=out}

N 0 -300 120 -300 {lab=ibias}
N 120 -300 400 -300 {lab=ibias}
N 400 -300 700 -300 {lab=ibias}
N 120 -300 120 -260 {lab=ibias}
N 120 -260 120 -230 {lab=ibias}
N 120 -260 60 -260 {lab=ibias}
N 60 -260 60 -200 {lab=ibias}
N 60 -200 80 -200 {lab=ibias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=M1 L=0.15 W=2.52 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -200 0 1 {name=l1 lab=vss}
N 120 -170 120 -150 {lab=vss}
C {lab_pin.sym} 120 -150 0 1 {name=l2 lab=vss}
T {50 uA diode,
three clock fingers} 20 -140 0 0 0.15 0.15 {}
N 240 -300 240 -270 {lab=ibias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -240 0 0 {name=C1 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 -210 0 1 {name=l3 lab=vss}
T {0.3 pF, quiets
the clock bias} 260 -200 0 0 0.15 0.15 {}

N 400 -300 400 -270 {lab=ibias}
C {sky130_fd_pr/res_xhigh_po.sym} 400 -240 2 0 {name=R1 W=0.35 L=3 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 420 -240 0 1 {name=l4 lab=vss}
T {22 kOhm, corner
near 70 MHz} 450 -280 0 0 0.15 0.15 {}
N 400 -210 400 -180 {lab=clockp}
N 400 -180 560 -180 {lab=clockp}
C {lab_pin.sym} 560 -180 0 1 {name=l5 lab=clockp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -150 0 0 {name=C2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.1 pF, passes
0.9 of the swing} 420 -140 0 0 0.15 0.15 {}
N 400 -120 400 -90 {lab=inp}
N 0 -90 400 -90 {lab=inp}
C {capa.sym} 300 -60 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 300 -30 0 1 {name=l6 lab=vss}
T {wire load estimate} 180 -40 0 0 0.15 0.15 {}

N 700 -300 700 -270 {lab=ibias}
C {sky130_fd_pr/res_xhigh_po.sym} 700 -240 2 0 {name=R2 W=0.35 L=3 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 720 -240 0 1 {name=l7 lab=vss}
T {22 kOhm, corner
near 70 MHz} 750 -280 0 0 0.15 0.15 {}
N 700 -210 700 -180 {lab=clockn}
N 700 -180 860 -180 {lab=clockn}
C {lab_pin.sym} 860 -180 0 1 {name=l8 lab=clockn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -150 0 0 {name=C3 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.1 pF, passes
0.9 of the swing} 720 -140 0 0 0.15 0.15 {}
N 700 -120 700 10 {lab=inn}
N 0 10 700 10 {lab=inn}
C {capa.sym} 600 40 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 600 70 0 1 {name=l9 lab=vss}
T {wire load estimate} 480 90 0 0 0.15 0.15 {}

N 0 280 260 280 {lab=en}
N 260 220 260 280 {lab=en}
N 260 280 260 340 {lab=en}
N 260 220 280 220 {lab=en}
N 260 340 280 340 {lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 170 320 190 {lab=vdd}
C {lab_pin.sym} 320 170 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 220 0 1 {name=l11 lab=vdd}
T {enable inverter} 430 200 0 0 0.15 0.15 {}
N 320 250 320 280 {lab=disable}
N 320 280 320 310 {lab=disable}
N 320 280 560 280 {lab=disable}
C {lab_pin.sym} 560 280 0 1 {name=l12 lab=disable}
C {sky130_fd_pr/nfet_01v8.sym} 300 340 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 340 0 1 {name=l13 lab=vss}
N 320 370 320 390 {lab=vss}
C {lab_pin.sym} 320 390 0 1 {name=l14 lab=vss}
T {enable inverter} 430 360 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po.sym} 1220 -400 0 0 {name=R4 W=0.69 L=3.2 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1200 -400 0 0 {name=l16 lab=vss}
T {2.0 kOhm, 0.5 V
swing at 4.8 GHz} 1300 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1550 -440 0 0 {name=R3 W=0.69 L=3.2 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1550 -470 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1530 -440 0 0 {name=l18 lab=vss}
T {2.0 kOhm, 0.5 V
swing at 4.8 GHz} 1630 -460 0 0 0.15 0.15 {}
N 1220 -370 1220 -300 {lab=master_n}
N 1220 -300 1220 -230 {lab=master_n}
N 1220 -300 2400 -300 {lab=master_n}
N 1880 -300 1880 -230 {lab=master_n}
C {lab_wire.sym} 1760 -300 0 0 {name=l19 lab=master_n}
N 1550 -410 1550 -340 {lab=master_p}
N 1550 -340 1550 -230 {lab=master_p}
N 1550 -340 2620 -340 {lab=master_p}
N 2210 -340 2210 -230 {lab=master_p}
C {lab_wire.sym} 2320 -340 0 0 {name=l20 lab=master_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=M7 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -200 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1180 -200 0 0 {name=l22 lab=slave_n}
T {sense pair, takes
the inverted slave} 1300 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1530 -200 0 0 {name=M8 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1550 -200 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1510 -200 0 0 {name=l24 lab=slave_p}
T {sense pair, takes
the inverted slave} 1630 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 -200 0 0 {name=M9 L=0.15 W=3 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1880 -200 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1840 -200 0 0 {name=l26 lab=master_p}
T {cross pair, 3 um holds
at ss, 105 C, low R} 1960 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2190 -200 0 0 {name=M10 L=0.15 W=3 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2210 -200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2170 -200 0 0 {name=l28 lab=master_n}
T {cross pair, 3 um holds
at ss, 105 C, low R} 2290 -250 0 0 0.15 0.15 {}
N 1220 -170 1220 -140 {lab=master_sense}
N 1550 -170 1550 -140 {lab=master_sense}
N 1220 -140 1550 -140 {lab=master_sense}
N 1385 -140 1385 -110 {lab=master_sense}
C {lab_wire.sym} 1300 -140 0 0 {name=l29 lab=master_sense}
N 1880 -170 1880 -140 {lab=master_hold}
N 2210 -170 2210 -140 {lab=master_hold}
N 1880 -140 2210 -140 {lab=master_hold}
N 2045 -140 2045 -110 {lab=master_hold}
C {lab_wire.sym} 1960 -140 0 0 {name=l30 lab=master_hold}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1365 -80 0 0 {name=M5 L=0.15 W=7.56 nf=9 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1385 -80 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1345 -80 0 0 {name=l32 lab=clockp}
T {three diodes,
near class B} 1490 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2025 -80 0 0 {name=M6 L=0.15 W=7.56 nf=9 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2045 -80 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2005 -80 0 0 {name=l34 lab=clockn}
T {three diodes,
near class B} 2150 -100 0 0 0.15 0.15 {}
N 1385 -50 1385 -20 {lab=master_foot}
N 2045 -50 2045 -20 {lab=master_foot}
N 1385 -20 2045 -20 {lab=master_foot}
N 1715 -20 1715 10 {lab=master_foot}
C {lab_wire.sym} 1600 -20 0 0 {name=l35 lab=master_foot}
C {sky130_fd_pr/nfet_01v8.sym} 1695 40 0 0 {name=M4 L=0.15 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1715 40 0 1 {name=l36 lab=vss}
N 1715 70 1715 90 {lab=vss}
C {lab_pin.sym} 1715 90 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1675 40 0 0 {name=l38 lab=en}
T {foot switch, 50 mV
at full current} 1820 20 0 0 0.15 0.15 {}
N 2400 -300 2400 -270 {lab=master_n}
C {capa.sym} 2400 -240 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 2400 -210 0 1 {name=l39 lab=vss}
N 2480 -340 2480 -310 {lab=master_p}
C {capa.sym} 2480 -280 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 2480 -250 0 1 {name=l40 lab=vss}
T {wire load
estimates} 2400 -180 0 0 0.15 0.15 {}
N 2620 -340 2620 -230 {lab=master_p}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=M18 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -200 0 1 {name=l41 lab=vss}
N 2620 -170 2620 -150 {lab=vss}
C {lab_pin.sym} 2620 -150 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2580 -200 0 0 {name=l43 lab=disable}
T {weak, starts the
master at 0 on release} 2600 -110 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po.sym} 2920 -400 0 0 {name=R6 W=0.69 L=3.2 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2920 -430 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 2900 -400 0 0 {name=l45 lab=vss}
T {2.0 kOhm, 0.5 V
swing at 4.8 GHz} 3000 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3250 -440 0 0 {name=R5 W=0.69 L=3.2 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3250 -470 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 3230 -440 0 0 {name=l47 lab=vss}
T {2.0 kOhm, 0.5 V
swing at 4.8 GHz} 3330 -460 0 0 0.15 0.15 {}
N 2920 -370 2920 -300 {lab=slave_n}
N 2920 -300 2920 -230 {lab=slave_n}
N 2920 -300 4100 -300 {lab=slave_n}
N 3580 -300 3580 -230 {lab=slave_n}
C {lab_wire.sym} 3460 -300 0 0 {name=l48 lab=slave_n}
N 3250 -410 3250 -340 {lab=slave_p}
N 3250 -340 3250 -230 {lab=slave_p}
N 3250 -340 4320 -340 {lab=slave_p}
N 3910 -340 3910 -230 {lab=slave_p}
C {lab_wire.sym} 4020 -340 0 0 {name=l49 lab=slave_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -200 0 0 {name=M14 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 -200 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2880 -200 0 0 {name=l51 lab=master_p}
T {sense pair} 3000 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3230 -200 0 0 {name=M15 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3250 -200 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 3210 -200 0 0 {name=l53 lab=master_n}
T {sense pair} 3330 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3560 -200 0 0 {name=M16 L=0.15 W=3 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 -200 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 3540 -200 0 0 {name=l55 lab=slave_p}
T {cross pair, 3 um holds
at ss, 105 C, low R} 3660 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3890 -200 0 0 {name=M17 L=0.15 W=3 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3910 -200 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 3870 -200 0 0 {name=l57 lab=slave_n}
T {cross pair, 3 um holds
at ss, 105 C, low R} 3990 -250 0 0 0.15 0.15 {}
N 2920 -170 2920 -140 {lab=slave_sense}
N 3250 -170 3250 -140 {lab=slave_sense}
N 2920 -140 3250 -140 {lab=slave_sense}
N 3085 -140 3085 -110 {lab=slave_sense}
C {lab_wire.sym} 3000 -140 0 0 {name=l58 lab=slave_sense}
N 3580 -170 3580 -140 {lab=slave_hold}
N 3910 -170 3910 -140 {lab=slave_hold}
N 3580 -140 3910 -140 {lab=slave_hold}
N 3745 -140 3745 -110 {lab=slave_hold}
C {lab_wire.sym} 3660 -140 0 0 {name=l59 lab=slave_hold}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3065 -80 0 0 {name=M12 L=0.15 W=7.56 nf=9 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3085 -80 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 3045 -80 0 0 {name=l61 lab=clockn}
T {three diodes,
near class B} 3190 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3725 -80 0 0 {name=M13 L=0.15 W=7.56 nf=9 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3745 -80 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 3705 -80 0 0 {name=l63 lab=clockp}
T {three diodes,
near class B} 3850 -100 0 0 0.15 0.15 {}
N 3085 -50 3085 -20 {lab=slave_foot}
N 3745 -50 3745 -20 {lab=slave_foot}
N 3085 -20 3745 -20 {lab=slave_foot}
N 3415 -20 3415 10 {lab=slave_foot}
C {lab_wire.sym} 3300 -20 0 0 {name=l64 lab=slave_foot}
C {sky130_fd_pr/nfet_01v8.sym} 3395 40 0 0 {name=M11 L=0.15 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3415 40 0 1 {name=l65 lab=vss}
N 3415 70 3415 90 {lab=vss}
C {lab_pin.sym} 3415 90 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 3375 40 0 0 {name=l67 lab=en}
T {foot switch, 50 mV
at full current} 3520 20 0 0 0.15 0.15 {}
N 4100 -300 4100 -270 {lab=slave_n}
C {capa.sym} 4100 -240 0 0 {name=C9 m=1 value=2f}
C {lab_pin.sym} 4100 -210 0 1 {name=l68 lab=vss}
N 4180 -340 4180 -310 {lab=slave_p}
C {capa.sym} 4180 -280 0 0 {name=C8 m=1 value=2f}
C {lab_pin.sym} 4180 -250 0 1 {name=l69 lab=vss}
T {wire load
estimates} 4100 -180 0 0 0.15 0.15 {}
N 4320 -340 4320 -230 {lab=slave_p}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -200 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -200 0 1 {name=l70 lab=vss}
N 4320 -170 4320 -150 {lab=vss}
C {lab_pin.sym} 4320 -150 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 4280 -200 0 0 {name=l72 lab=disable}
T {weak, starts the
slave at 0 on release} 4300 -110 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 -270 0 0 {name=C11 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4600 -300 0 1 {name=l73 lab=slave_n}
T {50 fF, ten times
the inverter's gate} 4620 -350 0 0 0.15 0.15 {}
N 4600 -240 4600 -205 {lab=couple}
N 4600 -205 4760 -205 {lab=couple}
N 4760 -205 4840 -205 {lab=couple}
C {lab_wire.sym} 4680 -205 0 0 {name=l74 lab=couple}
N 4840 -280 4880 -280 {lab=couple}
N 4840 -280 4840 -205 {lab=couple}
N 4840 -205 4840 -130 {lab=couple}
N 4840 -130 4880 -130 {lab=couple}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -420 0 0 {name=M20 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
N 4920 -470 4920 -450 {lab=vdd}
C {lab_pin.sym} 4920 -470 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 4920 -420 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 4880 -420 0 0 {name=l77 lab=disable}
T {cuts the converter
in reset} 4960 -460 0 0 0.15 0.15 {}
N 4920 -390 4920 -340 {lab=header}
N 4920 -340 4920 -310 {lab=header}
C {lab_wire.sym} 4920 -350 0 1 {name=l78 lab=header}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -280 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 -280 0 1 {name=l79 lab=vdd}
T {2:1 with the NMOS,
trips near mid-rail} 4960 -300 0 0 0.15 0.15 {}
N 4920 -250 4920 -205 {lab=convert}
N 4920 -205 4920 -160 {lab=convert}
N 4920 -205 5000 -205 {lab=convert}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -130 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 -130 0 1 {name=l80 lab=vss}
N 4920 -100 4920 -80 {lab=vss}
C {lab_pin.sym} 4920 -80 0 1 {name=l81 lab=vss}
T {self-biased inverter,
follows its own trip point} 4960 -130 0 0 0.15 0.15 {}
N 4760 -205 4760 -180 {lab=couple}
C {sky130_fd_pr/res_xhigh_po.sym} 4760 -150 0 0 {name=R7 W=0.35 L=10 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 4740 -150 0 0 {name=l82 lab=vss}
T {73 kOhm, high-pass
far below 2.2 GHz} 4560 -100 0 0 0.15 0.15 {}
N 4760 -120 4760 40 {lab=convert}
N 4760 40 5000 40 {lab=convert}
N 5000 40 5000 -205 {lab=convert}
N 5000 -205 5200 -205 {lab=convert}
C {lab_wire.sym} 5100 -205 0 0 {name=l83 lab=convert}
N 5200 -205 5200 -160 {lab=convert}
C {sky130_fd_pr/nfet_01v8.sym} 5180 -130 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5200 -130 0 1 {name=l84 lab=vss}
N 5200 -100 5200 -80 {lab=vss}
C {lab_pin.sym} 5200 -80 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 5160 -130 0 0 {name=l86 lab=disable}
T {holds out low
in reset} 5220 -60 0 0 0.15 0.15 {}
N 5200 -205 5640 -205 {lab=convert}

C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 290 0 0 {name=C12 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4600 260 0 1 {name=l87 lab=slave_p}
T {as the coupling cap,
balances the slave} 4620 210 0 0 0.15 0.15 {}
N 4600 320 4600 355 {lab=dummy}
N 4600 355 4760 355 {lab=dummy}
N 4760 355 4840 355 {lab=dummy}
C {lab_wire.sym} 4680 355 0 0 {name=l88 lab=dummy}
N 4840 280 4880 280 {lab=dummy}
N 4840 280 4840 355 {lab=dummy}
N 4840 355 4840 430 {lab=dummy}
N 4840 430 4880 430 {lab=dummy}
C {sky130_fd_pr/pfet_01v8.sym} 4900 280 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 4920 230 4920 250 {lab=header}
C {lab_pin.sym} 4920 230 0 1 {name=l89 lab=header}
C {lab_pin.sym} 4920 280 0 1 {name=l90 lab=vdd}
T {replica of the
converter inverter} 4960 260 0 0 0.15 0.15 {}
N 4920 310 4920 355 {lab=dummy_out}
N 4920 355 4920 400 {lab=dummy_out}
N 4920 355 5000 355 {lab=dummy_out}
C {sky130_fd_pr/nfet_01v8.sym} 4900 430 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 430 0 1 {name=l91 lab=vss}
N 4920 460 4920 480 {lab=vss}
C {lab_pin.sym} 4920 480 0 1 {name=l92 lab=vss}
T {replica of the
converter inverter} 4960 430 0 0 0.15 0.15 {}
N 4760 355 4760 380 {lab=dummy}
C {sky130_fd_pr/res_xhigh_po.sym} 4760 410 0 0 {name=R8 W=0.35 L=10 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 4740 410 0 0 {name=l93 lab=vss}
T {as the feedback
resistor} 4560 460 0 0 0.15 0.15 {}
N 4760 440 4760 540 {lab=dummy_out}
N 4760 540 5000 540 {lab=dummy_out}
N 5000 540 5000 355 {lab=dummy_out}
C {lab_wire.sym} 4880 540 0 0 {name=l94 lab=dummy_out}

N 5640 -280 5660 -280 {lab=convert}
N 5640 -280 5640 -205 {lab=convert}
N 5640 -205 5640 -130 {lab=convert}
N 5640 -130 5660 -130 {lab=convert}
C {sky130_fd_pr/pfet_01v8.sym} 5680 -280 0 0 {name=M31 L=0.15 W=3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
N 5700 -330 5700 -310 {lab=vdd}
C {lab_pin.sym} 5700 -330 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 5700 -280 0 1 {name=l107 lab=vdd}
T {restores the rails,
2:1 as the converter} 5740 -320 0 0 0.15 0.15 {}
N 5700 -250 5700 -205 {lab=restore}
N 5700 -205 5700 -160 {lab=restore}
N 5700 -205 5940 -205 {lab=restore}
C {lab_wire.sym} 5820 -205 0 0 {name=l108 lab=restore}
C {sky130_fd_pr/nfet_01v8.sym} 5680 -130 0 0 {name=M32 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 -130 0 1 {name=l109 lab=vss}
N 5700 -100 5700 -80 {lab=vss}
C {lab_pin.sym} 5700 -80 0 1 {name=l110 lab=vss}
T {restores the rails} 5740 -110 0 0 0.15 0.15 {}
N 5940 -280 5960 -280 {lab=restore}
N 5940 -280 5940 -205 {lab=restore}
N 5940 -205 5940 -130 {lab=restore}
N 5940 -130 5960 -130 {lab=restore}
C {sky130_fd_pr/pfet_01v8.sym} 5980 -280 0 0 {name=M33 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
N 6000 -330 6000 -310 {lab=vdd}
C {lab_pin.sym} 6000 -330 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 6000 -280 0 1 {name=l112 lab=vdd}
T {drives the first
TSPC clock} 6040 -320 0 0 0.15 0.15 {}
N 6000 -250 6000 -205 {lab=out}
N 6000 -205 6000 -160 {lab=out}
N 6000 -205 6200 -205 {lab=out}
N 6200 -205 6340 -205 {lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 5980 -130 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6000 -130 0 1 {name=l113 lab=vss}
N 6000 -100 6000 -80 {lab=vss}
C {lab_pin.sym} 6000 -80 0 1 {name=l114 lab=vss}
T {drives the first
TSPC clock} 6040 -110 0 0 0.15 0.15 {}
C {capa.sym} 6200 -175 0 0 {name=C10 m=1 value=3f}
C {lab_pin.sym} 6200 -145 0 1 {name=l115 lab=vss}
T {wire load estimate} 6180 -110 0 0 0.15 0.15 {}

T {output bleeders} 2160 150 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 240 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2220 190 2220 210 {lab=master_p}
C {lab_pin.sym} 2220 190 0 1 {name=l116 lab=master_p}
C {lab_pin.sym} 2220 240 0 1 {name=l117 lab=vss}
N 2220 270 2220 290 {lab=vss}
C {lab_pin.sym} 2220 290 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2180 240 0 0 {name=l119 lab=ibias}
T {17 uA, holds the output
below 1.95 V at ff} 2320 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 240 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2520 190 2520 210 {lab=master_n}
C {lab_pin.sym} 2520 190 0 1 {name=l120 lab=master_n}
C {lab_pin.sym} 2520 240 0 1 {name=l121 lab=vss}
N 2520 270 2520 290 {lab=vss}
C {lab_pin.sym} 2520 290 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2480 240 0 0 {name=l123 lab=ibias}
T {17 uA, holds the output
below 1.95 V at ff} 2620 220 0 0 0.15 0.15 {}

T {output bleeders} 3860 150 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 240 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3920 190 3920 210 {lab=slave_p}
C {lab_pin.sym} 3920 190 0 1 {name=l124 lab=slave_p}
C {lab_pin.sym} 3920 240 0 1 {name=l125 lab=vss}
N 3920 270 3920 290 {lab=vss}
C {lab_pin.sym} 3920 290 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 3880 240 0 0 {name=l127 lab=ibias}
T {17 uA, holds the output
below 1.95 V at ff} 4020 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 240 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 4220 190 4220 210 {lab=slave_n}
C {lab_pin.sym} 4220 190 0 1 {name=l128 lab=slave_n}
C {lab_pin.sym} 4220 240 0 1 {name=l129 lab=vss}
N 4220 270 4220 290 {lab=vss}
C {lab_pin.sym} 4220 290 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 4180 240 0 0 {name=l131 lab=ibias}
T {17 uA, holds the output
below 1.95 V at ff} 4320 220 0 0 0.15 0.15 {}
