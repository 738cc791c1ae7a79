v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter.sch    first-cut labelled drawing, to be redrawn as a circuit} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p2 lab=vin}
C {opin.sym} -400 120 0 0 {name=p3 lab=vctrl}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 0 -30 0 0 {name=lR1_p lab=vin}
C {lab_pin.sym} 0 30 0 0 {name=lR1_m lab=zero1}
C {lab_pin.sym} -20 0 0 0 {name=lR1_b lab=vss}
T {R1 13.43 kOhm in four units, same unit as the pump reference} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=R2 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 360 -30 0 0 {name=lR2_p lab=zero1}
C {lab_pin.sym} 360 30 0 0 {name=lR2_m lab=zero2}
C {lab_pin.sym} 340 0 0 0 {name=lR2_b lab=vss}
T {R1 unit} 320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R3 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 720 -30 0 0 {name=lR3_p lab=zero2}
C {lab_pin.sym} 720 30 0 0 {name=lR3_m lab=zero3}
C {lab_pin.sym} 700 0 0 0 {name=lR3_b lab=vss}
T {R1 unit} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=R4 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 1080 -30 0 0 {name=lR4_p lab=zero3}
C {lab_pin.sym} 1080 30 0 0 {name=lR4_m lab=zero}
C {lab_pin.sym} 1060 0 0 0 {name=lR4_b lab=vss}
T {R1 unit} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=36.6 L=36.6 MF=16}
C {lab_pin.sym} 1440 -30 0 0 {name=lC1_c0 lab=zero}
C {lab_pin.sym} 1440 30 0 0 {name=lC1_c1 lab=vss}
T {C1 43.3 pF, 66 deg margin with the varactor load on vctrl} 1400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=11.24 L=11.24 MF=1}
C {lab_pin.sym} 1800 -30 0 0 {name=lC2_c0 lab=vin}
C {lab_pin.sym} 1800 30 0 0 {name=lC2_c1 lab=vss}
T {C2 0.26 pF plus about 40 fF of pump and wire} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R5 model=res_high_po spiceprefix=X W=1.41 L=29.37}
C {lab_pin.sym} 0 230 0 0 {name=lR5_p lab=vin}
C {lab_pin.sym} 0 290 0 0 {name=lR5_m lab=vctrl}
C {lab_pin.sym} -20 260 0 0 {name=lR5_b lab=vss}
T {R3 7.04 kOhm, pole at 22.4 MHz with 1.01 pF on vctrl} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 260 0 0 {name=C3 model=cap_mim_m3_1 spiceprefix=X W=6.91 L=6.91 MF=1}
C {lab_pin.sym} 360 230 0 0 {name=lC3_c0 lab=vctrl}
C {lab_pin.sym} 360 290 0 0 {name=lC3_c1 lab=vss}
T {C3 0.10 pF plus 20 fF of wire} 320 310 0 0 0.2 0.2 {}
C {capa.sym} 720 260 0 0 {name=C4 value=10f}
C {lab_pin.sym} 720 230 0 0 {name=lC4_p lab=vin}
C {lab_pin.sym} 720 290 0 0 {name=lC4_m lab=vss}
T {wire load estimate} 680 310 0 0 0.2 0.2 {}
C {capa.sym} 1080 260 0 0 {name=C5 value=20f}
C {lab_pin.sym} 1080 230 0 0 {name=lC5_p lab=vctrl}
C {lab_pin.sym} 1080 290 0 0 {name=lC5_m lab=vss}
T {wire load estimate, route to both cores} 1040 310 0 0 0.2 0.2 {}
