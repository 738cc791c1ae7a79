v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -780 -660 2760 -660 {}
L 4 -780 -590 2760 -590 {}
T {tune_bias.sch    varactor taps, park tap and pump reference} -760 -645 0 0 0.5 0.5 {}
P 4 5 -780 -520 -780 -100 -520 -100 -520 -520 -780 -520 {dash=4}
T {ports} -770 -510 0 0 0.3 0.3 {}
C {iopin.sym} -700 -460 0 1 {name=p0 lab=vdd}
C {iopin.sym} -700 -420 0 1 {name=p1 lab=vss}
C {ipin.sym} -700 -380 0 0 {name=p2 lab=en}
C {opin.sym} -700 -340 0 0 {name=p3 lab=tap3}
C {opin.sym} -700 -300 0 0 {name=p4 lab=tap2}
C {opin.sym} -700 -260 0 0 {name=p5 lab=tap1}
C {opin.sym} -700 -220 0 0 {name=p6 lab=tap0}
C {opin.sym} -700 -180 0 0 {name=p7 lab=park}
C {opin.sym} -700 -140 0 0 {name=p8 lab=vref}

P 4 5 0 -520 0 80 700 80 700 -520 0 -520 {dash=4}
T {bandgap core, Banba type} 10 -510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=MA model=pfet_01v8_lvt spiceprefix=X W=16 L=2 nf=4}
C {lab_pin.sym} 120 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -400 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l3 lab=pg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MB model=pfet_01v8_lvt spiceprefix=X W=16 L=2 nf=4}
C {lab_pin.sym} 420 -430 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=pg}
T {4.5 uA a branch, wide and
2 um long so that every
mirror runs at a low Vds} 150 -490 0 0 0.2 0.2 {}
N 120 -370 120 -290 {lab=na}
N 120 -290 120 -210 {lab=na}
N 120 -290 220 -290 {lab=na}
N 220 -290 220 -210 {lab=na}
C {lab_wire.sym} 170 -290 0 0 {name=l7 sig_type=std_logic lab=na}
C {sky130_fd_pr/pnp_05v5.sym} 100 -180 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
N 80 -180 80 -150 {lab=vss}
N 80 -150 120 -150 {lab=vss}
C {lab_pin.sym} 120 -150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 220 -180 0 0 {name=R2A model=res_xhigh_po spiceprefix=X W=0.35 L=38.4}
C {lab_pin.sym} 220 -150 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 200 -180 0 0 {name=l10 lab=vss}
T {283 kOhm, ten times R1,
carries Veb/R2 so the
branch current holds
against temperature} 240 -250 0 0 0.2 0.2 {}
N 420 -370 420 -290 {lab=nb}
N 420 -290 420 -270 {lab=nb}
N 420 -290 620 -290 {lab=nb}
N 620 -290 620 -210 {lab=nb}
C {lab_wire.sym} 560 -290 0 0 {name=l11 sig_type=std_logic lab=nb}
C {sky130_fd_pr/res_xhigh_po.sym} 420 -240 0 0 {name=R1 model=res_xhigh_po spiceprefix=X W=0.35 L=3.62}
C {lab_pin.sym} 400 -240 0 0 {name=l12 lab=vss}
T {27 kOhm takes the 54 mV
of dVbe at 2 uA} 440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 620 -180 0 0 {name=R2B model=res_xhigh_po spiceprefix=X W=0.35 L=38.4}
C {lab_pin.sym} 620 -150 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 600 -180 0 0 {name=l14 lab=vss}
N 420 -210 420 -60 {lab=ne}
N 420 -60 510 -60 {lab=ne}
N 510 -60 600 -60 {lab=ne}
N 600 -60 690 -60 {lab=ne}
C {lab_wire.sym} 460 -60 0 0 {name=l15 sig_type=std_logic lab=ne}
C {sky130_fd_pr/pnp_05v5.sym} 400 0 0 0 {name=Q2A model=pnp_05v5_W3p40L3p40 spiceprefix=X}
N 420 -30 420 -60 {lab=ne}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 490 0 0 0 {name=Q2B model=pnp_05v5_W3p40L3p40 spiceprefix=X}
N 510 -30 510 -60 {lab=ne}
C {lab_pin.sym} 470 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 510 30 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 580 0 0 0 {name=Q2C model=pnp_05v5_W3p40L3p40 spiceprefix=X}
N 600 -30 600 -60 {lab=ne}
C {lab_pin.sym} 560 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 600 30 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 670 0 0 0 {name=Q2D model=pnp_05v5_W3p40L3p40 spiceprefix=X}
N 690 -30 690 -60 {lab=ne}
C {lab_pin.sym} 650 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 690 30 0 1 {name=l23 lab=vss}
N 690 -60 780 -60 {lab=ne}
N 780 -60 870 -60 {lab=ne}
N 870 -60 960 -60 {lab=ne}
N 960 -60 1050 -60 {lab=ne}
C {sky130_fd_pr/pnp_05v5.sym} 760 0 0 0 {name=Q2E model=pnp_05v5_W3p40L3p40 spiceprefix=X}
N 780 -30 780 -60 {lab=ne}
C {lab_pin.sym} 740 0 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 780 30 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 850 0 0 0 {name=Q2F model=pnp_05v5_W3p40L3p40 spiceprefix=X}
N 870 -30 870 -60 {lab=ne}
C {lab_pin.sym} 830 0 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 870 30 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 940 0 0 0 {name=Q2G model=pnp_05v5_W3p40L3p40 spiceprefix=X}
N 960 -30 960 -60 {lab=ne}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 960 30 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1030 0 0 0 {name=Q2H model=pnp_05v5_W3p40L3p40 spiceprefix=X}
N 1050 -30 1050 -60 {lab=ne}
C {lab_pin.sym} 1010 0 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1050 30 0 1 {name=l31 lab=vss}
T {Q1 alone against eight alike} 480 45 0 0 0.2 0.2 {}

P 4 5 760 -520 760 -100 1440 -100 1440 -520 760 -520 {dash=4}
T {amplifier} 770 -510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=MP1 model=pfet_01v8_lvt spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 920 -430 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 920 -400 0 1 {name=l41 lab=vdd}
N 880 -400 860 -400 {lab=d1}
N 860 -400 860 -340 {lab=d1}
N 860 -340 920 -340 {lab=d1}
N 920 -370 920 -340 {lab=d1}
N 920 -340 920 -300 {lab=d1}
C {lab_wire.sym} 890 -340 0 0 {name=l42 sig_type=std_logic lab=d1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=MP2 model=pfet_01v8_lvt spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 1120 -430 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1120 -400 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1080 -400 0 0 {name=l45 lab=d1}
N 1120 -370 1120 -300 {lab=pg}
N 1120 -300 1160 -300 {lab=pg}
C {lab_pin.sym} 1160 -300 0 1 {name=l46 lab=pg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -270 0 0 {name=MI1 model=nfet_01v8_lvt spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 880 -270 0 0 {name=l47 lab=nb}
C {lab_pin.sym} 920 -270 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -270 0 0 {name=MI2 model=nfet_01v8_lvt spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1080 -270 0 0 {name=l49 lab=na}
C {lab_pin.sym} 1120 -270 0 1 {name=l50 lab=vss}
T {LVT pair takes inputs
near 0.55 V when hot, nb
on the mirror's diode side} 780 -210 0 0 0.2 0.2 {}
N 920 -240 920 -220 {lab=tail}
N 920 -220 1020 -220 {lab=tail}
N 1020 -220 1120 -220 {lab=tail}
N 1120 -220 1120 -240 {lab=tail}
N 1020 -220 1020 -190 {lab=tail}
C {lab_wire.sym} 970 -220 0 0 {name=l62 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=MTL model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 980 -160 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 1020 -160 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1020 -130 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -400 0 0 {name=MN model=pfet_01v8_lvt spiceprefix=X W=16 L=2 nf=4}
C {lab_pin.sym} 1270 -430 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1270 -400 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1230 -400 0 0 {name=l56 lab=pg}
N 1270 -370 1270 -200 {lab=nbias}
N 1270 -200 1270 -190 {lab=nbias}
N 1230 -160 1230 -200 {lab=nbias}
N 1230 -200 1270 -200 {lab=nbias}
C {lab_wire.sym} 1270 -250 0 0 {name=l57 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -160 0 0 {name=MND model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
C {lab_pin.sym} 1270 -160 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1270 -130 0 1 {name=l59 lab=vss}
T {tail follows the core
current, 4.5 uA} 1290 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -300 0 0 {name=CC model=cap_mim_m3_1 spiceprefix=X W=10 L=10 MF=1}
C {lab_pin.sym} 1380 -330 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1380 -270 0 1 {name=l61 lab=pg}
T {0.2 pF, dominant
pole at pg} 1300 -250 0 0 0.2 0.2 {}

P 4 5 0 140 0 620 700 620 700 140 0 140 {dash=4}
T {enable and start-up} 10 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 240 0 0 {name=MINVP model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 120 210 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 120 240 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 80 240 0 0 {name=l72 lab=en}
N 120 270 120 285 {lab=enb}
N 120 285 120 300 {lab=enb}
N 120 285 170 285 {lab=enb}
C {lab_pin.sym} 170 285 0 1 {name=l73 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 100 330 0 0 {name=MINVN model=nfet_01v8 spiceprefix=X W=0.5 L=0.15 nf=1}
C {lab_pin.sym} 80 330 0 0 {name=l74 lab=en}
C {lab_pin.sym} 120 330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 120 360 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=MOFF model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 320 210 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 320 240 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 280 240 0 0 {name=l79 lab=en}
C {lab_pin.sym} 320 270 0 1 {name=l80 lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=MNOF model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 520 210 0 1 {name=l81 lab=nbias}
C {lab_pin.sym} 480 240 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 520 240 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 520 270 0 1 {name=l84 lab=vss}
T {off: mirrors and
tail held off} 360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 420 0 0 {name=MPU model=pfet_01v8 spiceprefix=X W=0.42 L=8 nf=1}
C {lab_pin.sym} 320 390 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 320 420 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 280 420 0 0 {name=l87 lab=enb}
T {8 um long, a weak pull-up} 40 400 0 0 0.2 0.2 {}
N 320 450 320 470 {lab=s}
N 320 470 320 490 {lab=s}
N 320 470 480 470 {lab=s}
N 480 470 480 490 {lab=s}
N 480 470 560 470 {lab=s}
N 560 470 560 520 {lab=s}
N 560 520 580 520 {lab=s}
C {lab_wire.sym} 400 470 0 0 {name=l88 sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 520 0 0 {name=MSD model=nfet_01v8_lvt spiceprefix=X W=2 L=1 nf=1}
C {lab_pin.sym} 280 520 0 0 {name=l89 lab=na}
C {lab_pin.sym} 320 520 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 320 550 0 0 {name=l91 lab=vss}
T {releases the kick once
na passes about 0.4 V} 40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 520 0 0 {name=MSO model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 440 520 0 0 {name=l92 lab=enb}
C {lab_pin.sym} 480 520 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 480 550 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MSU model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 620 490 0 1 {name=l95 lab=pg}
C {lab_pin.sym} 620 520 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 620 550 0 1 {name=l97 lab=vss}
T {kick pulls pg down} 560 580 0 0 0.2 0.2 {}

P 4 5 760 140 760 620 1440 620 1440 140 760 140 {dash=4}
T {pump reference and park tap} 770 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 220 0 0 {name=MR model=pfet_01v8_lvt spiceprefix=X W=16 L=2 nf=4}
C {lab_pin.sym} 920 190 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 920 220 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 880 220 0 0 {name=l102 lab=pg}
N 920 250 920 270 {lab=vrefu}
N 920 270 920 290 {lab=vrefu}
N 920 270 1040 270 {lab=vrefu}
N 1040 270 1040 290 {lab=vrefu}
C {lab_wire.sym} 980 270 0 0 {name=l103 sig_type=std_logic lab=vrefu}
C {sky130_fd_pr/res_xhigh_po.sym} 920 320 0 0 {name=R3 model=res_xhigh_po spiceprefix=X W=0.35 L=13.04}
C {lab_pin.sym} 900 320 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 920 350 0 0 {name=l105 lab=vss}
T {96 kOhm sets 0.450 V,
the type of R1 and R2} 780 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 320 0 0 {name=RFV model=res_xhigh_po spiceprefix=X W=0.35 L=13.6}
C {lab_pin.sym} 1020 320 0 0 {name=l106 lab=vss}
N 1040 350 1040 380 {lab=vref}
N 1040 380 1140 380 {lab=vref}
N 1140 380 1200 380 {lab=vref}
C {lab_pin.sym} 1200 380 0 1 {name=l107 lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 410 0 0 {name=CV model=cap_mim_m3_1 spiceprefix=X W=22 L=22 MF=1}
C {lab_pin.sym} 1140 440 0 0 {name=l108 lab=vss}
T {100 kOhm and 1 pF,
corner 1.6 MHz; drives
a gate only} 1060 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 220 0 0 {name=MPK model=pfet_01v8_lvt spiceprefix=X W=16 L=2 nf=4}
C {lab_pin.sym} 1320 190 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1320 220 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 1280 220 0 0 {name=l161 lab=pg}
N 1320 250 1320 270 {lab=pz}
N 1320 270 1320 290 {lab=pz}
N 1320 270 1380 270 {lab=pz}
C {lab_pin.sym} 1380 270 0 1 {name=l162 lab=pz}
C {sky130_fd_pr/res_xhigh_po.sym} 1320 320 0 0 {name=RPK model=res_xhigh_po spiceprefix=X W=0.35 L=23.36}
C {lab_pin.sym} 1300 320 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1320 350 0 0 {name=l164 lab=vss}
T {172 kOhm, 0.79 V that holds
against temperature, between the
range centres of tt and ss} 1240 380 0 0 0.2 0.2 {}

P 4 5 1480 -520 1480 620 2000 620 2000 -520 1480 -520 {dash=4}
T {tap string} 1490 -510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -400 0 0 {name=MT1 model=pfet_01v8_lvt spiceprefix=X W=16 L=2 nf=4}
C {lab_pin.sym} 1520 -430 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1520 -400 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l112 lab=pg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -400 0 0 {name=MT2 model=pfet_01v8_lvt spiceprefix=X W=16 L=2 nf=4}
C {lab_pin.sym} 1720 -430 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1720 -400 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1680 -400 0 0 {name=l115 lab=pg}
T {two units, 9 uA; 0.2 V
left at -40 C and 1.71 V} 1760 -460 0 0 0.2 0.2 {}
N 1520 -370 1520 -340 {lab=top}
N 1520 -340 1620 -340 {lab=top}
N 1720 -370 1720 -340 {lab=top}
N 1720 -340 1620 -340 {lab=top}
N 1620 -340 1620 -320 {lab=top}
N 1620 -320 1620 -310 {lab=top}
N 1620 -320 1660 -320 {lab=top}
C {lab_pin.sym} 1660 -320 0 1 {name=l116 lab=top}
C {sky130_fd_pr/res_xhigh_po.sym} 1620 -280 0 0 {name=RS6 model=res_xhigh_po spiceprefix=X W=0.7 L=4.45}
C {lab_pin.sym} 1600 -280 0 0 {name=l117 lab=vss}
N 1620 -250 1620 -230 {lab=sn}
C {lab_wire.sym} 1620 -240 0 1 {name=l118 sig_type=std_logic lab=sn}
C {sky130_fd_pr/res_xhigh_po.sym} 1620 -200 0 0 {name=RS5 model=res_xhigh_po spiceprefix=X W=0.7 L=4.45}
C {lab_pin.sym} 1600 -200 0 0 {name=l119 lab=vss}
N 1620 -170 1620 -160 {lab=s2}
N 1620 -160 1620 -150 {lab=s2}
N 1620 -160 1660 -160 {lab=s2}
C {lab_pin.sym} 1660 -160 0 1 {name=l120 lab=s2}
C {sky130_fd_pr/res_xhigh_po.sym} 1620 -120 0 0 {name=RS4 model=res_xhigh_po spiceprefix=X W=0.7 L=4.45}
C {lab_pin.sym} 1600 -120 0 0 {name=l121 lab=vss}
N 1620 -90 1620 -70 {lab=sm}
C {lab_wire.sym} 1620 -80 0 1 {name=l122 sig_type=std_logic lab=sm}
C {sky130_fd_pr/res_xhigh_po.sym} 1620 -40 0 0 {name=RS3 model=res_xhigh_po spiceprefix=X W=0.7 L=4.45}
C {lab_pin.sym} 1600 -40 0 0 {name=l123 lab=vss}
N 1620 -10 1620 0 {lab=s1}
N 1620 0 1620 10 {lab=s1}
N 1620 0 1660 0 {lab=s1}
C {lab_pin.sym} 1660 0 0 1 {name=l124 lab=s1}
C {sky130_fd_pr/res_xhigh_po.sym} 1620 40 0 0 {name=RS2 model=res_xhigh_po spiceprefix=X W=0.7 L=4.45}
C {lab_pin.sym} 1600 40 0 0 {name=l125 lab=vss}
N 1620 70 1620 90 {lab=sp}
C {lab_wire.sym} 1620 80 0 1 {name=l126 sig_type=std_logic lab=sp}
C {sky130_fd_pr/res_xhigh_po.sym} 1620 120 0 0 {name=RS1 model=res_xhigh_po spiceprefix=X W=0.7 L=4.45}
C {lab_pin.sym} 1600 120 0 0 {name=l127 lab=vss}
T {six alike, 13 kOhm and
0.12 V each, so the
taps are 0.24 V apart} 1700 -120 0 0 0.2 0.2 {}
N 1620 150 1620 175 {lab=s0}
N 1620 175 1620 200 {lab=s0}
N 1620 175 1660 175 {lab=s0}
C {lab_pin.sym} 1660 175 0 1 {name=l128 lab=s0}
N 1620 200 1710 200 {lab=s0}
N 1710 200 1800 200 {lab=s0}
N 1800 200 1890 200 {lab=s0}
C {sky130_fd_pr/pnp_05v5.sym} 1600 260 0 0 {name=QT1 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
N 1620 230 1620 200 {lab=s0}
C {lab_pin.sym} 1580 260 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1620 290 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1690 260 0 0 {name=QT2 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
N 1710 230 1710 200 {lab=s0}
C {lab_pin.sym} 1670 260 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1710 290 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1780 260 0 0 {name=QT3 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
N 1800 230 1800 200 {lab=s0}
C {lab_pin.sym} 1760 260 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1800 290 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1870 260 0 0 {name=QT4 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
N 1890 230 1890 200 {lab=s0}
C {lab_pin.sym} 1850 260 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1890 290 0 1 {name=l136 lab=vss}
T {four alike, 2.3 uA each;
Veb 0.70 V falls 1.85 mV/K,
the slope that cancels
the tank's drift} 1560 340 0 0 0.2 0.2 {}

P 4 5 2060 -520 2060 620 2760 620 2760 -520 2060 -520 {dash=4}
T {tap filters} 2070 -510 0 0 0.3 0.3 {}
T {400 kOhm and 2 pF each,
corner 0.2 MHz against the
string's mirror noise; tau
0.8 us, settled before the
search's later bits} 2460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2160 -400 0 0 {name=RF3 model=res_xhigh_po spiceprefix=X W=0.35 L=54.4}
C {lab_pin.sym} 2160 -430 0 0 {name=l140 lab=top}
C {lab_pin.sym} 2140 -400 0 0 {name=l141 lab=vss}
N 2160 -370 2160 -350 {lab=tap3}
N 2160 -350 2300 -350 {lab=tap3}
N 2300 -350 2360 -350 {lab=tap3}
C {lab_pin.sym} 2360 -350 0 1 {name=l142 lab=tap3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -320 0 0 {name=C3 model=cap_mim_m3_1 spiceprefix=X W=31.6 L=31.6 MF=1}
C {lab_pin.sym} 2300 -290 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2160 -200 0 0 {name=RF2 model=res_xhigh_po spiceprefix=X W=0.35 L=54.4}
C {lab_pin.sym} 2160 -230 0 0 {name=l144 lab=s2}
C {lab_pin.sym} 2140 -200 0 0 {name=l145 lab=vss}
N 2160 -170 2160 -150 {lab=tap2}
N 2160 -150 2300 -150 {lab=tap2}
N 2300 -150 2360 -150 {lab=tap2}
C {lab_pin.sym} 2360 -150 0 1 {name=l146 lab=tap2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -120 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=31.6 L=31.6 MF=1}
C {lab_pin.sym} 2300 -90 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2160 0 0 0 {name=RF1 model=res_xhigh_po spiceprefix=X W=0.35 L=54.4}
C {lab_pin.sym} 2160 -30 0 0 {name=l148 lab=s1}
C {lab_pin.sym} 2140 0 0 0 {name=l149 lab=vss}
N 2160 30 2160 50 {lab=tap1}
N 2160 50 2300 50 {lab=tap1}
N 2300 50 2360 50 {lab=tap1}
C {lab_pin.sym} 2360 50 0 1 {name=l150 lab=tap1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 80 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=31.6 L=31.6 MF=1}
C {lab_pin.sym} 2300 110 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2160 200 0 0 {name=RFP model=res_xhigh_po spiceprefix=X W=0.35 L=54.4}
C {lab_pin.sym} 2160 170 0 0 {name=l152 lab=pz}
C {lab_pin.sym} 2140 200 0 0 {name=l153 lab=vss}
N 2160 230 2160 250 {lab=park}
N 2160 250 2300 250 {lab=park}
N 2300 250 2360 250 {lab=park}
C {lab_pin.sym} 2360 250 0 1 {name=l154 lab=park}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 280 0 0 {name=CP model=cap_mim_m3_1 spiceprefix=X W=31.6 L=31.6 MF=1}
C {lab_pin.sym} 2300 310 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2160 400 0 0 {name=RF0 model=res_xhigh_po spiceprefix=X W=0.35 L=54.4}
C {lab_pin.sym} 2160 370 0 0 {name=l156 lab=s0}
C {lab_pin.sym} 2140 400 0 0 {name=l157 lab=vss}
N 2160 430 2160 450 {lab=tap0}
N 2160 450 2300 450 {lab=tap0}
N 2300 450 2360 450 {lab=tap0}
C {lab_pin.sym} 2360 450 0 1 {name=l158 lab=tap0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 480 0 0 {name=C0 model=cap_mim_m3_1 spiceprefix=X W=31.6 L=31.6 MF=1}
C {lab_pin.sym} 2300 510 0 0 {name=l159 lab=vss}
