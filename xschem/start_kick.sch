v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -500 -400 2100 -400 {}
L 4 -500 -300 2100 -300 {}
T {start_kick.sch    kicks the QVCO into the wanted order at turn-on} -480 -370 0 0 0.6 0.6 {}

C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=ibias}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=ip}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=in}
C {iopin.sym} -400 0 0 0 {name=p5 lab=qp}
C {iopin.sym} -400 40 0 0 {name=p6 lab=qn}

P 4 5 -60 -240 560 -240 560 240 -60 240 -60 -240 {dash=4}
T {edge when the oscillator bias comes up} -50 -230 0 0 0.3 0.3 {}
N 0 0 60 0 {lab=ibias}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=ibias}
N 80 -60 60 -60 {lab=ibias}
N 60 -60 60 0 {lab=ibias}
N 60 0 60 60 {lab=ibias}
N 60 60 80 60 {lab=ibias}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=M1 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 120 -90 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 120 -60 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1}
C {lab_pin.sym} 120 90 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 120 60 0 1 {name=l5 lab=vss}
T {long pair trips at 0.72 V, the running bias is 0.84 V} -40 130 0 0 0.2 0.2 {}
N 120 -30 120 0 {lab=sense_b}
N 120 0 120 30 {lab=sense_b}
N 120 0 260 0 {lab=sense_b}
N 280 -60 260 -60 {lab=sense_b}
N 260 -60 260 0 {lab=sense_b}
N 260 0 260 60 {lab=sense_b}
N 260 60 280 60 {lab=sense_b}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M3 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 320 -90 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -60 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M4 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 320 90 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=l9 lab=vss}
T {restores a sharp edge} 260 160 0 0 0.2 0.2 {}
N 320 -30 320 0 {lab=edge_i}
N 320 0 320 30 {lab=edge_i}
N 320 0 500 0 {lab=edge_i}
C {lab_pin.sym} 500 0 0 1 {name=l10 lab=edge_i}

P 4 5 600 -240 1000 -240 1000 240 600 240 600 -240 {dash=4}
T {quarter-period delay} 610 -230 0 0 0.3 0.3 {}
C {lab_pin.sym} 640 0 0 0 {name=l11 lab=edge_i}
N 640 0 660 0 {lab=edge_i}
N 680 -60 660 -60 {lab=edge_i}
N 660 -60 660 0 {lab=edge_i}
N 660 0 660 60 {lab=edge_i}
N 660 60 680 60 {lab=edge_i}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=M5 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 720 -90 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 720 -60 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=M6 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 720 90 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 720 60 0 1 {name=l15 lab=vss}
T {one inverter, 45 ps or 78 degrees at tt} 620 160 0 0 0.2 0.2 {}
N 720 -30 720 0 {lab=edge_q}
N 720 0 720 30 {lab=edge_q}
N 720 0 900 0 {lab=edge_q}
C {lab_pin.sym} 900 0 0 1 {name=l16 lab=edge_q}

P 4 5 1040 -240 1480 -240 1480 240 1040 240 1040 -240 {dash=4}
T {I kick, pulls ip on the rising edge} 1050 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -40 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=3 L=3 MF=1}
C {lab_pin.sym} 1100 -70 0 0 {name=l17 lab=edge_i}
N 1100 -10 1100 20 {lab=kick_i}
N 1100 20 1100 40 {lab=kick_i}
N 1100 20 1200 20 {lab=kick_i}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 70 0 0 {name=R1 model=res_xhigh_po spiceprefix=X W=0.35 L=17.5 mult=1}
C {lab_pin.sym} 1100 100 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1080 70 0 0 {name=l19 lab=vss}
T {20 fF and 100 kOhm, a 2 ns pulse} 1060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 20 0 0 {name=M7 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1240 -10 0 1 {name=l20 lab=ip}
C {lab_pin.sym} 1240 50 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1240 20 0 1 {name=l22 lab=vss}
T {about 0.25 mA step, mV on the tank} 1260 70 0 0 0.2 0.2 {}

P 4 5 1520 -240 2000 -240 2000 240 1520 240 1520 -240 {dash=4}
T {Q kick, pushes qn a quarter period later} 1530 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -40 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=3 L=3 MF=1}
C {lab_pin.sym} 1600 -70 0 0 {name=l23 lab=edge_q}
N 1600 -10 1600 20 {lab=kick_q}
N 1600 20 1600 40 {lab=kick_q}
N 1600 20 1700 20 {lab=kick_q}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 70 0 0 {name=R2 model=res_xhigh_po spiceprefix=X W=0.35 L=17.5 mult=1}
C {lab_pin.sym} 1600 100 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1580 70 0 0 {name=l25 lab=vss}
T {20 fF and 100 kOhm, a 2 ns pulse} 1560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 20 0 0 {name=M8 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 1740 -10 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1740 50 0 1 {name=l27 lab=qn}
C {lab_pin.sym} 1740 20 0 1 {name=l28 lab=vdd}
T {matches the NMOS pulse} 1760 70 0 0 0.2 0.2 {}

P 4 5 -60 300 2000 300 2000 600 -60 600 -60 300 {dash=4}
T {dummies, each tank node carries one NMOS and one PMOS drain} -50 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 450 0 0 {name=M9 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 120 420 0 1 {name=l29 lab=in}
C {lab_pin.sym} 80 450 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 120 480 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 120 450 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 420 420 0 1 {name=l33 lab=qp}
C {lab_pin.sym} 380 450 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 420 480 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 450 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=M11 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 720 420 0 1 {name=l37 lab=qn}
C {lab_pin.sym} 680 450 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 720 480 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 720 450 0 1 {name=l40 lab=vss}
T {off, as M7} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 450 0 0 {name=M12 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 1120 420 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1080 450 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1120 480 0 1 {name=l43 lab=ip}
C {lab_pin.sym} 1120 450 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 450 0 0 {name=M13 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 1420 420 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1380 450 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1420 480 0 1 {name=l47 lab=in}
C {lab_pin.sym} 1420 450 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 450 0 0 {name=M14 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 1720 420 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1680 450 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1720 480 0 1 {name=l51 lab=qp}
C {lab_pin.sym} 1720 450 0 1 {name=l52 lab=vdd}
T {off, as M8} 1060 520 0 0 0.2 0.2 {}
