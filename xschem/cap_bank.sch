v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -340 -640 2560 -640 {}
L 4 -340 -570 2560 -570 {}
P 4 5 -160 -500 -160 60 140 60 140 -500 -160 -500 {dash=4}
P 4 5 160 -500 160 60 600 60 600 -500 160 -500 {dash=4}
P 4 5 640 -500 640 60 1080 60 1080 -500 640 -500 {dash=4}
P 4 5 1120 -500 1120 60 1560 60 1560 -500 1120 -500 {dash=4}
P 4 5 1600 -500 1600 60 2040 60 2040 -500 1600 -500 {dash=4}
P 4 5 2080 -500 2080 60 2520 60 2520 -500 2080 -500 {dash=4}
T {cap_bank.sch    five-bit switched MIM band bank of one tank} -320 -625 0 0 0.5 0.5 {}
T {fixed} -150 -490 0 0 0.3 0.3 {}
T {bit 0} 170 -490 0 0 0.3 0.3 {}
T {bit 1} 650 -490 0 0 0.3 0.3 {}
T {bit 2} 1130 -490 0 0 0.3 0.3 {}
T {bit 3} 1610 -490 0 0 0.3 0.3 {}
T {bit 4} 2090 -490 0 0 0.3 0.3 {}
T {24 fF, sets the top band with the
coil and the drawn cells' wiring} 20 -220 0 0 0.2 0.2 {}
N -100 -400 2240 -400 {lab=outp}
N -100 0 2240 0 {lab=outn}
C {iopin.sym} -100 -400 0 1 {name=p0 lab=outp}
C {iopin.sym} -100 0 0 1 {name=p1 lab=outn}
C {ipin.sym} -300 -300 0 0 {name=p2 lab=b4}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=b3}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=b2}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=b1}
C {ipin.sym} -300 -140 0 0 {name=p6 lab=b0}
C {iopin.sym} -300 -80 0 1 {name=p7 lab=vss}
N 0 -400 0 -230 {lab=outp}
N 0 -170 0 0 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CF model=cap_mim_m3_1 spiceprefix=X W=3.3 L=3.3 MF=1}
T {12.5 fF unit, band step near 29 MHz} 170 -460 0 0 0.2 0.2 {}
T {Each bit repeats the bit 0 slice of two MIMs, switch and pull-downs,
so the steps keep their ratio at both cap corners (the MIM edge
shift moves a lone 2.35 um cap 6% more than a 9.85 um one).} 170 -560 0 0 0.2 0.2 {}
T {100 kOhm, holds x0p at
the tank level when off} 340 -370 0 0 0.2 0.2 {}
T {switch Q near 30} 170 -250 0 0 0.2 0.2 {}
T {grounds the switch
when on} 420 -300 0 0 0.2 0.2 {}
T {grounds the switch
when on} 420 -130 0 0 0.2 0.2 {}
T {100 kOhm, holds x0n at
the tank level when off} 340 -60 0 0 0.2 0.2 {}
T {12.5 fF} 170 20 0 0 0.2 0.2 {}
N 240 -400 240 -360 {lab=outp}
N 320 -400 320 -360 {lab=outp}
N 240 -300 320 -300 {lab=x0p}
N 320 -300 420 -300 {lab=x0p}
N 240 -300 240 -230 {lab=x0p}
N 420 -300 420 -290 {lab=x0p}
N 240 -170 240 -100 {lab=x0n}
N 240 -100 320 -100 {lab=x0n}
N 320 -100 420 -100 {lab=x0n}
N 420 -110 420 -100 {lab=x0n}
N 240 -40 240 0 {lab=outn}
N 320 -40 320 0 {lab=outn}
N 280 -200 380 -200 {lab=b0}
N 380 -260 380 -140 {lab=b0}
N 420 -230 420 -170 {lab=vss}
N 420 -200 460 -200 {lab=vss}
N 420 -260 460 -260 {lab=vss}
N 420 -140 460 -140 {lab=vss}
N 200 -200 240 -200 {lab=vss}
N 340 -330 360 -330 {lab=vss}
N 340 -70 360 -70 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -330 0 0 {name=C0P model=cap_mim_m3_1 spiceprefix=X W=2.35 L=2.35 MF=1}
C {sky130_fd_pr/res_xhigh_po.sym} 320 -330 0 1 {name=R0P model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {sky130_fd_pr/nfet_01v8.sym} 260 -200 0 1 {name=S0 model=nfet_01v8 spiceprefix=X W=3 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 0 {name=D0P model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 2 1 {name=D0N model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -70 2 0 {name=C0N model=cap_mim_m3_1 spiceprefix=X W=2.35 L=2.35 MF=1}
C {sky130_fd_pr/res_xhigh_po.sym} 320 -70 2 0 {name=R0N model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_wire.sym} 330 -200 0 0 {name=l10 sig_type=std_logic lab=b0}
C {lab_pin.sym} 460 -200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 460 -260 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 460 -140 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 200 -200 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 360 -330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 360 -70 0 1 {name=l16 lab=vss}
C {lab_wire.sym} 280 -300 0 0 {name=l17 sig_type=std_logic lab=x0p}
C {lab_wire.sym} 280 -100 0 0 {name=l18 sig_type=std_logic lab=x0n}
T {25 fF, two units} 650 -460 0 0 0.2 0.2 {}
T {100 kOhm bias} 820 -370 0 0 0.2 0.2 {}
T {twice bit 0} 650 -250 0 0 0.2 0.2 {}
T {grounds the switch
when on} 900 -300 0 0 0.2 0.2 {}
T {grounds the switch
when on} 900 -130 0 0 0.2 0.2 {}
T {100 kOhm bias} 820 -60 0 0 0.2 0.2 {}
T {25 fF} 650 20 0 0 0.2 0.2 {}
N 720 -400 720 -360 {lab=outp}
N 800 -400 800 -360 {lab=outp}
N 720 -300 800 -300 {lab=x1p}
N 800 -300 900 -300 {lab=x1p}
N 720 -300 720 -230 {lab=x1p}
N 900 -300 900 -290 {lab=x1p}
N 720 -170 720 -100 {lab=x1n}
N 720 -100 800 -100 {lab=x1n}
N 800 -100 900 -100 {lab=x1n}
N 900 -110 900 -100 {lab=x1n}
N 720 -40 720 0 {lab=outn}
N 800 -40 800 0 {lab=outn}
N 760 -200 860 -200 {lab=b1}
N 860 -260 860 -140 {lab=b1}
N 900 -230 900 -170 {lab=vss}
N 900 -200 940 -200 {lab=vss}
N 900 -260 940 -260 {lab=vss}
N 900 -140 940 -140 {lab=vss}
N 680 -200 720 -200 {lab=vss}
N 820 -330 840 -330 {lab=vss}
N 820 -70 840 -70 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -330 0 0 {name=C1P model=cap_mim_m3_1 spiceprefix=X W=2.35 L=2.35 MF=2}
C {sky130_fd_pr/res_xhigh_po.sym} 800 -330 0 1 {name=R1P model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {sky130_fd_pr/nfet_01v8.sym} 740 -200 0 1 {name=S1 model=nfet_01v8 spiceprefix=X W=3 L=0.15 nf=1 mult=2}
C {sky130_fd_pr/nfet_01v8.sym} 880 -260 0 0 {name=D1P model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 mult=2}
C {sky130_fd_pr/nfet_01v8.sym} 880 -140 2 1 {name=D1N model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 mult=2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -70 2 0 {name=C1N model=cap_mim_m3_1 spiceprefix=X W=2.35 L=2.35 MF=2}
C {sky130_fd_pr/res_xhigh_po.sym} 800 -70 2 0 {name=R1N model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_wire.sym} 810 -200 0 0 {name=l20 sig_type=std_logic lab=b1}
C {lab_pin.sym} 940 -200 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 940 -260 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 940 -140 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 680 -200 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 840 -330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 840 -70 0 1 {name=l26 lab=vss}
C {lab_wire.sym} 760 -300 0 0 {name=l27 sig_type=std_logic lab=x1p}
C {lab_wire.sym} 760 -100 0 0 {name=l28 sig_type=std_logic lab=x1n}
T {50 fF, four units} 1130 -460 0 0 0.2 0.2 {}
T {100 kOhm bias} 1300 -370 0 0 0.2 0.2 {}
T {four times bit 0} 1130 -250 0 0 0.2 0.2 {}
T {grounds the switch
when on} 1380 -300 0 0 0.2 0.2 {}
T {grounds the switch
when on} 1380 -130 0 0 0.2 0.2 {}
T {100 kOhm bias} 1300 -60 0 0 0.2 0.2 {}
T {50 fF} 1130 20 0 0 0.2 0.2 {}
N 1200 -400 1200 -360 {lab=outp}
N 1280 -400 1280 -360 {lab=outp}
N 1200 -300 1280 -300 {lab=x2p}
N 1280 -300 1380 -300 {lab=x2p}
N 1200 -300 1200 -230 {lab=x2p}
N 1380 -300 1380 -290 {lab=x2p}
N 1200 -170 1200 -100 {lab=x2n}
N 1200 -100 1280 -100 {lab=x2n}
N 1280 -100 1380 -100 {lab=x2n}
N 1380 -110 1380 -100 {lab=x2n}
N 1200 -40 1200 0 {lab=outn}
N 1280 -40 1280 0 {lab=outn}
N 1240 -200 1340 -200 {lab=b2}
N 1340 -260 1340 -140 {lab=b2}
N 1380 -230 1380 -170 {lab=vss}
N 1380 -200 1420 -200 {lab=vss}
N 1380 -260 1420 -260 {lab=vss}
N 1380 -140 1420 -140 {lab=vss}
N 1160 -200 1200 -200 {lab=vss}
N 1300 -330 1320 -330 {lab=vss}
N 1300 -70 1320 -70 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -330 0 0 {name=C2P model=cap_mim_m3_1 spiceprefix=X W=2.35 L=2.35 MF=4}
C {sky130_fd_pr/res_xhigh_po.sym} 1280 -330 0 1 {name=R2P model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -200 0 1 {name=S2 model=nfet_01v8 spiceprefix=X W=3 L=0.15 nf=1 mult=4}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -260 0 0 {name=D2P model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 mult=4}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -140 2 1 {name=D2N model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 mult=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -70 2 0 {name=C2N model=cap_mim_m3_1 spiceprefix=X W=2.35 L=2.35 MF=4}
C {sky130_fd_pr/res_xhigh_po.sym} 1280 -70 2 0 {name=R2N model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_wire.sym} 1290 -200 0 0 {name=l30 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1420 -200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1420 -260 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1420 -140 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1160 -200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1320 -330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1320 -70 0 1 {name=l36 lab=vss}
C {lab_wire.sym} 1240 -300 0 0 {name=l37 sig_type=std_logic lab=x2p}
C {lab_wire.sym} 1240 -100 0 0 {name=l38 sig_type=std_logic lab=x2n}
T {100 fF, eight units} 1610 -460 0 0 0.2 0.2 {}
T {100 kOhm bias} 1780 -370 0 0 0.2 0.2 {}
T {eight times bit 0} 1610 -250 0 0 0.2 0.2 {}
T {grounds the switch
when on} 1860 -300 0 0 0.2 0.2 {}
T {grounds the switch
when on} 1860 -130 0 0 0.2 0.2 {}
T {100 kOhm bias} 1780 -60 0 0 0.2 0.2 {}
T {100 fF} 1610 20 0 0 0.2 0.2 {}
N 1680 -400 1680 -360 {lab=outp}
N 1760 -400 1760 -360 {lab=outp}
N 1680 -300 1760 -300 {lab=x3p}
N 1760 -300 1860 -300 {lab=x3p}
N 1680 -300 1680 -230 {lab=x3p}
N 1860 -300 1860 -290 {lab=x3p}
N 1680 -170 1680 -100 {lab=x3n}
N 1680 -100 1760 -100 {lab=x3n}
N 1760 -100 1860 -100 {lab=x3n}
N 1860 -110 1860 -100 {lab=x3n}
N 1680 -40 1680 0 {lab=outn}
N 1760 -40 1760 0 {lab=outn}
N 1720 -200 1820 -200 {lab=b3}
N 1820 -260 1820 -140 {lab=b3}
N 1860 -230 1860 -170 {lab=vss}
N 1860 -200 1900 -200 {lab=vss}
N 1860 -260 1900 -260 {lab=vss}
N 1860 -140 1900 -140 {lab=vss}
N 1640 -200 1680 -200 {lab=vss}
N 1780 -330 1800 -330 {lab=vss}
N 1780 -70 1800 -70 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -330 0 0 {name=C3P model=cap_mim_m3_1 spiceprefix=X W=2.35 L=2.35 MF=8}
C {sky130_fd_pr/res_xhigh_po.sym} 1760 -330 0 1 {name=R3P model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 1 {name=S3 model=nfet_01v8 spiceprefix=X W=3 L=0.15 nf=1 mult=8}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -260 0 0 {name=D3P model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 mult=8}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -140 2 1 {name=D3N model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 mult=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -70 2 0 {name=C3N model=cap_mim_m3_1 spiceprefix=X W=2.35 L=2.35 MF=8}
C {sky130_fd_pr/res_xhigh_po.sym} 1760 -70 2 0 {name=R3N model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_wire.sym} 1770 -200 0 0 {name=l40 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1900 -200 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1900 -260 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1900 -140 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1640 -200 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1800 -330 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1800 -70 0 1 {name=l46 lab=vss}
C {lab_wire.sym} 1720 -300 0 0 {name=l47 sig_type=std_logic lab=x3p}
C {lab_wire.sym} 1720 -100 0 0 {name=l48 sig_type=std_logic lab=x3n}
T {200 fF, sixteen units} 2090 -460 0 0 0.2 0.2 {}
T {100 kOhm bias} 2260 -370 0 0 0.2 0.2 {}
T {sixteen times bit 0} 2090 -250 0 0 0.2 0.2 {}
T {grounds the switch
when on} 2340 -300 0 0 0.2 0.2 {}
T {grounds the switch
when on} 2340 -130 0 0 0.2 0.2 {}
T {100 kOhm bias} 2260 -60 0 0 0.2 0.2 {}
T {200 fF} 2090 20 0 0 0.2 0.2 {}
N 2160 -400 2160 -360 {lab=outp}
N 2240 -400 2240 -360 {lab=outp}
N 2160 -300 2240 -300 {lab=x4p}
N 2240 -300 2340 -300 {lab=x4p}
N 2160 -300 2160 -230 {lab=x4p}
N 2340 -300 2340 -290 {lab=x4p}
N 2160 -170 2160 -100 {lab=x4n}
N 2160 -100 2240 -100 {lab=x4n}
N 2240 -100 2340 -100 {lab=x4n}
N 2340 -110 2340 -100 {lab=x4n}
N 2160 -40 2160 0 {lab=outn}
N 2240 -40 2240 0 {lab=outn}
N 2200 -200 2300 -200 {lab=b4}
N 2300 -260 2300 -140 {lab=b4}
N 2340 -230 2340 -170 {lab=vss}
N 2340 -200 2380 -200 {lab=vss}
N 2340 -260 2380 -260 {lab=vss}
N 2340 -140 2380 -140 {lab=vss}
N 2120 -200 2160 -200 {lab=vss}
N 2260 -330 2280 -330 {lab=vss}
N 2260 -70 2280 -70 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -330 0 0 {name=C4P model=cap_mim_m3_1 spiceprefix=X W=2.35 L=2.35 MF=16}
C {sky130_fd_pr/res_xhigh_po.sym} 2240 -330 0 1 {name=R4P model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -200 0 1 {name=S4 model=nfet_01v8 spiceprefix=X W=3 L=0.15 nf=1 mult=16}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -260 0 0 {name=D4P model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 mult=16}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -140 2 1 {name=D4N model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 mult=16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -70 2 0 {name=C4N model=cap_mim_m3_1 spiceprefix=X W=2.35 L=2.35 MF=16}
C {sky130_fd_pr/res_xhigh_po.sym} 2240 -70 2 0 {name=R4N model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_wire.sym} 2250 -200 0 0 {name=l50 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2380 -200 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2380 -260 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 2380 -140 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2120 -200 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 2280 -330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2280 -70 0 1 {name=l56 lab=vss}
C {lab_wire.sym} 2200 -300 0 0 {name=l57 sig_type=std_logic lab=x4p}
C {lab_wire.sym} 2200 -100 0 0 {name=l58 sig_type=std_logic lab=x4n}
