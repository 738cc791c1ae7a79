v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------
bias.sch    beta multiplier with start-up and gated mirrors
--------------------------------------------------------------------------} -560 -600 0 0 0.4 0.4 {}

P 4 5 -580 -340 100 -340 100 140 -580 140 -580 -340 {dash=5}
T {start-up} -570 -330 0 0 0.3 0.3 {}
P 4 5 120 -340 680 -340 680 140 120 140 120 -340 {dash=5}
T {beta multiplier and off switches} 130 -330 0 0 0.3 0.3 {}
P 4 5 720 -340 1560 -340 1560 140 720 140 720 -340 {dash=5}
T {gated output mirrors} 730 -330 0 0 0.3 0.3 {}
P 4 5 -580 160 400 160 400 480 -580 480 -580 160 {dash=5}
T {enable inverters} -570 170 0 0 0.3 0.3 {}

C {iopin.sym} -540 -480 0 0 {name=p0 lab=vdd}
C {iopin.sym} -540 -450 0 0 {name=p1 lab=vss}
C {ipin.sym} -540 -420 0 0 {name=p2 lab=en}
C {ipin.sym} -540 -390 0 0 {name=p3 lab=en_vco}
C {ipin.sym} -540 -360 0 0 {name=p4 lab=en_div}

N -400 -260 -260 -260 {lab=vdd}
C {lab_pin.sym} -400 -260 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=M21 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
N -380 -260 -380 -230 {lab=vdd}
N -380 -200 -360 -200 {lab=vdd}
C {lab_pin.sym} -360 -200 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -420 -200 0 0 {name=l3 lab=en}
T {rearms kick while disabled} -370 -174 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 -200 2 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=10 L=10 MF=1}
N -260 -260 -260 -230 {lab=vdd}
T {0.2 pF against 5 fF
of kick parasitics} -300 -310 0 0 0.18 0.18 {}
N -380 -170 -380 -140 {lab=kick}
N -260 -170 -260 -140 {lab=kick}
N -380 -140 -200 -140 {lab=kick}
C {lab_wire.sym} -320 -140 0 0 {name=l4 lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} -400 -80 0 0 {name=M22 model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
N -380 -140 -380 -110 {lab=kick}
C {lab_pin.sym} -420 -80 0 0 {name=l5 lab=vn}
N -380 -50 -380 -30 {lab=vss}
C {lab_pin.sym} -380 -30 0 0 {name=l6 lab=vss}
N -380 -80 -360 -80 {lab=vss}
C {lab_pin.sym} -360 -80 0 1 {name=l7 lab=vss}
T {clears kick once the core
runs, low leakage} -370 -46 0 0 0.18 0.18 {}
N -200 -140 -200 -80 {lab=kick}
N -200 -80 -140 -80 {lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} -120 -80 0 0 {name=M23 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
N -100 -110 -100 -140 {lab=vp}
C {lab_pin.sym} -100 -140 0 1 {name=l8 lab=vp}
N -100 -80 -80 -80 {lab=vss}
C {lab_pin.sym} -80 -80 0 1 {name=l9 lab=vss}
T {pulls mirror gates
into the core} -90 -56 0 0 0.18 0.18 {}
N -100 -50 -100 -10 {lab=inject}
C {lab_wire.sym} -100 -30 0 1 {name=l10 lab=inject}
C {sky130_fd_pr/nfet_01v8.sym} -120 20 0 0 {name=M24 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} -140 20 0 0 {name=l11 lab=en}
N -100 20 -80 20 {lab=vss}
C {lab_pin.sym} -80 20 0 1 {name=l12 lab=vss}
N -100 50 -100 70 {lab=vn}
C {lab_pin.sym} -100 70 0 1 {name=l13 lab=vn}
T {opens the kick
path when off} -90 44 0 0 0.18 0.18 {}

N 160 -260 600 -260 {lab=vdd}
C {lab_pin.sym} 160 -260 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 1 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=10 L=1 nf=1}
N 180 -260 180 -230 {lab=vdd}
N 180 -200 160 -200 {lab=vdd}
C {lab_pin.sym} 160 -200 0 0 {name=l15 lab=vdd}
T {mirror diode} 130 -174 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=10 L=1 nf=1}
N 420 -260 420 -230 {lab=vdd}
N 420 -200 440 -200 {lab=vdd}
C {lab_pin.sym} 440 -200 0 1 {name=l16 lab=vdd}
T {returns the core current} 430 -174 0 0 0.18 0.18 {}
N 220 -200 380 -200 {lab=vp}
N 180 -170 180 -140 {lab=vp}
N 180 -140 280 -140 {lab=vp}
N 280 -140 280 -200 {lab=vp}
C {lab_wire.sym} 260 -200 0 0 {name=l17 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -230 2 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1}
T {0.8 pF, holds mirror gates to vdd} 250 -300 0 0 0.18 0.18 {}
C {capa.sym} 240 -110 0 0 {name=C3 value=10f}
C {lab_pin.sym} 240 -80 0 0 {name=l18 lab=vss}
T {wire load estimate} 250 -96 0 0 0.18 0.18 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 1 {name=M2 model=nfet_01v8 spiceprefix=X W=20 L=1 nf=4}
N 180 -140 180 -70 {lab=vp}
N 180 -40 160 -40 {lab=vss}
C {lab_pin.sym} 160 -40 0 0 {name=l19 lab=vss}
T {four units, sets
the 1/sqrt(4) ratio} 200 -16 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=5 L=1 nf=1}
N 420 -40 440 -40 {lab=vss}
C {lab_pin.sym} 440 -40 0 1 {name=l20 lab=vss}
T {unit diode, 25 uA core branch} 430 -16 0 0 0.18 0.18 {}
N 420 -170 420 -70 {lab=vn}
N 420 -100 320 -100 {lab=vn}
N 320 -100 320 -40 {lab=vn}
N 220 -40 380 -40 {lab=vn}
C {lab_wire.sym} 360 -100 0 0 {name=l21 lab=vn}
N 180 -10 180 10 {lab=sense}
C {lab_wire.sym} 180 0 0 0 {name=l22 lab=sense}
C {sky130_fd_pr/res_high_po.sym} 180 40 0 0 {name=R1 model=res_high_po spiceprefix=X W=0.69 L=6.7}
C {lab_pin.sym} 160 40 0 0 {name=l23 lab=vss}
T {about 3.5 kOhm, sets 25 uA} 200 60 0 0 0.18 0.18 {}
N 180 70 180 100 {lab=vss}
N 420 -10 420 100 {lab=vss}
N 180 100 600 100 {lab=vss}
C {lab_pin.sym} 600 100 0 1 {name=l24 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 560 -200 0 0 {name=M19 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1}
N 580 -260 580 -230 {lab=vdd}
N 580 -200 600 -200 {lab=vdd}
C {lab_pin.sym} 600 -200 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 540 -200 0 0 {name=l26 lab=en}
N 580 -170 580 -140 {lab=vp}
C {lab_pin.sym} 580 -140 0 1 {name=l27 lab=vp}
T {lifts mirror
gates when off} 590 -130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -40 0 0 {name=M20 model=nfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1}
N 580 -70 580 -90 {lab=vn}
C {lab_pin.sym} 580 -90 0 1 {name=l28 lab=vn}
C {lab_pin.sym} 540 -40 0 0 {name=l29 lab=enb}
N 580 -10 580 100 {lab=vss}
N 580 -40 600 -40 {lab=vss}
C {lab_pin.sym} 600 -40 0 1 {name=l30 lab=vss}
T {grounds core
gate when off} 590 -16 0 0 0.18 0.18 {}

C {opin.sym} 860 0 0 0 {name=p5 lab=ivco}
C {opin.sym} 1060 0 0 0 {name=p6 lab=icml}
C {opin.sym} 1260 0 0 0 {name=p7 lab=irep}
C {opin.sym} 1460 0 0 0 {name=p8 lab=ibuf}
N 740 -260 1400 -260 {lab=vdd}
C {lab_pin.sym} 740 -260 0 0 {name=l31 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -200 0 0 {name=M5 model=pfet_01v8_lvt spiceprefix=X W=40 L=1 nf=4}
N 780 -260 780 -230 {lab=vdd}
N 780 -200 800 -200 {lab=vdd}
C {lab_pin.sym} 800 -200 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 740 -200 0 0 {name=l33 lab=vp}
T {4x core, 100 uA
into two diodes} 790 -174 0 0 0.18 0.18 {}
N 780 -170 780 -130 {lab=dvco}
C {lab_wire.sym} 780 -150 0 0 {name=l34 lab=dvco}
C {sky130_fd_pr/pfet_01v8.sym} 760 -100 0 0 {name=M6 model=pfet_01v8 spiceprefix=X W=4 L=0.15 nf=1}
N 780 -100 800 -100 {lab=vdd}
C {lab_pin.sym} 800 -100 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 740 -100 0 0 {name=l36 lab=vcob}
T {oscillator switch,
20 mV drop} 790 -74 0 0 0.18 0.18 {}
N 780 -70 780 20 {lab=ivco}
N 780 0 860 0 {lab=ivco}
C {capa.sym} 780 50 0 0 {name=C4 value=20f}
C {lab_pin.sym} 780 80 0 0 {name=l37 lab=vss}
T {wire load estimate} 790 90 0 0 0.18 0.18 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -200 0 0 {name=M7 model=pfet_01v8_lvt spiceprefix=X W=40 L=1 nf=4}
N 980 -260 980 -230 {lab=vdd}
N 980 -200 1000 -200 {lab=vdd}
C {lab_pin.sym} 1000 -200 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 940 -200 0 0 {name=l39 lab=vp}
T {4x core, 100 uA
into two diodes} 990 -174 0 0 0.18 0.18 {}
N 980 -170 980 -130 {lab=dcml}
C {lab_wire.sym} 980 -150 0 0 {name=l40 lab=dcml}
C {sky130_fd_pr/pfet_01v8.sym} 960 -100 0 0 {name=M8 model=pfet_01v8 spiceprefix=X W=4 L=0.15 nf=1}
N 980 -100 1000 -100 {lab=vdd}
C {lab_pin.sym} 1000 -100 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 940 -100 0 0 {name=l42 lab=divb}
T {divider switch,
20 mV drop} 990 -74 0 0 0.18 0.18 {}
N 980 -70 980 20 {lab=icml}
N 980 0 1060 0 {lab=icml}
C {capa.sym} 980 50 0 0 {name=C5 value=20f}
C {lab_pin.sym} 980 80 0 0 {name=l43 lab=vss}
T {wire load estimate} 990 90 0 0 0.18 0.18 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -200 0 0 {name=M9 model=pfet_01v8_lvt spiceprefix=X W=20 L=1 nf=2}
N 1180 -260 1180 -230 {lab=vdd}
N 1180 -200 1200 -200 {lab=vdd}
C {lab_pin.sym} 1200 -200 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1140 -200 0 0 {name=l45 lab=vp}
T {2x core, 50 uA
into one diode} 1190 -174 0 0 0.18 0.18 {}
N 1180 -170 1180 -130 {lab=drep}
C {lab_wire.sym} 1180 -150 0 0 {name=l46 lab=drep}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -100 0 0 {name=M10 model=pfet_01v8 spiceprefix=X W=2 L=0.15 nf=1}
N 1180 -100 1200 -100 {lab=vdd}
C {lab_pin.sym} 1200 -100 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1140 -100 0 0 {name=l48 lab=enb}
T {same drop as the
gated outputs} 1190 -74 0 0 0.18 0.18 {}
N 1180 -70 1180 20 {lab=irep}
N 1180 0 1260 0 {lab=irep}
C {capa.sym} 1180 50 0 0 {name=C6 value=20f}
C {lab_pin.sym} 1180 80 0 0 {name=l49 lab=vss}
T {wire load estimate} 1190 90 0 0 0.18 0.18 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -200 0 0 {name=M11 model=pfet_01v8_lvt spiceprefix=X W=40 L=1 nf=4}
N 1380 -260 1380 -230 {lab=vdd}
N 1380 -200 1400 -200 {lab=vdd}
C {lab_pin.sym} 1400 -200 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1340 -200 0 0 {name=l51 lab=vp}
T {4x core, 100 uA
into two diodes} 1390 -174 0 0 0.18 0.18 {}
N 1380 -170 1380 -130 {lab=dbuf}
C {lab_wire.sym} 1380 -150 0 0 {name=l52 lab=dbuf}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -100 0 0 {name=M12 model=pfet_01v8 spiceprefix=X W=4 L=0.15 nf=1}
N 1380 -100 1400 -100 {lab=vdd}
C {lab_pin.sym} 1400 -100 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1340 -100 0 0 {name=l54 lab=enb}
T {same drop as the
gated outputs} 1390 -74 0 0 0.18 0.18 {}
N 1380 -70 1380 20 {lab=ibuf}
N 1380 0 1460 0 {lab=ibuf}
C {capa.sym} 1380 50 0 0 {name=C7 value=20f}
C {lab_pin.sym} 1380 80 0 0 {name=l55 lab=vss}
T {wire load estimate} 1390 90 0 0 0.18 0.18 {}

N -540 200 200 200 {lab=vdd}
C {lab_pin.sym} -540 200 0 0 {name=l56 lab=vdd}
N -540 400 200 400 {lab=vss}
C {lab_pin.sym} -540 400 0 0 {name=l57 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} -440 250 0 0 {name=M13 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} -440 350 0 0 {name=M14 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
N -420 200 -420 220 {lab=vdd}
N -420 380 -420 400 {lab=vss}
N -420 250 -400 250 {lab=vdd}
C {lab_pin.sym} -400 250 0 1 {name=l58 lab=vdd}
N -420 350 -400 350 {lab=vss}
C {lab_pin.sym} -400 350 0 1 {name=l59 lab=vss}
N -460 250 -460 350 {lab=en}
N -520 300 -460 300 {lab=en}
C {lab_pin.sym} -520 300 0 0 {name=l60 lab=en}
N -420 280 -420 320 {lab=enb}
N -420 300 -340 300 {lab=enb}
C {lab_pin.sym} -340 300 0 1 {name=l61 lab=enb}
T {minimum inverter} -470 420 0 0 0.18 0.18 {}

C {sky130_fd_pr/pfet_01v8.sym} -140 250 0 0 {name=M15 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} -140 350 0 0 {name=M16 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
N -120 200 -120 220 {lab=vdd}
N -120 380 -120 400 {lab=vss}
N -120 250 -100 250 {lab=vdd}
C {lab_pin.sym} -100 250 0 1 {name=l62 lab=vdd}
N -120 350 -100 350 {lab=vss}
C {lab_pin.sym} -100 350 0 1 {name=l63 lab=vss}
N -160 250 -160 350 {lab=en_vco}
N -220 300 -160 300 {lab=en_vco}
C {lab_pin.sym} -220 300 0 0 {name=l64 lab=en_vco}
N -120 280 -120 320 {lab=vcob}
N -120 300 -40 300 {lab=vcob}
C {lab_pin.sym} -40 300 0 1 {name=l65 lab=vcob}
T {minimum inverter} -170 420 0 0 0.18 0.18 {}

C {sky130_fd_pr/pfet_01v8.sym} 160 250 0 0 {name=M17 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 160 350 0 0 {name=M18 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
N 180 200 180 220 {lab=vdd}
N 180 380 180 400 {lab=vss}
N 180 250 200 250 {lab=vdd}
C {lab_pin.sym} 200 250 0 1 {name=l66 lab=vdd}
N 180 350 200 350 {lab=vss}
C {lab_pin.sym} 200 350 0 1 {name=l67 lab=vss}
N 140 250 140 350 {lab=en_div}
N 80 300 140 300 {lab=en_div}
C {lab_pin.sym} 80 300 0 0 {name=l68 lab=en_div}
N 180 280 180 320 {lab=divb}
N 180 300 260 300 {lab=divb}
C {lab_pin.sym} 260 300 0 1 {name=l69 lab=divb}
T {minimum inverter} 130 420 0 0 0.18 0.18 {}
