v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
tspc_div2.sch    TSPC divide-by-two with a held reset
------------------------------------------------------------------------} -340 -640 0 0 0.4 0.4 {}
B 4 -140 -460 280 80 {dash=4 fill=false}
B 4 300 -460 680 80 {dash=4 fill=false}
B 4 700 -460 1180 140 {dash=4 fill=false}
B 4 1200 -460 1880 80 {dash=4 fill=false}
T {sample stage} -130 -450 0 0 0.3 0.3 {layer=4}
T {precharge stage} 310 -450 0 0 0.3 0.3 {layer=4}
T {state stage and reset} 710 -450 0 0 0.3 0.3 {layer=4}
T {output and complement} 1210 -450 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -320 -440 0 0 {name=p0 lab=vdd}
C {iopin.sym} -320 -400 0 0 {name=p1 lab=vss}
C {ipin.sym} -280 -360 0 0 {name=p2 lab=clk}
C {ipin.sym} -280 -320 0 0 {name=p3 lab=rstb}
C {opin.sym} 1940 -200 0 0 {name=p4 lab=q}
C {opin.sym} 1940 -40 0 0 {name=p5 lab=qb}

C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M2 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -350 20 -330 {lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=clk}
T {clock gate at vdd, 0.6 um lifts
sample_top little and keeps
the rate at ss and -40 C} 130 -320 0 0 0.15 0.15 {}
N 20 -270 20 -230 {lab=sample_top}
C {lab_wire.sym} 20 -250 0 1 {name=l4 lab=sample_top}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -200 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=state}
T {series pull-up of a, wide
for the clock-low settling} 130 -220 0 0 0.15 0.15 {}
N 20 -170 20 -140 {lab=a}
N 20 -140 20 -110 {lab=a}
N 20 -140 320 -140 {lab=a}
C {lab_wire.sym} 220 -140 0 0 {name=l7 lab=a}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=vss}
N 20 -50 20 -30 {lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -20 -80 0 0 {name=l10 lab=state}
T {discharges a,
one device in the path} 130 -100 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 340 -250 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 360 -300 360 -280 {lab=vdd}
C {lab_pin.sym} 360 -300 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 360 -250 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 320 -250 0 0 {name=l13 lab=clk}
T {precharges b within
the clock-low half} 470 -270 0 0 0.15 0.15 {}
N 360 -220 360 -195 {lab=b}
N 360 -195 360 -170 {lab=b}
N 360 -195 760 -195 {lab=b}
C {lab_wire.sym} 600 -195 0 0 {name=l14 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 340 -140 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -140 0 1 {name=l15 lab=vss}
T {evaluates b, the
critical discharge} 470 -160 0 0 0.15 0.15 {}
N 360 -110 360 -80 {lab=eval}
C {lab_wire.sym} 360 -95 0 1 {name=l16 lab=eval}
C {sky130_fd_pr/nfet_01v8.sym} 340 -50 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -50 0 1 {name=l17 lab=vss}
N 360 -20 360 0 {lab=vss}
C {lab_pin.sym} 360 0 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 320 -50 0 0 {name=l19 lab=clk}
T {clock foot of b} 470 -60 0 0 0.15 0.15 {}

N 760 -260 760 -195 {lab=b}
N 760 -195 760 -140 {lab=b}
N 760 -260 820 -260 {lab=b}
N 760 -140 820 -140 {lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 840 -260 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 860 -310 860 -290 {lab=vdd}
C {lab_pin.sym} 860 -310 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 860 -260 0 1 {name=l21 lab=vdd}
T {raises state
once b falls} 970 -280 0 0 0.15 0.15 {}
N 860 -230 860 -200 {lab=state}
N 860 -200 860 -170 {lab=state}
N 860 -200 1060 -200 {lab=state}
N 1060 -200 1140 -200 {lab=state}
N 1140 -200 1240 -200 {lab=state}
C {lab_wire.sym} 960 -200 0 0 {name=l22 lab=state}
C {sky130_fd_pr/nfet_01v8.sym} 840 -140 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -140 0 1 {name=l23 lab=vss}
T {state pull-down, on top
so hold does not lift b} 970 -160 0 0 0.15 0.15 {}
N 860 -110 860 -90 {lab=hold}
C {lab_wire.sym} 860 -100 0 1 {name=l25 lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 840 -60 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -60 0 0 {name=l24 lab=clk}
C {lab_pin.sym} 860 -60 0 1 {name=l26 lab=vss}
T {clock gate of the
state pull-down} 970 -70 0 0 0.15 0.15 {}
N 860 -30 860 -10 {lab=foot}
C {lab_wire.sym} 860 -20 0 1 {name=l27 lab=foot}
C {sky130_fd_pr/nfet_01v8.sym} 840 20 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 20 0 1 {name=l28 lab=vss}
N 860 50 860 70 {lab=vss}
C {lab_pin.sym} 860 70 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 820 20 0 0 {name=l30 lab=rstb}
T {blocks the pull-down in reset,
wide to cost little speed} 970 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -370 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1060 -420 1060 -400 {lab=vdd}
C {lab_pin.sym} 1060 -420 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1060 -370 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1020 -370 0 0 {name=l33 lab=rstb}
T {holds state high in
reset, so q is low} 1070 -340 0 0 0.15 0.15 {}
N 1060 -340 1060 -200 {lab=state}
C {capa.sym} 1140 -140 0 0 {name=C1 m=1 value=1f}
N 1140 -200 1140 -170 {lab=state}
C {lab_pin.sym} 1140 -110 0 1 {name=l34 lab=vss}
T {wire load
estimate} 1150 -95 0 0 0.15 0.15 {}

N 1240 -260 1240 -200 {lab=state}
N 1240 -200 1240 -130 {lab=state}
N 1240 -260 1280 -260 {lab=state}
N 1240 -130 1280 -130 {lab=state}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -260 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1320 -310 1320 -290 {lab=vdd}
C {lab_pin.sym} 1320 -310 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1320 -260 0 1 {name=l36 lab=vdd}
T {drives the next
clock input} 1430 -280 0 0 0.15 0.15 {}
N 1320 -230 1320 -200 {lab=q}
N 1320 -200 1320 -160 {lab=q}
N 1320 -200 1600 -200 {lab=q}
N 1600 -200 1940 -200 {lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -130 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l37 lab=vss}
N 1320 -100 1320 -80 {lab=vss}
C {lab_pin.sym} 1320 -80 0 1 {name=l38 lab=vss}
T {drives the next
clock input} 1430 -150 0 0 0.15 0.15 {}
C {capa.sym} 1540 -140 0 0 {name=C2 m=1 value=2f}
N 1540 -200 1540 -170 {lab=q}
C {lab_pin.sym} 1540 -110 0 1 {name=l39 lab=vss}
T {wire load
estimate} 1550 -95 0 0 0.15 0.15 {}
N 1600 -200 1600 -40 {lab=q}
N 1600 -40 1640 -40 {lab=q}
N 1600 -40 1600 80 {lab=q}
N 1600 80 1640 80 {lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -40 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1680 -90 1680 -70 {lab=vdd}
C {lab_pin.sym} 1680 -90 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1680 -40 0 1 {name=l41 lab=vdd}
T {complement,
light load only} 1770 -70 0 0 0.15 0.15 {}
N 1680 -10 1680 20 {lab=qb}
N 1680 20 1680 50 {lab=qb}
N 1680 20 1880 20 {lab=qb}
N 1880 20 1880 -40 {lab=qb}
N 1880 -40 1940 -40 {lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 1660 80 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 80 0 1 {name=l42 lab=vss}
N 1680 110 1680 130 {lab=vss}
C {lab_pin.sym} 1680 130 0 1 {name=l43 lab=vss}
T {complement,
light load only} 1770 70 0 0 0.15 0.15 {}
