v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -780 -860 1000 -860 {}
L 4 -780 -790 1000 -790 {}
P 4 5 -620 -720 -620 0 20 0 20 -720 -620 -720 {dash=4}
P 4 5 -780 -720 -780 -420 -640 -420 -640 -720 -780 -720 {dash=4}
P 4 5 -20 470 -20 620 300 620 300 470 -20 470 {dash=4}
T {varactor.sch    tuning varactors of one tank and their bias} -760 -845 0 0 0.5 0.5 {}
T {ports} -770 -710 0 0 0.3 0.3 {}
T {bias that ignores vdd and tracks temperature} -610 -710 0 0 0.3 0.3 {}
T {wire load estimate} -10 475 0 0 0.3 0.3 {}
C {iopin.sym} -700 -640 0 1 {name=p0 lab=outp}
C {iopin.sym} -700 -600 0 1 {name=p1 lab=outn}
C {ipin.sym} -700 -560 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -700 -520 0 1 {name=p3 lab=vdd}
C {iopin.sym} -700 -480 0 1 {name=p4 lab=vss}
N -520 -560 -200 -560 {lab=vdd}
C {lab_pin.sym} -520 -560 0 0 {name=l1 lab=vdd}
N -440 -560 -440 -510 {lab=vdd}
N -260 -560 -260 -510 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 -480 0 1 {name=MREF model=pfet_01v8_lvt spiceprefix=X W=8 L=1 nf=2}
N -480 -480 -440 -480 {lab=vdd}
C {lab_pin.sym} -480 -480 0 0 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -280 -480 0 0 {name=MSRC model=pfet_01v8_lvt spiceprefix=X W=64 L=1 nf=8}
N -260 -480 -220 -480 {lab=vdd}
C {lab_pin.sym} -220 -480 0 1 {name=l3 lab=vdd}
N -400 -480 -300 -480 {lab=vref}
C {lab_wire.sym} -330 -480 0 0 {name=l4 sig_type=std_logic lab=vref}
N -440 -450 -440 -420 {lab=vref}
N -440 -420 -360 -420 {lab=vref}
N -360 -420 -360 -480 {lab=vref}
N -440 -420 -440 -390 {lab=vref}
C {sky130_fd_pr/res_xhigh_po.sym} -440 -360 0 0 {name=RREF model=res_xhigh_po spiceprefix=X W=0.35 L=16.5}
N -480 -360 -460 -360 {lab=vss}
C {lab_pin.sym} -480 -360 0 0 {name=l5 lab=vss}
N -440 -330 -440 -40 {lab=vss}
T {120 kOhm, 10 uA reference
from vdd less one Vsg} -600 -320 0 0 0.2 0.2 {}
T {mirror 1:8, 80 uA
into the stack} -420 -640 0 0 0.2 0.2 {}
N -260 -450 -260 -390 {lab=vhigh}
N -260 -420 -120 -420 {lab=vhigh}
C {lab_wire.sym} -160 -420 0 0 {name=l6 sig_type=std_logic lab=vhigh}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -280 -360 0 0 {name=MSTK model=pfet_01v8_lvt spiceprefix=X W=14 L=0.35 nf=2}
N -260 -360 -220 -360 {lab=vhigh}
C {lab_pin.sym} -220 -360 0 1 {name=l7 lab=vhigh}
N -300 -360 -300 -300 {lab=vlow}
N -300 -300 -260 -300 {lab=vlow}
N -260 -330 -260 -270 {lab=vlow}
T {Vsg 0.56 V spaces
the two groups} -420 -390 0 0 0.2 0.2 {}
N -260 -270 -180 -270 {lab=vlow}
C {lab_wire.sym} -220 -270 0 0 {name=l8 sig_type=std_logic lab=vlow}
N -260 -270 -260 -240 {lab=vlow}
N -180 -270 -180 -240 {lab=vlow}
C {sky130_fd_pr/pnp_05v5.sym} -280 -210 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} -200 -210 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
N -300 -210 -300 -150 {lab=vss}
N -300 -150 -260 -150 {lab=vss}
N -260 -180 -260 -40 {lab=vss}
N -220 -210 -220 -150 {lab=vss}
N -220 -150 -180 -150 {lab=vss}
N -180 -180 -180 -40 {lab=vss}
N -520 -40 -180 -40 {lab=vss}
C {lab_pin.sym} -520 -40 0 0 {name=l9 lab=vss}
T {two alike, Veb sets vlow
and falls 1.55 mV/K} -300 -120 0 0 0.2 0.2 {}
P 4 5 -600 40 -600 240 -260 240 -260 40 -600 40 {dash=4}
T {decoupling} -590 45 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -540 140 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=15.7 L=15.7 MF=1}
C {lab_pin.sym} -540 110 0 0 {name=l10 lab=vhigh}
C {lab_pin.sym} -540 170 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 140 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=15.7 L=15.7 MF=1}
C {lab_pin.sym} -420 110 0 0 {name=l12 lab=vlow}
C {lab_pin.sym} -420 170 0 0 {name=l13 lab=vss}
T {0.5 pF each, hold the
bias against gate kicks} -590 200 0 0 0.2 0.2 {}
P 4 5 30 -740 30 -460 960 -460 960 -740 30 -740 {dash=4}
T {high group, outp side} 40 -735 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -650 0 0 {name=CPH model=cap_mim_m3_1 spiceprefix=X W=10.24 L=10.24 MF=1}
N 80 -680 80 -700 {lab=outp}
C {lab_pin.sym} 80 -700 0 0 {name=l20 lab=outp}
C {sky130_fd_pr/res_high_po.sym} 200 -650 2 0 {name=RPH model=res_high_po spiceprefix=X W=0.35 L=3.0}
N 200 -680 200 -700 {lab=vhigh}
C {lab_pin.sym} 200 -700 0 1 {name=l21 lab=vhigh}
N 220 -650 240 -650 {lab=vss}
C {lab_pin.sym} 240 -650 0 1 {name=l22 lab=vss}
N 80 -620 920 -620 {lab=gph}
C {lab_wire.sym} 140 -620 0 0 {name=l23 sig_type=std_logic lab=gph}
T {0.22 pF, cuts the gate
swing to 0.45 V} 40 -605 0 0 0.2 0.2 {}
T {3.3 kOhm gate feed,
settles in 1 ns} 260 -715 0 0 0.2 0.2 {}
T {six alike, 145 MHz/V over both groups} 330 -485 0 0 0.2 0.2 {}
N 280 -500 920 -500 {lab=vctrl}
C {lab_pin.sym} 280 -500 0 0 {name=l24 lab=vctrl}
C {sky130_fd_pr/cap_var_hvt.sym} 320 -560 0 0 {name=XPH0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 320 -620 320 -590 {lab=gph}
N 320 -530 320 -500 {lab=vctrl}
C {lab_pin.sym} 280 -540 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 440 -560 0 0 {name=XPH1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 440 -620 440 -590 {lab=gph}
N 440 -530 440 -500 {lab=vctrl}
C {lab_pin.sym} 400 -540 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 560 -560 0 0 {name=XPH2 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 560 -620 560 -590 {lab=gph}
N 560 -530 560 -500 {lab=vctrl}
C {lab_pin.sym} 520 -540 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 680 -560 0 0 {name=XPH3 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 680 -620 680 -590 {lab=gph}
N 680 -530 680 -500 {lab=vctrl}
C {lab_pin.sym} 640 -540 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 800 -560 0 0 {name=XPH4 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 800 -620 800 -590 {lab=gph}
N 800 -530 800 -500 {lab=vctrl}
C {lab_pin.sym} 760 -540 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 920 -560 0 0 {name=XPH5 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 920 -620 920 -590 {lab=gph}
N 920 -530 920 -500 {lab=vctrl}
C {lab_pin.sym} 880 -540 0 0 {name=l30 lab=vss}
P 4 5 30 -440 30 -160 960 -160 960 -440 30 -440 {dash=4}
T {high group, outn side} 40 -435 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -350 0 0 {name=CNH model=cap_mim_m3_1 spiceprefix=X W=10.24 L=10.24 MF=1}
N 80 -380 80 -400 {lab=outn}
C {lab_pin.sym} 80 -400 0 0 {name=l40 lab=outn}
C {sky130_fd_pr/res_high_po.sym} 200 -350 2 0 {name=RNH model=res_high_po spiceprefix=X W=0.35 L=3.0}
N 200 -380 200 -400 {lab=vhigh}
C {lab_pin.sym} 200 -400 0 1 {name=l41 lab=vhigh}
N 220 -350 240 -350 {lab=vss}
C {lab_pin.sym} 240 -350 0 1 {name=l42 lab=vss}
N 80 -320 920 -320 {lab=gnh}
C {lab_wire.sym} 140 -320 0 0 {name=l43 sig_type=std_logic lab=gnh}
T {0.22 pF, cuts the gate
swing to 0.45 V} 40 -305 0 0 0.2 0.2 {}
T {3.3 kOhm gate feed,
settles in 1 ns} 260 -415 0 0 0.2 0.2 {}
T {six alike, 145 MHz/V over both groups} 330 -185 0 0 0.2 0.2 {}
N 280 -200 920 -200 {lab=vctrl}
C {lab_pin.sym} 280 -200 0 0 {name=l44 lab=vctrl}
C {sky130_fd_pr/cap_var_hvt.sym} 320 -260 0 0 {name=XNH0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 320 -320 320 -290 {lab=gnh}
N 320 -230 320 -200 {lab=vctrl}
C {lab_pin.sym} 280 -240 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 440 -260 0 0 {name=XNH1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 440 -320 440 -290 {lab=gnh}
N 440 -230 440 -200 {lab=vctrl}
C {lab_pin.sym} 400 -240 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 560 -260 0 0 {name=XNH2 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 560 -320 560 -290 {lab=gnh}
N 560 -230 560 -200 {lab=vctrl}
C {lab_pin.sym} 520 -240 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 680 -260 0 0 {name=XNH3 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 680 -320 680 -290 {lab=gnh}
N 680 -230 680 -200 {lab=vctrl}
C {lab_pin.sym} 640 -240 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 800 -260 0 0 {name=XNH4 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 800 -320 800 -290 {lab=gnh}
N 800 -230 800 -200 {lab=vctrl}
C {lab_pin.sym} 760 -240 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 920 -260 0 0 {name=XNH5 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 920 -320 920 -290 {lab=gnh}
N 920 -230 920 -200 {lab=vctrl}
C {lab_pin.sym} 880 -240 0 0 {name=l50 lab=vss}
P 4 5 30 -140 30 140 960 140 960 -140 30 -140 {dash=4}
T {low group, outp side} 40 -135 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -50 0 0 {name=CPL model=cap_mim_m3_1 spiceprefix=X W=10.24 L=10.24 MF=1}
N 80 -80 80 -100 {lab=outp}
C {lab_pin.sym} 80 -100 0 0 {name=l60 lab=outp}
C {sky130_fd_pr/res_high_po.sym} 200 -50 2 0 {name=RPL model=res_high_po spiceprefix=X W=0.35 L=3.0}
N 200 -80 200 -100 {lab=vlow}
C {lab_pin.sym} 200 -100 0 1 {name=l61 lab=vlow}
N 220 -50 240 -50 {lab=vss}
C {lab_pin.sym} 240 -50 0 1 {name=l62 lab=vss}
N 80 -20 920 -20 {lab=gpl}
C {lab_wire.sym} 140 -20 0 0 {name=l63 sig_type=std_logic lab=gpl}
T {0.22 pF, cuts the gate
swing to 0.45 V} 40 -5 0 0 0.2 0.2 {}
T {3.3 kOhm gate feed,
settles in 1 ns} 260 -115 0 0 0.2 0.2 {}
T {six alike, 145 MHz/V over both groups} 330 115 0 0 0.2 0.2 {}
N 280 100 920 100 {lab=vctrl}
C {lab_pin.sym} 280 100 0 0 {name=l64 lab=vctrl}
C {sky130_fd_pr/cap_var_hvt.sym} 320 40 0 0 {name=XPL0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 320 -20 320 10 {lab=gpl}
N 320 70 320 100 {lab=vctrl}
C {lab_pin.sym} 280 60 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 440 40 0 0 {name=XPL1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 440 -20 440 10 {lab=gpl}
N 440 70 440 100 {lab=vctrl}
C {lab_pin.sym} 400 60 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 560 40 0 0 {name=XPL2 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 560 -20 560 10 {lab=gpl}
N 560 70 560 100 {lab=vctrl}
C {lab_pin.sym} 520 60 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 680 40 0 0 {name=XPL3 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 680 -20 680 10 {lab=gpl}
N 680 70 680 100 {lab=vctrl}
C {lab_pin.sym} 640 60 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 800 40 0 0 {name=XPL4 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 800 -20 800 10 {lab=gpl}
N 800 70 800 100 {lab=vctrl}
C {lab_pin.sym} 760 60 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 920 40 0 0 {name=XPL5 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 920 -20 920 10 {lab=gpl}
N 920 70 920 100 {lab=vctrl}
C {lab_pin.sym} 880 60 0 0 {name=l70 lab=vss}
P 4 5 30 160 30 440 960 440 960 160 30 160 {dash=4}
T {low group, outn side} 40 165 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 250 0 0 {name=CNL model=cap_mim_m3_1 spiceprefix=X W=10.24 L=10.24 MF=1}
N 80 220 80 200 {lab=outn}
C {lab_pin.sym} 80 200 0 0 {name=l80 lab=outn}
C {sky130_fd_pr/res_high_po.sym} 200 250 2 0 {name=RNL model=res_high_po spiceprefix=X W=0.35 L=3.0}
N 200 220 200 200 {lab=vlow}
C {lab_pin.sym} 200 200 0 1 {name=l81 lab=vlow}
N 220 250 240 250 {lab=vss}
C {lab_pin.sym} 240 250 0 1 {name=l82 lab=vss}
N 80 280 920 280 {lab=gnl}
C {lab_wire.sym} 140 280 0 0 {name=l83 sig_type=std_logic lab=gnl}
T {0.22 pF, cuts the gate
swing to 0.45 V} 40 295 0 0 0.2 0.2 {}
T {3.3 kOhm gate feed,
settles in 1 ns} 260 185 0 0 0.2 0.2 {}
T {six alike, 145 MHz/V over both groups} 330 415 0 0 0.2 0.2 {}
N 280 400 920 400 {lab=vctrl}
C {lab_pin.sym} 280 400 0 0 {name=l84 lab=vctrl}
C {sky130_fd_pr/cap_var_hvt.sym} 320 340 0 0 {name=XNL0 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 320 280 320 310 {lab=gnl}
N 320 370 320 400 {lab=vctrl}
C {lab_pin.sym} 280 360 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 440 340 0 0 {name=XNL1 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 440 280 440 310 {lab=gnl}
N 440 370 440 400 {lab=vctrl}
C {lab_pin.sym} 400 360 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 560 340 0 0 {name=XNL2 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 560 280 560 310 {lab=gnl}
N 560 370 560 400 {lab=vctrl}
C {lab_pin.sym} 520 360 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 680 340 0 0 {name=XNL3 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 680 280 680 310 {lab=gnl}
N 680 370 680 400 {lab=vctrl}
C {lab_pin.sym} 640 360 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 800 340 0 0 {name=XNL4 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 800 280 800 310 {lab=gnl}
N 800 370 800 400 {lab=vctrl}
C {lab_pin.sym} 760 360 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 920 340 0 0 {name=XNL5 model=cap_var_hvt spiceprefix=X W=12 L=0.3 VM=1}
N 920 280 920 310 {lab=gnl}
N 920 370 920 400 {lab=vctrl}
C {lab_pin.sym} 880 360 0 0 {name=l90 lab=vss}
C {capa.sym} 40 550 0 0 {name=C3 value=5f}
C {lab_pin.sym} 40 520 0 0 {name=l91 lab=vctrl}
C {lab_pin.sym} 40 580 0 0 {name=l92 lab=vss}
