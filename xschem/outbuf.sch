v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
outbuf.sch    CML-to-CMOS output buffer into the PHY load
------------------------------------------------------------------------} -40 -1000 0 0 0.4 0.4 {}
B 4 -40 -840 660 240 {dash=4 fill=false}
B 4 680 -840 1760 240 {dash=4 fill=false}
B 4 1780 -840 2160 400 {dash=4 fill=false}
B 4 2180 -840 2780 240 {dash=4 fill=false}
B 4 -40 260 660 480 {dash=4 fill=false}
T {AC coupling and self-biased first stage} -30 -830 0 0 0.3 0.3 {layer=4}
T {gain and taper chain} 690 -830 0 0 0.3 0.3 {layer=4}
T {weak cross latch} 1790 -830 0 0 0.3 0.3 {layer=4}
T {output driver and dummy} 2190 -830 0 0 0.3 0.3 {layer=4}
T {bias consumer} -30 270 0 0 0.3 0.3 {layer=4}
C {iopin.sym} 20 -760 0 0 {name=p0 lab=vdd}
C {iopin.sym} 20 -720 0 0 {name=p1 lab=vss}
C {ipin.sym} 0 -400 0 0 {name=p2 lab=inp}
C {ipin.sym} 0 -40 0 0 {name=p3 lab=inn}
C {ipin.sym} 0 340 0 0 {name=p4 lab=ibias}
C {opin.sym} 2740 -400 0 0 {name=p5 lab=out}

N 0 340 60 340 {lab=ibias}
N 60 340 60 400 {lab=ibias}
N 60 400 80 400 {lab=ibias}
N 60 340 120 340 {lab=ibias}
N 120 340 120 370 {lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 400 0 1 {name=l1 lab=vss}
N 120 430 120 450 {lab=vss}
C {lab_pin.sym} 120 450 0 1 {name=l2 lab=vss}
T {50 uA consumer diode} 230 380 0 0 0.15 0.15 {}

N 0 -400 170 -400 {lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 3 0 {name=C1 W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.13 pF, 16x
the first gate} 160 -470 0 0 0.15 0.15 {}
N 230 -400 300 -400 {lab=gate_p}
N 300 -400 380 -400 {lab=gate_p}
N 300 -600 300 -400 {lab=gate_p}
N 300 -600 370 -600 {lab=gate_p}
C {lab_wire.sym} 270 -400 0 0 {name=l3 lab=gate_p}
C {sky130_fd_pr/res_xhigh_po.sym} 400 -600 3 0 {name=R1 W=0.35 L=17.5 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 400 -580 0 1 {name=l4 lab=vss}
T {100 kOhm, holds the
first gate at its trip} 340 -680 0 0 0.15 0.15 {}
N 430 -600 560 -600 {lab=one_p}
N 560 -600 560 -400 {lab=one_p}

N 0 -40 170 -40 {lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -40 3 0 {name=C2 W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.13 pF, 16x
the first gate} 160 -110 0 0 0.15 0.15 {}
N 230 -40 300 -40 {lab=gate_n}
N 300 -40 380 -40 {lab=gate_n}
N 300 -40 300 160 {lab=gate_n}
N 300 160 370 160 {lab=gate_n}
C {lab_wire.sym} 270 -40 0 0 {name=l5 lab=gate_n}
C {sky130_fd_pr/res_xhigh_po.sym} 400 160 3 0 {name=R2 W=0.35 L=17.5 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 400 180 0 1 {name=l6 lab=vss}
T {100 kOhm, holds the
first gate at its trip} 340 195 0 0 0.15 0.15 {}
N 430 160 560 160 {lab=one_n}
N 560 160 560 -40 {lab=one_n}

N 380 -460 380 -400 {lab=gate_p}
N 380 -400 380 -340 {lab=gate_p}
C {sky130_fd_pr/pfet_01v8.sym} 400 -460 0 0 {name=M1pp L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 420 -510 420 -490 {lab=vdd}
C {lab_pin.sym} 420 -510 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -460 0 1 {name=l8 lab=vdd}
T {self-biased gain stage,
6:2.5 on LVT NMOS} 430 -550 0 0 0.15 0.15 {}
N 420 -430 420 -400 {lab=one_p}
N 420 -400 420 -370 {lab=one_p}
N 420 -400 560 -400 {lab=one_p}
N 560 -400 680 -400 {lab=one_p}
C {lab_wire.sym} 620 -400 0 0 {name=l9 lab=one_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -340 0 0 {name=M1pn L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -340 0 1 {name=l10 lab=vss}
N 420 -310 420 -290 {lab=vss}
C {lab_pin.sym} 420 -290 0 1 {name=l11 lab=vss}
T {LVT, 2.5 um for gain
at ss with 0.2 V in} 430 -280 0 0 0.15 0.15 {}

N 380 -100 380 -40 {lab=gate_n}
N 380 -40 380 20 {lab=gate_n}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M1np L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 420 -150 420 -130 {lab=vdd}
C {lab_pin.sym} 420 -150 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=l13 lab=vdd}
T {self-biased gain stage,
6:2.5 on LVT NMOS} 430 -190 0 0 0.15 0.15 {}
N 420 -70 420 -40 {lab=one_n}
N 420 -40 420 -10 {lab=one_n}
N 420 -40 560 -40 {lab=one_n}
N 560 -40 680 -40 {lab=one_n}
C {lab_wire.sym} 620 -40 0 0 {name=l14 lab=one_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 20 0 0 {name=M1nn L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l15 lab=vss}
N 420 50 420 70 {lab=vss}
C {lab_pin.sym} 420 70 0 1 {name=l16 lab=vss}
T {LVT, 2.5 um for gain
at ss with 0.2 V in} 430 80 0 0 0.15 0.15 {}

N 680 -460 680 -400 {lab=one_p}
N 680 -400 680 -340 {lab=one_p}
C {sky130_fd_pr/pfet_01v8.sym} 700 -460 0 0 {name=M2pp L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 720 -510 720 -490 {lab=vdd}
C {lab_pin.sym} 720 -510 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 720 -460 0 1 {name=l18 lab=vdd}
T {fanout 1 gain stage} 730 -550 0 0 0.15 0.15 {}
N 720 -430 720 -400 {lab=two_p}
N 720 -400 720 -370 {lab=two_p}
N 720 -400 980 -400 {lab=two_p}
C {lab_wire.sym} 920 -400 0 0 {name=l19 lab=two_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -340 0 0 {name=M2pn L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -340 0 1 {name=l20 lab=vss}
N 720 -310 720 -290 {lab=vss}
C {lab_pin.sym} 720 -290 0 1 {name=l21 lab=vss}
T {LVT, trip of the
first stage} 730 -280 0 0 0.15 0.15 {}

N 680 -100 680 -40 {lab=one_n}
N 680 -40 680 20 {lab=one_n}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M2np L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 720 -150 720 -130 {lab=vdd}
C {lab_pin.sym} 720 -150 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 720 -100 0 1 {name=l23 lab=vdd}
T {fanout 1 gain stage} 730 -190 0 0 0.15 0.15 {}
N 720 -70 720 -40 {lab=two_n}
N 720 -40 720 -10 {lab=two_n}
N 720 -40 980 -40 {lab=two_n}
C {lab_wire.sym} 920 -40 0 0 {name=l24 lab=two_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 20 0 0 {name=M2nn L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 20 0 1 {name=l25 lab=vss}
N 720 50 720 70 {lab=vss}
C {lab_pin.sym} 720 70 0 1 {name=l26 lab=vss}
T {LVT, trip of the
first stage} 730 80 0 0 0.15 0.15 {}

N 980 -460 980 -400 {lab=two_p}
N 980 -400 980 -340 {lab=two_p}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -460 0 0 {name=M3pp L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1020 -510 1020 -490 {lab=vdd}
C {lab_pin.sym} 1020 -510 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 -460 0 1 {name=l28 lab=vdd}
T {fanout 1 gain stage} 1030 -550 0 0 0.15 0.15 {}
N 1020 -430 1020 -400 {lab=three_p}
N 1020 -400 1020 -370 {lab=three_p}
N 1020 -400 1280 -400 {lab=three_p}
C {lab_wire.sym} 1220 -400 0 0 {name=l29 lab=three_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -340 0 0 {name=M3pn L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -340 0 1 {name=l30 lab=vss}
N 1020 -310 1020 -290 {lab=vss}
C {lab_pin.sym} 1020 -290 0 1 {name=l31 lab=vss}
T {LVT, trip of the
first stage} 1030 -280 0 0 0.15 0.15 {}

N 980 -100 980 -40 {lab=two_n}
N 980 -40 980 20 {lab=two_n}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M3np L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1020 -150 1020 -130 {lab=vdd}
C {lab_pin.sym} 1020 -150 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1020 -100 0 1 {name=l33 lab=vdd}
T {fanout 1 gain stage} 1030 -190 0 0 0.15 0.15 {}
N 1020 -70 1020 -40 {lab=three_n}
N 1020 -40 1020 -10 {lab=three_n}
N 1020 -40 1280 -40 {lab=three_n}
C {lab_wire.sym} 1220 -40 0 0 {name=l34 lab=three_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 20 0 0 {name=M3nn L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 20 0 1 {name=l35 lab=vss}
N 1020 50 1020 70 {lab=vss}
C {lab_pin.sym} 1020 70 0 1 {name=l36 lab=vss}
T {LVT, trip of the
first stage} 1030 80 0 0 0.15 0.15 {}

N 1280 -460 1280 -400 {lab=three_p}
N 1280 -400 1280 -340 {lab=three_p}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -460 0 0 {name=M4pp L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1320 -510 1320 -490 {lab=vdd}
C {lab_pin.sym} 1320 -510 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1320 -460 0 1 {name=l38 lab=vdd}
T {first taper step} 1330 -550 0 0 0.15 0.15 {}
N 1320 -430 1320 -400 {lab=four_p}
N 1320 -400 1320 -370 {lab=four_p}
N 1320 -400 1580 -400 {lab=four_p}
C {lab_wire.sym} 1520 -400 0 0 {name=l39 lab=four_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -340 0 0 {name=M4pn L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -340 0 1 {name=l40 lab=vss}
N 1320 -310 1320 -290 {lab=vss}
C {lab_pin.sym} 1320 -290 0 1 {name=l41 lab=vss}
T {first taper step} 1330 -280 0 0 0.15 0.15 {}

N 1280 -100 1280 -40 {lab=three_n}
N 1280 -40 1280 20 {lab=three_n}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M4np L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1320 -150 1320 -130 {lab=vdd}
C {lab_pin.sym} 1320 -150 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1320 -100 0 1 {name=l43 lab=vdd}
T {first taper step} 1330 -190 0 0 0.15 0.15 {}
N 1320 -70 1320 -40 {lab=four_n}
N 1320 -40 1320 -10 {lab=four_n}
N 1320 -40 1580 -40 {lab=four_n}
C {lab_wire.sym} 1520 -40 0 0 {name=l44 lab=four_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 20 0 0 {name=M4nn L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 20 0 1 {name=l45 lab=vss}
N 1320 50 1320 70 {lab=vss}
C {lab_pin.sym} 1320 70 0 1 {name=l46 lab=vss}
T {first taper step} 1330 80 0 0 0.15 0.15 {}

N 1580 -460 1580 -400 {lab=four_p}
N 1580 -400 1580 -340 {lab=four_p}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -460 0 0 {name=M5pp L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1620 -510 1620 -490 {lab=vdd}
C {lab_pin.sym} 1620 -510 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 -460 0 1 {name=l48 lab=vdd}
T {second taper step,
cross-coupled} 1630 -560 0 0 0.15 0.15 {}
N 1620 -430 1620 -400 {lab=five_p}
N 1620 -400 1620 -370 {lab=five_p}
N 1620 -400 1980 -400 {lab=five_p}
N 1980 -400 2380 -400 {lab=five_p}
C {lab_wire.sym} 1760 -400 0 0 {name=l49 lab=five_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -340 0 0 {name=M5pn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -340 0 1 {name=l50 lab=vss}
N 1620 -310 1620 -290 {lab=vss}
C {lab_pin.sym} 1620 -290 0 1 {name=l51 lab=vss}
T {second taper step,
cross-coupled} 1630 -280 0 0 0.15 0.15 {}

N 1580 -100 1580 -40 {lab=four_n}
N 1580 -40 1580 20 {lab=four_n}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M5np L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1620 -150 1620 -130 {lab=vdd}
C {lab_pin.sym} 1620 -150 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1620 -100 0 1 {name=l53 lab=vdd}
T {second taper step,
cross-coupled} 1630 -200 0 0 0.15 0.15 {}
N 1620 -70 1620 -40 {lab=five_n}
N 1620 -40 1620 -10 {lab=five_n}
N 1620 -40 1980 -40 {lab=five_n}
N 1980 -40 2380 -40 {lab=five_n}
C {lab_wire.sym} 1760 -40 0 0 {name=l54 lab=five_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 20 0 0 {name=M5nn L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 20 0 1 {name=l55 lab=vss}
N 1620 50 1620 70 {lab=vss}
C {lab_pin.sym} 1620 70 0 1 {name=l56 lab=vss}
T {second taper step,
cross-coupled} 1630 80 0 0 0.15 0.15 {}

N 1880 -760 1880 -700 {lab=five_n}
N 1880 -700 1880 -640 {lab=five_n}
C {lab_pin.sym} 1840 -700 0 0 {name=l57 lab=five_n}
N 1840 -700 1880 -700 {lab=five_n}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -760 0 0 {name=MXpp L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1920 -810 1920 -790 {lab=vdd}
C {lab_pin.sym} 1920 -810 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1920 -760 0 1 {name=l59 lab=vdd}
T {a third of stage 5} 2000 -790 0 0 0.15 0.15 {}
N 1920 -730 1920 -700 {lab=five_p}
N 1920 -700 1920 -670 {lab=five_p}
N 1920 -700 1980 -700 {lab=five_p}
N 1980 -700 1980 -400 {lab=five_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -640 0 0 {name=MXpn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -640 0 1 {name=l60 lab=vss}
N 1920 -610 1920 -590 {lab=vss}
C {lab_pin.sym} 1920 -590 0 1 {name=l61 lab=vss}
T {a third of stage 5} 2000 -620 0 0 0.15 0.15 {}

N 1880 200 1880 260 {lab=five_p}
N 1880 260 1880 320 {lab=five_p}
C {lab_pin.sym} 1840 260 0 0 {name=l62 lab=five_p}
N 1840 260 1880 260 {lab=five_p}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=MXnp L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1920 150 1920 170 {lab=vdd}
C {lab_pin.sym} 1920 150 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1920 200 0 1 {name=l64 lab=vdd}
T {a third of stage 5} 2000 170 0 0 0.15 0.15 {}
N 1920 230 1920 260 {lab=five_n}
N 1920 260 1920 290 {lab=five_n}
N 1920 260 1980 260 {lab=five_n}
N 1980 260 1980 -40 {lab=five_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 320 0 0 {name=MXnn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 320 0 1 {name=l65 lab=vss}
N 1920 350 1920 370 {lab=vss}
C {lab_pin.sym} 1920 370 0 1 {name=l66 lab=vss}
T {a third of stage 5} 2000 340 0 0 0.15 0.15 {}

N 2380 -460 2380 -400 {lab=five_p}
N 2380 -400 2380 -340 {lab=five_p}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -460 0 0 {name=M6pp L=0.15 W=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2420 -510 2420 -490 {lab=vdd}
C {lab_pin.sym} 2420 -510 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2420 -460 0 1 {name=l68 lab=vdd}
T {20 fF load in 15 ps} 2430 -550 0 0 0.15 0.15 {}
N 2420 -430 2420 -400 {lab=out}
N 2420 -400 2420 -370 {lab=out}
N 2420 -400 2740 -400 {lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -340 0 0 {name=M6pn L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -340 0 1 {name=l69 lab=vss}
N 2420 -310 2420 -290 {lab=vss}
C {lab_pin.sym} 2420 -290 0 1 {name=l70 lab=vss}
T {20 fF load in 15 ps} 2430 -280 0 0 0.15 0.15 {}
C {capa.sym} 2620 -370 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 2620 -340 0 1 {name=l71 lab=vss}
T {wire load estimate} 2600 -320 0 0 0.15 0.15 {}

N 2380 -100 2380 -40 {lab=five_n}
N 2380 -40 2380 20 {lab=five_n}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=M6np L=0.15 W=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2420 -150 2420 -130 {lab=vdd}
C {lab_pin.sym} 2420 -150 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2420 -100 0 1 {name=l73 lab=vdd}
T {balances the latch load} 2430 -190 0 0 0.15 0.15 {}
N 2420 -70 2420 -40 {lab=dummy}
N 2420 -40 2420 -10 {lab=dummy}
N 2420 -40 2560 -40 {lab=dummy}
C {lab_wire.sym} 2520 -40 0 0 {name=l74 lab=dummy}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 20 0 0 {name=M6nn L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 20 0 1 {name=l75 lab=vss}
N 2420 50 2420 70 {lab=vss}
C {lab_pin.sym} 2420 70 0 1 {name=l76 lab=vss}
T {balances the latch load} 2430 80 0 0 0.15 0.15 {}
N 2560 -40 2620 -40 {lab=dummy}
N 2620 -40 2620 -20 {lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 10 0 0 {name=C4 W=2.2 L=2.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2620 40 0 1 {name=l77 lab=vss}
T {10 fF, keeps the dummy
output below 1.95 V} 2640 50 0 0 0.15 0.15 {}
