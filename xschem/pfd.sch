v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------
pfd.sch    tri-state phase detector of two kit flip-flops
--------------------------------------------------------------------------} -500 -640 0 0 0.4 0.4 {}

P 4 5 -320 -500 700 -500 700 420 -320 420 -320 -500 {dash=5}
T {detector and reset} -310 -490 0 0 0.3 0.3 {}
P 4 5 760 -500 1500 -500 1500 -60 760 -60 760 -500 {dash=5}
T {UP drivers, true and complement} 770 -490 0 0 0.3 0.3 {}
P 4 5 760 -20 1500 -20 1500 420 760 420 760 -20 {dash=5}
T {DN drivers, true and complement} 770 -10 0 0 0.3 0.3 {}

C {iopin.sym} -480 -420 0 0 {name=p0 lab=vdd}
C {iopin.sym} -480 -390 0 0 {name=p1 lab=vss}

N -400 -220 -90 -220 {lab=ref}
N -400 80 -90 80 {lab=fb}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=ref}
C {ipin.sym} -400 80 0 0 {name=p3 lab=fb}

C {sky130_stdcells/dfrtp_1.sym} 0 -200 0 0 {name=X1 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
N -150 -200 -90 -200 {lab=vdd}
N -150 -180 -90 -180 {lab=clearb}
C {lab_pin.sym} -150 -200 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -150 -180 0 0 {name=l2 lab=clearb}
T {kit flop, D tied high} -70 -150 0 0 0.2 0.2 {}

C {sky130_stdcells/dfrtp_1.sym} 0 100 0 0 {name=X2 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
N -150 100 -90 100 {lab=vdd}
N -150 120 -90 120 {lab=clearb}
C {lab_pin.sym} -150 100 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -150 120 0 0 {name=l4 lab=clearb}
T {kit flop, D tied high} -70 150 0 0 0.2 0.2 {}

N 90 -220 200 -220 {lab=upq}
N 200 -220 200 -70 {lab=upq}
N 200 -70 260 -70 {lab=upq}
N 200 -220 840 -220 {lab=upq}
C {lab_wire.sym} 150 -220 0 0 {name=l5 lab=upq}
N 90 80 200 80 {lab=dnq}
N 200 80 200 -30 {lab=dnq}
N 200 -30 260 -30 {lab=dnq}
N 200 80 200 240 {lab=dnq}
N 200 240 840 240 {lab=dnq}
C {lab_wire.sym} 150 80 0 0 {name=l6 lab=dnq}

C {sky130_stdcells/nand2_1.sym} 320 -50 0 0 {name=X3 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
T {both flops set} 280 -10 0 0 0.2 0.2 {}
N 380 -50 420 -50 {lab=both}
C {lab_wire.sym} 410 -50 0 0 {name=l7 lab=both}
C {sky130_stdcells/buf_1.sym} 460 -50 0 0 {name=X4 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
T {reset delay, one buffer leaves
about 290 ps of full overlap
at the switches} 400 -150 0 0 0.2 0.2 {}
N 500 -50 600 -50 {lab=clearb}
C {lab_pin.sym} 600 -50 0 1 {name=l8 lab=clearb}
C {capa.sym} 560 -20 0 0 {name=C1 value=4f}
C {lab_pin.sym} 560 10 0 0 {name=l9 lab=vss}
T {wire load estimate} 500 30 0 0 0.2 0.2 {}

N 840 -420 840 -220 {lab=upq}
N 840 -420 880 -420 {lab=upq}
C {sky130_stdcells/inv_1.sym} 920 -420 0 0 {name=X5 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
T {true path first stage} 870 -380 0 0 0.2 0.2 {}
N 960 -420 1020 -420 {lab=upn}
C {lab_wire.sym} 1000 -420 0 0 {name=l10 lab=upn}
C {sky130_stdcells/inv_2.sym} 1060 -420 0 0 {name=X6 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
T {drives the pump gating} 1020 -470 0 0 0.2 0.2 {}
N 1100 -420 1420 -420 {lab=up}
C {capa.sym} 1340 -390 0 0 {name=C2 value=3f}
C {lab_pin.sym} 1340 -360 0 0 {name=l11 lab=vss}
T {wire load estimate} 1360 -380 0 0 0.2 0.2 {}
C {opin.sym} 1420 -420 0 0 {name=p4 lab=up}

N 840 -220 1120 -220 {lab=upq}
N 920 -160 1200 -160 {lab=upp}
C {sky130_fd_pr/nfet_01v8.sym} 900 -190 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 880 -190 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 920 -190 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -190 2 1 {name=M2 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 1080 -190 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1120 -190 0 1 {name=l15 lab=vdd}
T {pass gate, delay of one inv_1} 900 -130 0 0 0.2 0.2 {}
T {pass gate, delay of one inv_1} 1100 -130 0 0 0.2 0.2 {}
C {lab_wire.sym} 1180 -160 0 0 {name=l16 lab=upp}
C {sky130_stdcells/inv_2.sym} 1240 -160 0 0 {name=X7 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
T {drives the pump gating} 1190 -125 0 0 0.2 0.2 {}
N 1280 -160 1420 -160 {lab=upb}
C {capa.sym} 1340 -130 0 0 {name=C3 value=3f}
C {lab_pin.sym} 1340 -100 0 0 {name=l17 lab=vss}
T {wire load estimate} 1360 -120 0 0 0.2 0.2 {}
C {opin.sym} 1420 -160 0 0 {name=p5 lab=upb}

N 840 40 840 240 {lab=dnq}
N 840 40 880 40 {lab=dnq}
C {sky130_stdcells/inv_1.sym} 920 40 0 0 {name=X8 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
T {true path first stage} 870 80 0 0 0.2 0.2 {}
N 960 40 1020 40 {lab=dnn}
C {lab_wire.sym} 1000 40 0 0 {name=l18 lab=dnn}
C {sky130_stdcells/inv_2.sym} 1060 40 0 0 {name=X9 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
T {drives the pump gating} 1020 -10 0 0 0.2 0.2 {}
N 1100 40 1420 40 {lab=dn}
C {capa.sym} 1340 70 0 0 {name=C4 value=3f}
C {lab_pin.sym} 1340 100 0 0 {name=l19 lab=vss}
T {wire load estimate} 1360 80 0 0 0.2 0.2 {}
C {opin.sym} 1420 40 0 0 {name=p6 lab=dn}

N 840 240 1120 240 {lab=dnq}
N 920 300 1200 300 {lab=dnp}
C {sky130_fd_pr/nfet_01v8.sym} 900 270 0 0 {name=M3 model=nfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 880 270 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 920 270 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 270 2 1 {name=M4 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 1080 270 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1120 270 0 1 {name=l23 lab=vdd}
T {pass gate, delay of one inv_1} 900 330 0 0 0.2 0.2 {}
T {pass gate, delay of one inv_1} 1100 330 0 0 0.2 0.2 {}
C {lab_wire.sym} 1180 300 0 0 {name=l24 lab=dnp}
C {sky130_stdcells/inv_2.sym} 1240 300 0 0 {name=X10 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
T {drives the pump gating} 1190 335 0 0 0.2 0.2 {}
N 1280 300 1420 300 {lab=dnb}
C {capa.sym} 1340 330 0 0 {name=C5 value=3f}
C {lab_pin.sym} 1340 360 0 0 {name=l25 lab=vss}
T {wire load estimate} 1360 340 0 0 0.2 0.2 {}
C {opin.sym} 1420 300 0 0 {name=p7 lab=dnb}
