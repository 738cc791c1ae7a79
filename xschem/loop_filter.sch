v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------
loop_filter.sch    third-order loop filter of kit poly and MIM
--------------------------------------------------------------------------} -160 -280 0 0 0.4 0.4 {}

P 4 5 100 -10 500 -10 500 460 100 460 100 -10 {dash=5}
T {zero, R1 and C1} 110 430 0 0 0.3 0.3 {}
P 4 5 510 -10 720 -10 720 460 510 460 510 -10 {dash=5}
T {ripple, C2} 520 430 0 0 0.3 0.3 {}
P 4 5 730 -160 1260 -160 1260 140 730 140 730 -160 {dash=5}
T {third pole, R3 and C3} 740 -150 0 0 0.3 0.3 {}

C {iopin.sym} -120 -160 0 0 {name=p0 lab=vdd}
C {iopin.sym} -120 -130 0 0 {name=p1 lab=vss}
C {ipin.sym} 0 -40 0 0 {name=p2 lab=vin}
C {opin.sym} 1190 -40 0 0 {name=p3 lab=vctrl}

N 0 -40 770 -40 {lab=vin}

C {sky130_fd_pr/res_high_po.sym} 200 -10 0 0 {name=R1 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 180 -10 0 0 {name=l1 lab=vss}
T {R1 13.43 kOhm in four units,
same unit as the pump reference} 290 -10 0 0 0.2 0.2 {}
N 200 20 200 50 {lab=zero1}
C {lab_wire.sym} 200 40 0 1 {name=l2 lab=zero1}
C {sky130_fd_pr/res_high_po.sym} 200 80 0 0 {name=R2 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 180 80 0 0 {name=l3 lab=vss}
T {R1 unit} 290 80 0 0 0.2 0.2 {}
N 200 110 200 140 {lab=zero2}
C {lab_wire.sym} 200 130 0 1 {name=l4 lab=zero2}
C {sky130_fd_pr/res_high_po.sym} 200 170 0 0 {name=R3 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 180 170 0 0 {name=l5 lab=vss}
T {R1 unit} 290 170 0 0 0.2 0.2 {}
N 200 200 200 230 {lab=zero3}
C {lab_wire.sym} 200 220 0 1 {name=l6 lab=zero3}
C {sky130_fd_pr/res_high_po.sym} 200 260 0 0 {name=R4 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 180 260 0 0 {name=l7 lab=vss}
T {R1 unit} 290 260 0 0 0.2 0.2 {}
N 200 290 200 320 {lab=zero}
C {lab_wire.sym} 200 310 0 1 {name=l8 lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 350 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=36.6 L=36.6 MF=16}
C {lab_pin.sym} 200 380 0 0 {name=l9 lab=vss}
T {C1 43.3 pF, 66 deg margin
with the varactor load on vctrl} 290 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -10 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=11.24 L=11.24 MF=1}
C {lab_pin.sym} 560 20 0 0 {name=l10 lab=vss}
T {C2 0.26 pF plus about
40 fF of pump and wire} 520 50 0 0 0.2 0.2 {}
C {capa.sym} 660 -10 0 0 {name=C4 value=10f}
C {lab_pin.sym} 660 20 0 0 {name=l11 lab=vss}
T {wire load
estimate} 640 100 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 -40 3 1 {name=R5 model=res_high_po spiceprefix=X W=1.41 L=29.37}
C {lab_pin.sym} 800 -60 0 0 {name=l12 lab=vss}
T {R3 7.04 kOhm, pole at 22.4 MHz
with 1.01 pF on vctrl} 750 -120 0 0 0.2 0.2 {}
N 830 -40 1190 -40 {lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 990 -10 0 0 {name=C3 model=cap_mim_m3_1 spiceprefix=X W=6.91 L=6.91 MF=1}
C {lab_pin.sym} 990 20 0 0 {name=l13 lab=vss}
T {C3 0.10 pF plus
20 fF of wire} 970 60 0 0 0.2 0.2 {}
C {capa.sym} 1110 -10 0 0 {name=C5 value=20f}
C {lab_pin.sym} 1110 20 0 0 {name=l14 lab=vss}
T {wire load estimate,
route to both cores} 1090 60 0 0 0.2 0.2 {}
