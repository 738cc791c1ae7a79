v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1900 -400 3300 -400 {}
L 4 -1900 -300 3300 -300 {}
T {order_det.sch    reports whether Q lags I at full rate} -1880 -370 0 0 0.6 0.6 {}

C {iopin.sym} -1800 -160 0 0 {name=p0 lab=vdd}
C {iopin.sym} -1800 -120 0 0 {name=p1 lab=vss}
C {ipin.sym} -1800 -80 0 0 {name=p2 lab=ip}
C {ipin.sym} -1800 -40 0 0 {name=p3 lab=in}
C {ipin.sym} -1800 0 0 0 {name=p4 lab=qp}
C {ipin.sym} -1800 40 0 0 {name=p5 lab=qn}
C {ipin.sym} -1800 80 0 0 {name=p6 lab=ibias}
C {ipin.sym} -1800 120 0 0 {name=p7 lab=en}
C {opin.sym} -1800 160 0 0 {name=p8 lab=order_ok}

P 4 5 -1000 -120 -400 -120 -400 240 -1000 240 -1000 -120 {dash=4}
T {I sample clock, from Q} -990 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} -900 10 0 0 {name=R1 model=res_xhigh_po spiceprefix=X W=0.35 L=3 mult=1}
C {lab_pin.sym} -900 -20 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -920 10 0 0 {name=l2 lab=vss}
T {22 kOhm, corner near 70 MHz} -880 -10 0 0 0.2 0.2 {}
N -900 40 -900 55 {lab=i_clock_p}
N -900 55 -900 70 {lab=i_clock_p}
N -900 55 -840 55 {lab=i_clock_p}
C {lab_pin.sym} -840 55 0 1 {name=l3 lab=i_clock_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 100 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=7 L=7 MF=1}
C {lab_pin.sym} -900 130 0 0 {name=l4 lab=qp}
T {0.1 pF, passes 0.9 of the swing} -880 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} -650 10 0 0 {name=R2 model=res_xhigh_po spiceprefix=X W=0.35 L=3 mult=1}
C {lab_pin.sym} -650 -20 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} -670 10 0 0 {name=l6 lab=vss}
N -650 40 -650 55 {lab=i_clock_n}
N -650 55 -650 70 {lab=i_clock_n}
N -650 55 -590 55 {lab=i_clock_n}
C {lab_pin.sym} -590 55 0 1 {name=l7 lab=i_clock_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 100 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=7 L=7 MF=1}
C {lab_pin.sym} -650 130 0 0 {name=l8 lab=qn}

P 4 5 -260 -120 860 -120 860 540 -260 540 -260 -120 {dash=4}
T {I master, follows I while Q is low} -250 -110 0 0 0.3 0.3 {}
N 0 -30 180 -30 {lab=vdd}
C {lab_pin.sym} 0 -30 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R3 model=res_high_po spiceprefix=X W=0.69 L=3.2 mult=1}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 180 0 0 0 {name=R4 model=res_high_po spiceprefix=X W=0.69 L=3.2 mult=1}
C {lab_pin.sym} 160 0 0 0 {name=l11 lab=vss}
T {2.0 kOhm, 0.5 V swing at 4.8 GHz} 210 -20 0 0 0.2 0.2 {}
N 0 30 0 60 {lab=i_master_n}
N 0 60 0 100 {lab=i_master_n}
N 0 60 400 60 {lab=i_master_n}
N 400 60 400 100 {lab=i_master_n}
N -160 60 0 60 {lab=i_master_n}
N 180 30 180 80 {lab=i_master_p}
N 180 80 180 100 {lab=i_master_p}
N 180 80 600 80 {lab=i_master_p}
N 600 80 600 100 {lab=i_master_p}
N 600 80 700 80 {lab=i_master_p}
N 700 80 800 80 {lab=i_master_p}
N 800 80 800 110 {lab=i_master_p}
C {lab_pin.sym} 400 60 0 1 {name=l229 lab=i_master_n}
C {lab_pin.sym} 800 80 0 1 {name=l230 lab=i_master_p}
C {capa.sym} -160 90 0 0 {name=C3 value=2f}
C {lab_pin.sym} -160 120 0 0 {name=l12 lab=vss}
T {wire load estimate} -240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 130 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} -40 130 0 0 {name=l13 lab=ip}
C {lab_pin.sym} 0 130 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 130 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 140 130 0 0 {name=l15 lab=in}
C {lab_pin.sym} 180 130 0 1 {name=l16 lab=vss}
T {sense pair 2 um, small data load on the tank} 20 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 130 0 0 {name=M3 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 360 130 0 0 {name=l17 lab=i_master_p}
C {lab_pin.sym} 400 130 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 130 0 0 {name=M4 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 560 130 0 0 {name=l19 lab=i_master_n}
C {lab_pin.sym} 600 130 0 1 {name=l20 lab=vss}
T {cross pair, as the sense pair} 420 150 0 0 0.2 0.2 {}
C {capa.sym} 700 110 0 0 {name=C4 value=2f}
C {lab_pin.sym} 700 140 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 140 0 0 {name=M5 model=nfet_01v8 spiceprefix=X W=0.42 L=1}
C {lab_pin.sym} 760 140 0 0 {name=l22 lab=disable}
C {lab_pin.sym} 800 140 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 800 170 0 0 {name=l24 lab=vss}
T {weak, starts at 0} 710 190 0 0 0.2 0.2 {}
N 0 160 0 190 {lab=i_master_sense}
N 180 160 180 190 {lab=i_master_sense}
N 0 190 90 190 {lab=i_master_sense}
N 90 190 180 190 {lab=i_master_sense}
N 400 160 400 190 {lab=i_master_hold}
N 600 160 600 190 {lab=i_master_hold}
N 400 190 500 190 {lab=i_master_hold}
N 500 190 600 190 {lab=i_master_hold}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 70 220 0 0 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=7.56 L=0.15 nf=9}
C {lab_pin.sym} 50 220 0 0 {name=l25 lab=i_clock_n}
C {lab_pin.sym} 90 220 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 220 0 0 {name=M7 model=nfet_01v8_lvt spiceprefix=X W=7.56 L=0.15 nf=9}
C {lab_pin.sym} 460 220 0 0 {name=l27 lab=i_clock_p}
C {lab_pin.sym} 500 220 0 1 {name=l28 lab=vss}
T {clock pair, near class B} 520 240 0 0 0.2 0.2 {}
N 90 250 90 280 {lab=i_master_foot}
N 500 250 500 280 {lab=i_master_foot}
N 90 280 300 280 {lab=i_master_foot}
N 300 280 500 280 {lab=i_master_foot}
C {sky130_fd_pr/nfet_01v8.sym} 280 310 0 0 {name=M8 model=nfet_01v8 spiceprefix=X W=6 L=0.15 nf=3}
C {lab_pin.sym} 260 310 0 0 {name=l29 lab=en}
C {lab_pin.sym} 300 310 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 300 340 0 0 {name=l31 lab=vss}
T {foot switch, 50 mV at full current} 320 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 450 0 0 {name=M63 model=nfet_01v8_lvt spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 580 420 0 1 {name=l197 lab=i_master_n}
C {lab_pin.sym} 540 450 0 0 {name=l198 lab=ibias}
C {lab_pin.sym} 580 480 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 580 450 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 450 0 0 {name=M64 model=nfet_01v8_lvt spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 780 420 0 1 {name=l201 lab=i_master_p}
C {lab_pin.sym} 740 450 0 0 {name=l202 lab=ibias}
C {lab_pin.sym} 780 480 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 780 450 0 1 {name=l204 lab=vss}
T {17 uA bleeders as in the divider, outputs below 1.9 V at ff} 40 500 0 0 0.2 0.2 {}

P 4 5 870 -120 1900 -120 1900 540 870 540 870 -120 {dash=4}
T {I slave, follows the master while Q is high} 880 -110 0 0 0.3 0.3 {}
N 1000 -30 1180 -30 {lab=vdd}
C {lab_pin.sym} 1000 -30 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R5 model=res_high_po spiceprefix=X W=0.69 L=3.2 mult=1}
C {lab_pin.sym} 980 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1180 0 0 0 {name=R6 model=res_high_po spiceprefix=X W=0.69 L=3.2 mult=1}
C {lab_pin.sym} 1160 0 0 0 {name=l34 lab=vss}
T {2.0 kOhm, 0.5 V swing at 4.8 GHz} 1210 -20 0 0 0.2 0.2 {}
N 1000 30 1000 60 {lab=i_slave_n}
N 1000 60 1000 100 {lab=i_slave_n}
N 1000 60 1400 60 {lab=i_slave_n}
N 1400 60 1400 100 {lab=i_slave_n}
N 900 60 1000 60 {lab=i_slave_n}
N 1180 30 1180 80 {lab=i_slave_p}
N 1180 80 1180 100 {lab=i_slave_p}
N 1180 80 1600 80 {lab=i_slave_p}
N 1600 80 1600 100 {lab=i_slave_p}
N 1600 80 1700 80 {lab=i_slave_p}
N 1700 80 1800 80 {lab=i_slave_p}
N 1800 80 1800 110 {lab=i_slave_p}
C {lab_pin.sym} 1400 60 0 1 {name=l231 lab=i_slave_n}
C {lab_pin.sym} 1800 80 0 1 {name=l232 lab=i_slave_p}
C {capa.sym} 900 90 0 0 {name=C5 value=2f}
C {lab_pin.sym} 900 120 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 130 0 0 {name=M9 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 960 130 0 0 {name=l36 lab=i_master_p}
C {lab_pin.sym} 1000 130 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 130 0 0 {name=M10 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 1140 130 0 0 {name=l38 lab=i_master_n}
C {lab_pin.sym} 1180 130 0 1 {name=l39 lab=vss}
T {sense pair, as the master} 1020 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 130 0 0 {name=M11 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 1360 130 0 0 {name=l40 lab=i_slave_p}
C {lab_pin.sym} 1400 130 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 130 0 0 {name=M12 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 1560 130 0 0 {name=l42 lab=i_slave_n}
C {lab_pin.sym} 1600 130 0 1 {name=l43 lab=vss}
T {cross pair, as the sense pair} 1420 150 0 0 0.2 0.2 {}
C {capa.sym} 1700 110 0 0 {name=C6 value=2f}
C {lab_pin.sym} 1700 140 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 140 0 0 {name=M13 model=nfet_01v8 spiceprefix=X W=0.42 L=1}
C {lab_pin.sym} 1760 140 0 0 {name=l45 lab=disable}
C {lab_pin.sym} 1800 140 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1800 170 0 0 {name=l47 lab=vss}
T {weak, starts at 0} 1710 190 0 0 0.2 0.2 {}
N 1000 160 1000 190 {lab=i_slave_sense}
N 1180 160 1180 190 {lab=i_slave_sense}
N 1000 190 1090 190 {lab=i_slave_sense}
N 1090 190 1180 190 {lab=i_slave_sense}
N 1400 160 1400 190 {lab=i_slave_hold}
N 1600 160 1600 190 {lab=i_slave_hold}
N 1400 190 1500 190 {lab=i_slave_hold}
N 1500 190 1600 190 {lab=i_slave_hold}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1070 220 0 0 {name=M14 model=nfet_01v8_lvt spiceprefix=X W=7.56 L=0.15 nf=9}
C {lab_pin.sym} 1050 220 0 0 {name=l48 lab=i_clock_p}
C {lab_pin.sym} 1090 220 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 220 0 0 {name=M15 model=nfet_01v8_lvt spiceprefix=X W=7.56 L=0.15 nf=9}
C {lab_pin.sym} 1460 220 0 0 {name=l50 lab=i_clock_n}
C {lab_pin.sym} 1500 220 0 1 {name=l51 lab=vss}
T {clock pair, near class B} 1520 240 0 0 0.2 0.2 {}
N 1090 250 1090 280 {lab=i_slave_foot}
N 1500 250 1500 280 {lab=i_slave_foot}
N 1090 280 1300 280 {lab=i_slave_foot}
N 1300 280 1500 280 {lab=i_slave_foot}
C {sky130_fd_pr/nfet_01v8.sym} 1280 310 0 0 {name=M16 model=nfet_01v8 spiceprefix=X W=6 L=0.15 nf=3}
C {lab_pin.sym} 1260 310 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1300 310 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1300 340 0 0 {name=l54 lab=vss}
T {foot switch, 50 mV at full current} 1320 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 450 0 0 {name=M65 model=nfet_01v8_lvt spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 1580 420 0 1 {name=l205 lab=i_slave_n}
C {lab_pin.sym} 1540 450 0 0 {name=l206 lab=ibias}
C {lab_pin.sym} 1580 480 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1580 450 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 450 0 0 {name=M66 model=nfet_01v8_lvt spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 1780 420 0 1 {name=l209 lab=i_slave_p}
C {lab_pin.sym} 1740 450 0 0 {name=l210 lab=ibias}
C {lab_pin.sym} 1780 480 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1780 450 0 1 {name=l212 lab=vss}
T {17 uA bleeders as in the divider, outputs below 1.9 V at ff} 1040 500 0 0 0.2 0.2 {}

P 4 5 1980 -140 3200 -140 3200 340 1980 340 1980 -140 {dash=4}
T {I converter, CML to CMOS} 1990 -130 0 0 0.3 0.3 {}
N 2120 -80 2420 -80 {lab=header}
N 2420 -80 2720 -80 {lab=header}
C {lab_pin.sym} 2420 -80 0 1 {name=l55 lab=header}
N 2120 -80 2120 -50 {lab=header}
N 2720 -80 2720 -50 {lab=header}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -20 0 1 {name=M17 model=pfet_01v8 spiceprefix=X W=3 L=0.15 nf=2}
C {lab_pin.sym} 2120 -20 0 0 {name=l56 lab=vdd}
T {mirror diode} 2010 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -20 0 0 {name=M18 model=pfet_01v8 spiceprefix=X W=3 L=0.15 nf=2}
C {lab_pin.sym} 2720 -20 0 1 {name=l57 lab=vdd}
T {mirror output, raises convert} 2740 -50 0 0 0.2 0.2 {}
N 2160 -20 2680 -20 {lab=i_mirror}
N 2160 -20 2160 40 {lab=i_mirror}
N 2160 40 2120 40 {lab=i_mirror}
N 2120 10 2120 40 {lab=i_mirror}
N 2120 40 2120 190 {lab=i_mirror}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 100 0 0 {name=M19 model=nfet_01v8_lvt spiceprefix=X W=4 L=0.15 nf=2}
C {lab_pin.sym} 2320 70 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 2280 100 0 0 {name=l59 lab=i_slave_p}
C {lab_pin.sym} 2320 100 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 100 0 0 {name=M20 model=nfet_01v8_lvt spiceprefix=X W=4 L=0.15 nf=2}
C {lab_pin.sym} 2520 70 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2480 100 0 0 {name=l62 lab=i_slave_n}
C {lab_pin.sym} 2520 100 0 1 {name=l63 lab=vss}
T {wide followers, small shift} 2330 40 0 0 0.2 0.2 {}
N 2320 130 2320 160 {lab=i_shift_p}
N 2320 160 2320 190 {lab=i_shift_p}
N 2320 160 2180 160 {lab=i_shift_p}
N 2180 160 2180 220 {lab=i_shift_p}
N 2180 220 2160 220 {lab=i_shift_p}
N 2520 130 2520 160 {lab=i_shift_n}
N 2520 160 2520 190 {lab=i_shift_n}
N 2520 160 2640 160 {lab=i_shift_n}
N 2640 160 2640 220 {lab=i_shift_n}
N 2640 220 2680 220 {lab=i_shift_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 220 0 1 {name=M21 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 2120 220 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 2120 250 0 0 {name=l65 lab=vss}
T {comparator, no tail} 2010 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 220 0 0 {name=M22 model=nfet_01v8_lvt spiceprefix=X W=2.52 L=0.15 nf=3}
C {lab_pin.sym} 2280 220 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 2320 220 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 220 0 0 {name=M23 model=nfet_01v8_lvt spiceprefix=X W=2.52 L=0.15 nf=3}
C {lab_pin.sym} 2480 220 0 0 {name=l68 lab=ibias}
C {lab_pin.sym} 2520 220 0 1 {name=l69 lab=vss}
T {50 uA sinks, one diode each} 2330 270 0 0 0.2 0.2 {}
N 2320 250 2320 280 {lab=follow_foot}
N 2520 250 2520 280 {lab=follow_foot}
N 2320 280 2420 280 {lab=follow_foot}
N 2420 280 2520 280 {lab=follow_foot}
C {lab_pin.sym} 2420 280 0 1 {name=l70 lab=follow_foot}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 220 0 0 {name=M24 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 2720 220 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2720 250 0 0 {name=l72 lab=vss}
N 2720 10 2720 100 {lab=i_convert}
N 2720 100 2720 190 {lab=i_convert}
N 2720 100 2860 100 {lab=i_convert}
N 2860 100 2860 190 {lab=i_convert}
N 2860 100 2960 100 {lab=i_convert}
C {sky130_fd_pr/nfet_01v8.sym} 2840 220 0 0 {name=M25 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 2820 220 0 0 {name=l73 lab=disable}
C {lab_pin.sym} 2860 220 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2860 250 0 0 {name=l75 lab=vss}
T {holds convert low while off} 2800 270 0 0 0.2 0.2 {}
N 2960 40 2960 100 {lab=i_convert}
N 2960 100 2960 160 {lab=i_convert}
N 2960 40 2980 40 {lab=i_convert}
N 2960 160 2980 160 {lab=i_convert}
C {sky130_fd_pr/pfet_01v8.sym} 3000 40 0 0 {name=M26 model=pfet_01v8 spiceprefix=X W=1.5 L=0.15}
C {lab_pin.sym} 3020 10 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 3020 40 0 1 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=M27 model=nfet_01v8 spiceprefix=X W=0.75 L=0.15}
C {lab_pin.sym} 3020 190 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 3020 160 0 1 {name=l79 lab=vss}
T {restores the rails} 3040 180 0 0 0.2 0.2 {}
N 3020 70 3020 100 {lab=i_restore}
N 3020 100 3020 130 {lab=i_restore}
N 3020 100 3120 100 {lab=i_restore}
C {lab_pin.sym} 3120 100 0 1 {name=l80 lab=i_restore}

P 4 5 -1000 680 -400 680 -400 1040 -1000 1040 -1000 680 {dash=4}
T {Q sample clock, from I} -990 690 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} -900 810 0 0 {name=R7 model=res_xhigh_po spiceprefix=X W=0.35 L=3 mult=1}
C {lab_pin.sym} -900 780 0 0 {name=l81 lab=ibias}
C {lab_pin.sym} -920 810 0 0 {name=l82 lab=vss}
T {22 kOhm, corner near 70 MHz} -880 790 0 0 0.2 0.2 {}
N -900 840 -900 855 {lab=q_clock_p}
N -900 855 -900 870 {lab=q_clock_p}
N -900 855 -840 855 {lab=q_clock_p}
C {lab_pin.sym} -840 855 0 1 {name=l83 lab=q_clock_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 900 0 0 {name=C7 model=cap_mim_m3_1 spiceprefix=X W=7 L=7 MF=1}
C {lab_pin.sym} -900 930 0 0 {name=l84 lab=ip}
T {0.1 pF, passes 0.9 of the swing} -880 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} -650 810 0 0 {name=R8 model=res_xhigh_po spiceprefix=X W=0.35 L=3 mult=1}
C {lab_pin.sym} -650 780 0 0 {name=l85 lab=ibias}
C {lab_pin.sym} -670 810 0 0 {name=l86 lab=vss}
N -650 840 -650 855 {lab=q_clock_n}
N -650 855 -650 870 {lab=q_clock_n}
N -650 855 -590 855 {lab=q_clock_n}
C {lab_pin.sym} -590 855 0 1 {name=l87 lab=q_clock_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 900 0 0 {name=C8 model=cap_mim_m3_1 spiceprefix=X W=7 L=7 MF=1}
C {lab_pin.sym} -650 930 0 0 {name=l88 lab=in}

P 4 5 -260 680 860 680 860 1320 -260 1320 -260 680 {dash=4}
T {Q master, follows Q inverted while I is low} -250 690 0 0 0.3 0.3 {}
N 0 770 180 770 {lab=vdd}
C {lab_pin.sym} 0 770 0 0 {name=l89 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R9 model=res_high_po spiceprefix=X W=0.69 L=3.2 mult=1}
C {lab_pin.sym} -20 800 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 180 800 0 0 {name=R10 model=res_high_po spiceprefix=X W=0.69 L=3.2 mult=1}
C {lab_pin.sym} 160 800 0 0 {name=l91 lab=vss}
T {2.0 kOhm, 0.5 V swing at 4.8 GHz} 210 780 0 0 0.2 0.2 {}
N 0 830 0 860 {lab=q_master_n}
N 0 860 0 900 {lab=q_master_n}
N 0 860 400 860 {lab=q_master_n}
N 400 860 400 900 {lab=q_master_n}
N -160 860 0 860 {lab=q_master_n}
N 180 830 180 880 {lab=q_master_p}
N 180 880 180 900 {lab=q_master_p}
N 180 880 600 880 {lab=q_master_p}
N 600 880 600 900 {lab=q_master_p}
N 600 880 700 880 {lab=q_master_p}
N 700 880 800 880 {lab=q_master_p}
N 800 880 800 910 {lab=q_master_p}
C {lab_pin.sym} 400 860 0 1 {name=l233 lab=q_master_n}
C {lab_pin.sym} 800 880 0 1 {name=l234 lab=q_master_p}
C {capa.sym} -160 890 0 0 {name=C9 value=2f}
C {lab_pin.sym} -160 920 0 0 {name=l92 lab=vss}
T {wire load estimate} -240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 930 0 0 {name=M28 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} -40 930 0 0 {name=l93 lab=qn}
C {lab_pin.sym} 0 930 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 930 0 0 {name=M29 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 140 930 0 0 {name=l95 lab=qp}
C {lab_pin.sym} 180 930 0 1 {name=l96 lab=vss}
T {sense pair 2 um, small data load on the tank} 20 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 930 0 0 {name=M30 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 360 930 0 0 {name=l97 lab=q_master_p}
C {lab_pin.sym} 400 930 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 930 0 0 {name=M31 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 560 930 0 0 {name=l99 lab=q_master_n}
C {lab_pin.sym} 600 930 0 1 {name=l100 lab=vss}
T {cross pair, as the sense pair} 420 950 0 0 0.2 0.2 {}
C {capa.sym} 700 910 0 0 {name=C10 value=2f}
C {lab_pin.sym} 700 940 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 940 0 0 {name=M32 model=nfet_01v8 spiceprefix=X W=0.42 L=1}
C {lab_pin.sym} 760 940 0 0 {name=l102 lab=disable}
C {lab_pin.sym} 800 940 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 800 970 0 0 {name=l104 lab=vss}
T {weak, starts at 0} 710 990 0 0 0.2 0.2 {}
N 0 960 0 990 {lab=q_master_sense}
N 180 960 180 990 {lab=q_master_sense}
N 0 990 90 990 {lab=q_master_sense}
N 90 990 180 990 {lab=q_master_sense}
N 400 960 400 990 {lab=q_master_hold}
N 600 960 600 990 {lab=q_master_hold}
N 400 990 500 990 {lab=q_master_hold}
N 500 990 600 990 {lab=q_master_hold}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 70 1020 0 0 {name=M33 model=nfet_01v8_lvt spiceprefix=X W=7.56 L=0.15 nf=9}
C {lab_pin.sym} 50 1020 0 0 {name=l105 lab=q_clock_n}
C {lab_pin.sym} 90 1020 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1020 0 0 {name=M34 model=nfet_01v8_lvt spiceprefix=X W=7.56 L=0.15 nf=9}
C {lab_pin.sym} 460 1020 0 0 {name=l107 lab=q_clock_p}
C {lab_pin.sym} 500 1020 0 1 {name=l108 lab=vss}
T {clock pair, near class B} 520 1040 0 0 0.2 0.2 {}
N 90 1050 90 1080 {lab=q_master_foot}
N 500 1050 500 1080 {lab=q_master_foot}
N 90 1080 300 1080 {lab=q_master_foot}
N 300 1080 500 1080 {lab=q_master_foot}
C {sky130_fd_pr/nfet_01v8.sym} 280 1110 0 0 {name=M35 model=nfet_01v8 spiceprefix=X W=6 L=0.15 nf=3}
C {lab_pin.sym} 260 1110 0 0 {name=l109 lab=en}
C {lab_pin.sym} 300 1110 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 300 1140 0 0 {name=l111 lab=vss}
T {foot switch, 50 mV at full current} 320 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1250 0 0 {name=M67 model=nfet_01v8_lvt spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 580 1220 0 1 {name=l213 lab=q_master_n}
C {lab_pin.sym} 540 1250 0 0 {name=l214 lab=ibias}
C {lab_pin.sym} 580 1280 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 580 1250 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1250 0 0 {name=M68 model=nfet_01v8_lvt spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 780 1220 0 1 {name=l217 lab=q_master_p}
C {lab_pin.sym} 740 1250 0 0 {name=l218 lab=ibias}
C {lab_pin.sym} 780 1280 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 780 1250 0 1 {name=l220 lab=vss}
T {17 uA bleeders as in the divider, outputs below 1.9 V at ff} 40 1300 0 0 0.2 0.2 {}

P 4 5 870 680 1900 680 1900 1320 870 1320 870 680 {dash=4}
T {Q slave, follows the master while I is high} 880 690 0 0 0.3 0.3 {}
N 1000 770 1180 770 {lab=vdd}
C {lab_pin.sym} 1000 770 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1000 800 0 0 {name=R11 model=res_high_po spiceprefix=X W=0.69 L=3.2 mult=1}
C {lab_pin.sym} 980 800 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1180 800 0 0 {name=R12 model=res_high_po spiceprefix=X W=0.69 L=3.2 mult=1}
C {lab_pin.sym} 1160 800 0 0 {name=l114 lab=vss}
T {2.0 kOhm, 0.5 V swing at 4.8 GHz} 1210 780 0 0 0.2 0.2 {}
N 1000 830 1000 860 {lab=q_slave_n}
N 1000 860 1000 900 {lab=q_slave_n}
N 1000 860 1400 860 {lab=q_slave_n}
N 1400 860 1400 900 {lab=q_slave_n}
N 900 860 1000 860 {lab=q_slave_n}
N 1180 830 1180 880 {lab=q_slave_p}
N 1180 880 1180 900 {lab=q_slave_p}
N 1180 880 1600 880 {lab=q_slave_p}
N 1600 880 1600 900 {lab=q_slave_p}
N 1600 880 1700 880 {lab=q_slave_p}
N 1700 880 1800 880 {lab=q_slave_p}
N 1800 880 1800 910 {lab=q_slave_p}
C {lab_pin.sym} 1400 860 0 1 {name=l235 lab=q_slave_n}
C {lab_pin.sym} 1800 880 0 1 {name=l236 lab=q_slave_p}
C {capa.sym} 900 890 0 0 {name=C11 value=2f}
C {lab_pin.sym} 900 920 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 930 0 0 {name=M36 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 960 930 0 0 {name=l116 lab=q_master_p}
C {lab_pin.sym} 1000 930 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 930 0 0 {name=M37 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 1140 930 0 0 {name=l118 lab=q_master_n}
C {lab_pin.sym} 1180 930 0 1 {name=l119 lab=vss}
T {sense pair, as the master} 1020 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 930 0 0 {name=M38 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 1360 930 0 0 {name=l120 lab=q_slave_p}
C {lab_pin.sym} 1400 930 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 930 0 0 {name=M39 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 1560 930 0 0 {name=l122 lab=q_slave_n}
C {lab_pin.sym} 1600 930 0 1 {name=l123 lab=vss}
T {cross pair, as the sense pair} 1420 950 0 0 0.2 0.2 {}
C {capa.sym} 1700 910 0 0 {name=C12 value=2f}
C {lab_pin.sym} 1700 940 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 940 0 0 {name=M40 model=nfet_01v8 spiceprefix=X W=0.42 L=1}
C {lab_pin.sym} 1760 940 0 0 {name=l125 lab=disable}
C {lab_pin.sym} 1800 940 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1800 970 0 0 {name=l127 lab=vss}
T {weak, starts at 0} 1710 990 0 0 0.2 0.2 {}
N 1000 960 1000 990 {lab=q_slave_sense}
N 1180 960 1180 990 {lab=q_slave_sense}
N 1000 990 1090 990 {lab=q_slave_sense}
N 1090 990 1180 990 {lab=q_slave_sense}
N 1400 960 1400 990 {lab=q_slave_hold}
N 1600 960 1600 990 {lab=q_slave_hold}
N 1400 990 1500 990 {lab=q_slave_hold}
N 1500 990 1600 990 {lab=q_slave_hold}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1070 1020 0 0 {name=M41 model=nfet_01v8_lvt spiceprefix=X W=7.56 L=0.15 nf=9}
C {lab_pin.sym} 1050 1020 0 0 {name=l128 lab=q_clock_p}
C {lab_pin.sym} 1090 1020 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 1020 0 0 {name=M42 model=nfet_01v8_lvt spiceprefix=X W=7.56 L=0.15 nf=9}
C {lab_pin.sym} 1460 1020 0 0 {name=l130 lab=q_clock_n}
C {lab_pin.sym} 1500 1020 0 1 {name=l131 lab=vss}
T {clock pair, near class B} 1520 1040 0 0 0.2 0.2 {}
N 1090 1050 1090 1080 {lab=q_slave_foot}
N 1500 1050 1500 1080 {lab=q_slave_foot}
N 1090 1080 1300 1080 {lab=q_slave_foot}
N 1300 1080 1500 1080 {lab=q_slave_foot}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1110 0 0 {name=M43 model=nfet_01v8 spiceprefix=X W=6 L=0.15 nf=3}
C {lab_pin.sym} 1260 1110 0 0 {name=l132 lab=en}
C {lab_pin.sym} 1300 1110 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1300 1140 0 0 {name=l134 lab=vss}
T {foot switch, 50 mV at full current} 1320 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1250 0 0 {name=M69 model=nfet_01v8_lvt spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 1580 1220 0 1 {name=l221 lab=q_slave_n}
C {lab_pin.sym} 1540 1250 0 0 {name=l222 lab=ibias}
C {lab_pin.sym} 1580 1280 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1580 1250 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1250 0 0 {name=M70 model=nfet_01v8_lvt spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 1780 1220 0 1 {name=l225 lab=q_slave_p}
C {lab_pin.sym} 1740 1250 0 0 {name=l226 lab=ibias}
C {lab_pin.sym} 1780 1280 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1780 1250 0 1 {name=l228 lab=vss}
T {17 uA bleeders as in the divider, outputs below 1.9 V at ff} 1040 1300 0 0 0.2 0.2 {}

P 4 5 1980 660 3200 660 3200 1140 1980 1140 1980 660 {dash=4}
T {Q converter, CML to CMOS} 1990 670 0 0 0.3 0.3 {}
N 2120 720 2420 720 {lab=header}
N 2420 720 2720 720 {lab=header}
C {lab_pin.sym} 2420 720 0 1 {name=l135 lab=header}
N 2120 720 2120 750 {lab=header}
N 2720 720 2720 750 {lab=header}
C {sky130_fd_pr/pfet_01v8.sym} 2140 780 0 1 {name=M44 model=pfet_01v8 spiceprefix=X W=3 L=0.15 nf=2}
C {lab_pin.sym} 2120 780 0 0 {name=l136 lab=vdd}
T {mirror diode} 2010 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 780 0 0 {name=M45 model=pfet_01v8 spiceprefix=X W=3 L=0.15 nf=2}
C {lab_pin.sym} 2720 780 0 1 {name=l137 lab=vdd}
T {mirror output, raises convert} 2740 750 0 0 0.2 0.2 {}
N 2160 780 2680 780 {lab=q_mirror}
N 2160 780 2160 840 {lab=q_mirror}
N 2160 840 2120 840 {lab=q_mirror}
N 2120 810 2120 840 {lab=q_mirror}
N 2120 840 2120 990 {lab=q_mirror}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 900 0 0 {name=M46 model=nfet_01v8_lvt spiceprefix=X W=4 L=0.15 nf=2}
C {lab_pin.sym} 2320 870 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 2280 900 0 0 {name=l139 lab=q_slave_p}
C {lab_pin.sym} 2320 900 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 900 0 0 {name=M47 model=nfet_01v8_lvt spiceprefix=X W=4 L=0.15 nf=2}
C {lab_pin.sym} 2520 870 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 2480 900 0 0 {name=l142 lab=q_slave_n}
C {lab_pin.sym} 2520 900 0 1 {name=l143 lab=vss}
T {wide followers, small shift} 2330 840 0 0 0.2 0.2 {}
N 2320 930 2320 960 {lab=q_shift_p}
N 2320 960 2320 990 {lab=q_shift_p}
N 2320 960 2180 960 {lab=q_shift_p}
N 2180 960 2180 1020 {lab=q_shift_p}
N 2180 1020 2160 1020 {lab=q_shift_p}
N 2520 930 2520 960 {lab=q_shift_n}
N 2520 960 2520 990 {lab=q_shift_n}
N 2520 960 2640 960 {lab=q_shift_n}
N 2640 960 2640 1020 {lab=q_shift_n}
N 2640 1020 2680 1020 {lab=q_shift_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 1020 0 1 {name=M48 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 2120 1020 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 2120 1050 0 0 {name=l145 lab=vss}
T {comparator, no tail} 2010 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1020 0 0 {name=M49 model=nfet_01v8_lvt spiceprefix=X W=2.52 L=0.15 nf=3}
C {lab_pin.sym} 2280 1020 0 0 {name=l146 lab=ibias}
C {lab_pin.sym} 2320 1020 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1020 0 0 {name=M50 model=nfet_01v8_lvt spiceprefix=X W=2.52 L=0.15 nf=3}
C {lab_pin.sym} 2480 1020 0 0 {name=l148 lab=ibias}
C {lab_pin.sym} 2520 1020 0 1 {name=l149 lab=vss}
T {50 uA sinks, one diode each} 2330 1070 0 0 0.2 0.2 {}
N 2320 1050 2320 1080 {lab=follow_foot}
N 2520 1050 2520 1080 {lab=follow_foot}
N 2320 1080 2420 1080 {lab=follow_foot}
N 2420 1080 2520 1080 {lab=follow_foot}
C {lab_pin.sym} 2420 1080 0 1 {name=l150 lab=follow_foot}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1020 0 0 {name=M51 model=nfet_01v8_lvt spiceprefix=X W=2 L=0.15 nf=2}
C {lab_pin.sym} 2720 1020 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2720 1050 0 0 {name=l152 lab=vss}
N 2720 810 2720 900 {lab=q_convert}
N 2720 900 2720 990 {lab=q_convert}
N 2720 900 2860 900 {lab=q_convert}
N 2860 900 2860 990 {lab=q_convert}
N 2860 900 2960 900 {lab=q_convert}
C {sky130_fd_pr/nfet_01v8.sym} 2840 1020 0 0 {name=M52 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 2820 1020 0 0 {name=l153 lab=disable}
C {lab_pin.sym} 2860 1020 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 2860 1050 0 0 {name=l155 lab=vss}
T {holds convert low while off} 2800 1070 0 0 0.2 0.2 {}
N 2960 840 2960 900 {lab=q_convert}
N 2960 900 2960 960 {lab=q_convert}
N 2960 840 2980 840 {lab=q_convert}
N 2960 960 2980 960 {lab=q_convert}
C {sky130_fd_pr/pfet_01v8.sym} 3000 840 0 0 {name=M53 model=pfet_01v8 spiceprefix=X W=1.5 L=0.15}
C {lab_pin.sym} 3020 810 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 3020 840 0 1 {name=l157 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 960 0 0 {name=M54 model=nfet_01v8 spiceprefix=X W=0.75 L=0.15}
C {lab_pin.sym} 3020 990 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 3020 960 0 1 {name=l159 lab=vss}
T {restores the rails} 3040 980 0 0 0.2 0.2 {}
N 3020 870 3020 900 {lab=q_restore}
N 3020 900 3020 930 {lab=q_restore}
N 3020 900 3120 900 {lab=q_restore}
C {lab_pin.sym} 3120 900 0 1 {name=l160 lab=q_restore}

P 4 5 -260 1340 760 1340 760 1760 -260 1760 -260 1340 {dash=4}
T {enable and shared switches} -250 1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M55 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15}
C {lab_pin.sym} 20 1470 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1620 0 0 {name=M56 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 20 1650 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 20 1620 0 1 {name=l164 lab=vss}
T {enable inverter} 60 1680 0 0 0.2 0.2 {}
N -20 1500 -60 1500 {lab=en}
N -60 1500 -60 1560 {lab=en}
N -60 1560 -60 1620 {lab=en}
N -60 1620 -20 1620 {lab=en}
N -140 1560 -60 1560 {lab=en}
C {lab_pin.sym} -140 1560 0 0 {name=l165 lab=en}
N 20 1530 20 1560 {lab=disable}
N 20 1560 20 1590 {lab=disable}
N 20 1560 120 1560 {lab=disable}
C {lab_pin.sym} 120 1560 0 1 {name=l166 lab=disable}
C {sky130_fd_pr/pfet_01v8.sym} 380 1480 0 0 {name=M57 model=pfet_01v8 spiceprefix=X W=8 L=0.15 nf=4}
C {lab_pin.sym} 360 1480 0 0 {name=l167 lab=disable}
C {lab_pin.sym} 400 1450 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 400 1480 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 400 1510 0 1 {name=l170 lab=header}
T {cuts both converters while off} 420 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 1640 0 0 {name=M58 model=nfet_01v8 spiceprefix=X W=4 L=0.15 nf=2}
C {lab_pin.sym} 360 1640 0 0 {name=l171 lab=en}
C {lab_pin.sym} 400 1610 0 1 {name=l172 lab=follow_foot}
C {lab_pin.sym} 400 1640 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 400 1670 0 0 {name=l174 lab=vss}
T {four follower sinks off while off} 420 1690 0 0 0.2 0.2 {}

P 4 5 900 1340 1900 1340 1900 1760 900 1760 900 1340 {dash=4}
T {bias decoupling and input wires} 910 1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1540 0 0 {name=C13 model=cap_mim_m3_1 spiceprefix=X W=12 L=12 MF=1}
C {lab_pin.sym} 1000 1510 0 0 {name=l175 lab=ibias}
C {lab_pin.sym} 1000 1570 0 0 {name=l176 lab=vss}
T {0.3 pF, quiets the clock bias} 940 1600 0 0 0.2 0.2 {}
C {capa.sym} 1300 1540 0 0 {name=C14 value=5f}
C {lab_pin.sym} 1300 1510 0 0 {name=l177 lab=ip}
C {lab_pin.sym} 1300 1570 0 0 {name=l178 lab=vss}
C {capa.sym} 1440 1540 0 0 {name=C15 value=5f}
C {lab_pin.sym} 1440 1510 0 0 {name=l179 lab=in}
C {lab_pin.sym} 1440 1570 0 0 {name=l180 lab=vss}
C {capa.sym} 1580 1540 0 0 {name=C16 value=5f}
C {lab_pin.sym} 1580 1510 0 0 {name=l181 lab=qp}
C {lab_pin.sym} 1580 1570 0 0 {name=l182 lab=vss}
C {capa.sym} 1720 1540 0 0 {name=C17 value=5f}
C {lab_pin.sym} 1720 1510 0 0 {name=l183 lab=qn}
C {lab_pin.sym} 1720 1570 0 0 {name=l184 lab=vss}
T {wire load estimates, equal on all four} 1280 1600 0 0 0.2 0.2 {}

P 4 5 1980 1340 3200 1340 3200 1760 1980 1760 1980 1340 {dash=4}
T {AND of the two samples, NOR of their inverses} 1990 1350 0 0 0.3 0.3 {}
N 2140 1450 2100 1450 {lab=i_restore}
N 2100 1450 2100 1660 {lab=i_restore}
N 2100 1660 2140 1660 {lab=i_restore}
N 2040 1450 2100 1450 {lab=i_restore}
C {lab_pin.sym} 2040 1450 0 0 {name=l185 lab=i_restore}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1450 0 0 {name=M59 model=pfet_01v8 spiceprefix=X W=1 L=0.15}
C {lab_pin.sym} 2180 1420 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 2180 1450 0 1 {name=l187 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1540 0 0 {name=M60 model=pfet_01v8 spiceprefix=X W=1 L=0.15}
C {lab_pin.sym} 2140 1540 0 0 {name=l188 lab=q_restore}
C {lab_pin.sym} 2180 1540 0 1 {name=l189 lab=vdd}
T {static output, no speed needed} 2220 1490 0 0 0.2 0.2 {}
N 2180 1480 2180 1510 {lab=nor_mid}
N 2180 1570 2180 1600 {lab=order_ok}
N 2180 1600 2180 1630 {lab=order_ok}
N 2180 1600 2380 1600 {lab=order_ok}
N 2380 1600 2380 1630 {lab=order_ok}
N 2380 1600 2560 1600 {lab=order_ok}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1660 0 0 {name=M61 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 2180 1690 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 2180 1660 0 1 {name=l191 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1660 0 0 {name=M62 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15}
C {lab_pin.sym} 2340 1660 0 0 {name=l192 lab=q_restore}
C {lab_pin.sym} 2380 1690 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 2380 1660 0 1 {name=l194 lab=vss}
C {capa.sym} 2560 1630 0 0 {name=C18 value=5f}
C {lab_pin.sym} 2560 1660 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 2560 1600 0 1 {name=l196 lab=order_ok}
T {wire to the logic} 2600 1640 0 0 0.2 0.2 {}
