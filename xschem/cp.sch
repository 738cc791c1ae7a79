v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------------
cp.sch    current-steering charge pump with replica trim
--------------------------------------------------------------------------} -160 -900 0 0 0.4 0.4 {}

P 4 5 -120 -680 1020 -680 1020 170 -120 170 -120 -680 {dash=5}
T {reference, vref across five filter units} -110 -670 0 0 0.3 0.3 {}
P 4 5 1040 -680 1540 -680 1540 -280 1040 -280 1040 -680 {dash=5}
T {trim} 1050 -670 0 0 0.3 0.3 {}
P 4 5 1560 -680 1780 -680 1780 -200 1560 -200 1560 -680 {dash=5}
T {DN mirror} 1570 -670 0 0 0.3 0.3 {}
P 4 5 1800 -680 2500 -680 2500 40 1800 40 1800 -680 {dash=5}
T {UP source, DN source, steering switches} 1810 -670 0 0 0.3 0.3 {}
P 4 5 1400 -140 1780 -140 1780 200 1400 200 1400 -140 {dash=5}
T {hold} 1410 -130 0 0 0.3 0.3 {}
P 4 5 1800 60 2560 60 2560 520 1800 520 1800 60 {dash=5}
T {switch drivers} 1810 70 0 0 0.3 0.3 {}
P 4 5 2520 -680 3340 -680 3340 0 2520 0 2520 -680 {dash=5}
T {dummy follower} 2530 -670 0 0 0.3 0.3 {}
P 4 5 2580 40 3000 40 3000 380 2580 380 2580 40 {dash=5}
T {follower and amplifier bias} 2590 50 0 0 0.3 0.3 {}
P 4 5 3380 -680 4360 -680 4360 0 3380 0 3380 -680 {dash=5}
T {replica amplifier, trims UP to DN} 3390 -670 0 0 0.3 0.3 {}

C {iopin.sym} -100 -800 0 0 {name=p0 lab=vdd}
C {iopin.sym} -100 -770 0 0 {name=p1 lab=vss}
C {ipin.sym} 1880 140 0 0 {name=p2 lab=up}
C {ipin.sym} 1880 260 0 0 {name=p3 lab=upb}
C {ipin.sym} 2240 260 0 0 {name=p4 lab=dn}
C {ipin.sym} 2240 140 0 0 {name=p5 lab=dnb}
C {ipin.sym} 2560 340 0 0 {name=p6 lab=irep}
C {ipin.sym} 1200 -740 0 0 {name=p7 lab=trim1}
C {ipin.sym} 1200 -710 0 0 {name=p8 lab=trim0}
C {ipin.sym} 1880 400 0 0 {name=p9 lab=hold}
C {ipin.sym} 1620 160 0 0 {name=p10 lab=park}
C {ipin.sym} 380 -420 0 0 {name=p11 lab=vref}
C {opin.sym} 1800 -270 0 1 {name=p12 lab=vout}

N 0 -600 4260 -600 {lab=vdd}
C {lab_pin.sym} 0 -600 0 0 {name=l1 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 340 -540 0 1 {name=M1 model=pfet_01v8 spiceprefix=X W=4 L=1 nf=1}
N 320 -600 320 -570 {lab=vdd}
N 320 -540 300 -540 {lab=vdd}
C {lab_pin.sym} 300 -540 0 0 {name=l10 lab=vdd}
T {amplifier bias diode} 200 -515 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -540 0 0 {name=M2 model=pfet_01v8 spiceprefix=X W=4 L=1 nf=1}
N 520 -600 520 -570 {lab=vdd}
N 520 -540 540 -540 {lab=vdd}
C {lab_pin.sym} 540 -540 0 1 {name=l11 lab=vdd}
T {10 uA tail} 530 -516 0 0 0.18 0.18 {}
N 360 -540 480 -540 {lab=vibias}
N 320 -510 320 -390 {lab=vibias}
N 320 -495 420 -495 {lab=vibias}
N 420 -495 420 -540 {lab=vibias}
C {lab_wire.sym} 450 -540 0 0 {name=l12 lab=vibias}
C {sky130_fd_pr/res_high_po.sym} 320 -360 0 0 {name=R5 model=res_high_po spiceprefix=X W=0.35 L=60}
C {lab_pin.sym} 300 -360 0 0 {name=l13 lab=vss}
N 320 -330 320 -310 {lab=vss}
C {lab_pin.sym} 320 -310 0 0 {name=l14 lab=vss}
T {about 60 kOhm, 10 uA} 335 -300 0 0 0.18 0.18 {}

N 520 -510 520 -480 {lab=vitail}
N 480 -480 660 -480 {lab=vitail}
N 480 -480 480 -450 {lab=vitail}
N 660 -480 660 -450 {lab=vitail}
C {lab_wire.sym} 600 -480 0 0 {name=l15 lab=vitail}
C {sky130_fd_pr/pfet_01v8.sym} 460 -420 0 0 {name=M3 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=2}
N 380 -420 440 -420 {lab=vref}
N 480 -420 500 -420 {lab=vdd}
C {lab_pin.sym} 500 -420 0 1 {name=l17 lab=vdd}
T {input pair,
low offset} 490 -396 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -420 0 1 {name=M4 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=2}
C {lab_pin.sym} 700 -420 0 1 {name=l18 lab=vsense}
N 660 -420 640 -420 {lab=vdd}
C {lab_pin.sym} 640 -420 0 0 {name=l19 lab=vdd}
T {input pair,
low offset} 690 -396 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 1 {name=M5 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
N 480 -300 460 -300 {lab=vss}
C {lab_pin.sym} 460 -300 0 0 {name=l20 lab=vss}
T {load mirror} 380 -276 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -300 0 0 {name=M6 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1}
N 660 -300 680 -300 {lab=vss}
C {lab_pin.sym} 680 -300 0 1 {name=l21 lab=vss}
T {load mirror} 670 -276 0 0 0.18 0.18 {}
N 520 -300 620 -300 {lab=vimirror}
N 480 -390 480 -330 {lab=vimirror}
N 480 -360 570 -360 {lab=vimirror}
N 570 -360 570 -300 {lab=vimirror}
C {lab_wire.sym} 540 -360 0 0 {name=l22 lab=vimirror}
N 480 -270 480 -240 {lab=vss}
N 660 -270 660 -240 {lab=vss}
N 460 -240 680 -240 {lab=vss}
C {lab_pin.sym} 460 -240 0 0 {name=l23 lab=vss}
N 660 -390 660 -330 {lab=vigate}
N 660 -360 880 -360 {lab=vigate}
C {lab_wire.sym} 850 -360 0 0 {name=l24 lab=vigate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -330 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=10 L=10 MF=1}
C {lab_pin.sym} 780 -300 0 0 {name=l25 lab=vss}
T {0.2 pF dominant pole} 730 -230 0 0 0.18 0.18 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -360 0 0 {name=M7 model=nfet_01v8 spiceprefix=X W=4 L=0.5 nf=1}
N 920 -360 940 -360 {lab=vss}
C {lab_pin.sym} 940 -360 0 1 {name=l26 lab=vss}
T {pass device} 930 -336 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -480 0 1 {name=M8 model=pfet_01v8 spiceprefix=X W=27 L=1 nf=9}
N 920 -600 920 -510 {lab=vdd}
N 920 -480 900 -480 {lab=vdd}
C {lab_pin.sym} 900 -480 0 0 {name=l27 lab=vdd}
T {nine fixed 3 um units} 790 -455 0 0 0.18 0.18 {}
N 920 -450 920 -390 {lab=pref}
N 920 -420 1000 -420 {lab=pref}
N 1000 -420 1000 -480 {lab=pref}
N 960 -480 1000 -480 {lab=pref}
C {lab_pin.sym} 1000 -420 0 1 {name=l28 lab=pref}
N 920 -330 920 -300 {lab=vsense}
N 920 -315 980 -315 {lab=vsense}
C {lab_pin.sym} 980 -315 0 1 {name=l29 lab=vsense}
C {sky130_fd_pr/res_high_po.sym} 920 -270 0 0 {name=R6 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 900 -270 0 0 {name=l30 lab=vss}
T {reference 13.43 kOhm,
same units as R1
of the filter} 740 -265 0 0 0.18 0.18 {}
N 920 -240 920 -210 {lab=sense1}
C {sky130_fd_pr/res_high_po.sym} 920 -180 0 0 {name=R7 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 900 -180 0 0 {name=l31 lab=vss}
T {reference unit} 800 -150 0 0 0.18 0.18 {}
N 920 -150 920 -120 {lab=sense2}
C {sky130_fd_pr/res_high_po.sym} 920 -90 0 0 {name=R8 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 900 -90 0 0 {name=l32 lab=vss}
T {reference unit} 800 -60 0 0 0.18 0.18 {}
N 920 -60 920 -30 {lab=sense3}
C {sky130_fd_pr/res_high_po.sym} 920 0 0 0 {name=R9 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 900 0 0 0 {name=l33 lab=vss}
T {reference unit} 800 30 0 0 0.18 0.18 {}
N 920 30 920 60 {lab=sense4}
C {sky130_fd_pr/res_high_po.sym} 920 90 0 0 {name=R10 model=res_high_po spiceprefix=X W=1.41 L=13.38}
C {lab_pin.sym} 900 90 0 0 {name=l151 lab=vss}
T {fifth unit, Icp 0.8 of four units
for the 1.27 times Kvco of the
four-group varactor} 760 105 0 0 0.18 0.18 {}
N 920 120 920 140 {lab=vss}
C {lab_pin.sym} 920 140 0 1 {name=l34 lab=vss}
C {lab_wire.sym} 920 45 0 1 {name=l152 lab=sense4}
C {lab_wire.sym} 920 -225 0 1 {name=l35 lab=sense1}
C {lab_wire.sym} 920 -135 0 1 {name=l36 lab=sense2}
C {lab_wire.sym} 920 -45 0 1 {name=l37 lab=sense3}

C {sky130_fd_pr/pfet_01v8.sym} 1100 -480 0 0 {name=M9 model=pfet_01v8 spiceprefix=X W=3 L=1 nf=1}
N 1120 -600 1120 -510 {lab=vdd}
C {lab_pin.sym} 1080 -480 0 0 {name=l38 lab=pref}
N 1120 -480 1140 -480 {lab=vdd}
C {lab_pin.sym} 1140 -480 0 1 {name=l39 lab=vdd}
T {trim0 unit} 1130 -456 0 0 0.18 0.18 {}
N 1120 -450 1120 -410 {lab=trim0x}
C {lab_wire.sym} 1120 -430 0 0 {name=l40 lab=trim0x}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -380 0 0 {name=M10 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 1080 -380 0 0 {name=l41 lab=trim0}
N 1120 -380 1140 -380 {lab=vdd}
C {lab_pin.sym} 1140 -380 0 1 {name=l42 lab=vdd}
T {trim0 switch, 3 uA} 1130 -356 0 0 0.18 0.18 {}
N 1120 -350 1120 -320 {lab=pref}
C {lab_pin.sym} 1120 -320 0 0 {name=l43 lab=pref}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -480 0 0 {name=M11 model=pfet_01v8 spiceprefix=X W=3 L=1 nf=1}
N 1320 -600 1320 -510 {lab=vdd}
C {lab_pin.sym} 1280 -480 0 0 {name=l44 lab=pref}
N 1320 -480 1340 -480 {lab=vdd}
C {lab_pin.sym} 1340 -480 0 1 {name=l45 lab=vdd}
T {trim1 unit, kept single because
W=6 nf=2 hits a broken model bin} 1250 -650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -480 0 0 {name=M36 model=pfet_01v8 spiceprefix=X W=3 L=1 nf=1}
N 1480 -600 1480 -510 {lab=vdd}
C {lab_pin.sym} 1440 -480 0 0 {name=l46 lab=pref}
N 1480 -480 1500 -480 {lab=vdd}
C {lab_pin.sym} 1500 -480 0 1 {name=l47 lab=vdd}
T {trim1 unit} 1440 -400 0 0 0.18 0.18 {}
N 1320 -450 1320 -410 {lab=trim1x}
N 1480 -450 1480 -430 {lab=trim1x}
N 1320 -430 1480 -430 {lab=trim1x}
C {lab_wire.sym} 1400 -430 0 0 {name=l48 lab=trim1x}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -380 0 0 {name=M12 model=pfet_01v8 spiceprefix=X W=2 L=0.15 nf=1}
C {lab_pin.sym} 1280 -380 0 0 {name=l49 lab=trim1}
N 1320 -380 1340 -380 {lab=vdd}
C {lab_pin.sym} 1340 -380 0 1 {name=l50 lab=vdd}
T {trim1 switch, 6 uA} 1330 -356 0 0 0.18 0.18 {}
N 1320 -350 1320 -320 {lab=pref}
C {lab_pin.sym} 1320 -320 0 0 {name=l51 lab=pref}

C {sky130_fd_pr/pfet_01v8.sym} 1620 -480 0 0 {name=M13 model=pfet_01v8 spiceprefix=X W=33 L=1 nf=11}
N 1640 -600 1640 -510 {lab=vdd}
C {lab_pin.sym} 1600 -480 0 0 {name=l52 lab=pref}
N 1640 -480 1660 -480 {lab=vdd}
C {lab_pin.sym} 1660 -480 0 1 {name=l53 lab=vdd}
T {equal to the diode
at code 1} 1650 -456 0 0 0.18 0.18 {}
N 1640 -450 1640 -330 {lab=nref}
N 1640 -400 1700 -400 {lab=nref}
C {lab_pin.sym} 1700 -400 0 1 {name=l54 lab=nref}
N 1640 -360 1580 -360 {lab=nref}
N 1580 -360 1580 -300 {lab=nref}
N 1580 -300 1600 -300 {lab=nref}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -300 0 0 {name=M14 model=nfet_01v8 spiceprefix=X W=7.1 L=1 nf=1}
N 1640 -300 1660 -300 {lab=vss}
C {lab_pin.sym} 1660 -300 0 1 {name=l55 lab=vss}
N 1640 -270 1640 -250 {lab=vss}
C {lab_pin.sym} 1640 -250 0 0 {name=l56 lab=vss}
T {down reference diode, narrow so
the pulse charge meets Icp R1 at tt} 1570 -240 0 0 0.18 0.18 {}

C {sky130_fd_pr/pfet_01v8.sym} 2000 -480 0 0 {name=M15 model=pfet_01v8 spiceprefix=X W=150 L=1 nf=50}
N 2020 -600 2020 -510 {lab=vdd}
C {lab_pin.sym} 1980 -480 0 0 {name=l57 lab=pref}
N 2020 -480 2040 -480 {lab=vdd}
C {lab_pin.sym} 2040 -480 0 1 {name=l58 lab=vdd}
T {50 units, short of down so the trim
device always adds, 3/4 of the first
cut for the measured Kvco} 1820 -650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -480 0 1 {name=M37 model=pfet_01v8_lvt spiceprefix=X W=24 L=1 nf=8}
N 2220 -600 2220 -510 {lab=vdd}
C {lab_pin.sym} 2260 -480 0 1 {name=l59 lab=upctrl}
N 2220 -480 2200 -480 {lab=vdd}
C {lab_pin.sym} 2200 -480 0 0 {name=l60 lab=vdd}
T {trim device, 8 units, covers
UP short of DN with room both ways} 2250 -650 0 0 0.18 0.18 {}
T {LVT, so upctrl
sits near 1.15 V,
clear of the n
pair's tail up to
vout 1.4 V} 2330 -505 0 0 0.18 0.18 {}
N 2020 -450 2020 -370 {lab=upsource}
N 2220 -450 2220 -370 {lab=upsource}
N 2020 -420 2220 -420 {lab=upsource}
C {lab_wire.sym} 2080 -420 0 0 {name=l61 lab=upsource}
C {capa.sym} 2160 -390 0 0 {name=C4 value=5f}
N 2160 -360 2160 -320 {lab=vss}
C {lab_pin.sym} 2160 -320 0 0 {name=l62 lab=vss}
T {wire load estimate} 2230 -415 0 0 0.18 0.18 {}

C {sky130_fd_pr/pfet_01v8.sym} 2000 -340 0 0 {name=M17 model=pfet_01v8 spiceprefix=X W=8 L=0.15 nf=2}
C {lab_pin.sym} 1980 -340 0 0 {name=l63 lab=upvout}
N 2020 -340 2040 -340 {lab=vdd}
C {lab_pin.sym} 2040 -340 0 1 {name=l64 lab=vdd}
T {up to output} 2030 -316 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -340 0 1 {name=M18 model=pfet_01v8 spiceprefix=X W=8 L=0.15 nf=2}
C {lab_pin.sym} 2260 -340 0 1 {name=l65 lab=updummy}
N 2220 -340 2200 -340 {lab=vdd}
C {lab_pin.sym} 2200 -340 0 0 {name=l66 lab=vdd}
T {up to dummy} 2250 -316 0 0 0.18 0.18 {}
N 2020 -310 2020 -230 {lab=vout}
N 1800 -270 2020 -270 {lab=vout}
C {capa.sym} 1880 -240 0 0 {name=C3 value=10f}
C {lab_pin.sym} 1880 -210 0 0 {name=l67 lab=vss}
T {wire load estimate} 1820 -190 0 0 0.18 0.18 {}
N 2220 -310 2220 -230 {lab=dummy}
N 2220 -270 2460 -270 {lab=dummy}
C {lab_pin.sym} 2460 -270 0 1 {name=l68 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -240 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=30 L=30 MF=1}
C {lab_pin.sym} 2400 -210 0 0 {name=l69 lab=vss}
T {1.8 pF, holds the dummy
through one-sided pulses
the amplifier cannot follow} 2300 -170 0 0 0.18 0.18 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M19 model=nfet_01v8 spiceprefix=X W=4 L=0.15 nf=1}
C {lab_pin.sym} 1980 -200 0 0 {name=l70 lab=dnvout}
N 2020 -200 2040 -200 {lab=vss}
C {lab_pin.sym} 2040 -200 0 1 {name=l71 lab=vss}
T {down to output} 2030 -176 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -200 0 1 {name=M20 model=nfet_01v8 spiceprefix=X W=4 L=0.15 nf=1}
C {lab_pin.sym} 2260 -200 0 1 {name=l72 lab=dndummy}
N 2220 -200 2200 -200 {lab=vss}
C {lab_pin.sym} 2200 -200 0 0 {name=l73 lab=vss}
T {down to dummy} 2130 -176 0 0 0.18 0.18 {}
N 2020 -170 2020 -140 {lab=dnsource}
N 2220 -170 2220 -140 {lab=dnsource}
N 1960 -140 2220 -140 {lab=dnsource}
N 2120 -140 2120 -110 {lab=dnsource}
C {lab_wire.sym} 2180 -140 0 0 {name=l74 lab=dnsource}
C {capa.sym} 1960 -110 0 0 {name=C5 value=5f}
C {lab_pin.sym} 1960 -80 0 0 {name=l75 lab=vss}
T {wire load estimate} 1830 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -80 0 0 {name=M16 model=nfet_01v8 spiceprefix=X W=36 L=1 nf=6}
C {lab_pin.sym} 2080 -80 0 0 {name=l76 lab=nref}
N 2120 -80 2140 -80 {lab=vss}
C {lab_pin.sym} 2140 -80 0 1 {name=l77 lab=vss}
N 2120 -50 2120 -30 {lab=vss}
C {lab_pin.sym} 2120 -30 0 0 {name=l78 lab=vss}
T {six 6 um units, Icp 150 uA
for 2.8 MHz at 200 MHz/V} 2150 -25 0 0 0.18 0.18 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 20 0 0 {name=M34 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 1480 20 0 0 {name=l79 lab=hold}
N 1520 20 1540 20 {lab=vss}
C {lab_pin.sym} 1540 20 0 1 {name=l80 lab=vss}
T {parks vout at
the park tap in hold} 1530 110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 20 2 1 {name=M35 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 1680 20 0 0 {name=l81 lab=holdb}
N 1720 20 1740 20 {lab=vdd}
C {lab_pin.sym} 1740 20 0 1 {name=l82 lab=vdd}
T {parks vout at
the park tap in hold} 1670 110 0 0 0.18 0.18 {}
N 1520 -10 1520 -40 {lab=vout}
N 1720 -10 1720 -40 {lab=vout}
N 1520 -40 1720 -40 {lab=vout}
N 1620 -40 1620 -70 {lab=vout}
C {lab_pin.sym} 1620 -70 0 0 {name=l83 lab=vout}
N 1520 50 1520 80 {lab=park}
N 1720 50 1720 80 {lab=park}
N 1520 80 1720 80 {lab=park}
N 1620 80 1620 160 {lab=park}

N 1880 140 1940 140 {lab=up}
C {sky130_stdcells/nand2_1.sym} 2000 160 0 0 {name=X2 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
N 1900 180 1940 180 {lab=holdb}
C {lab_pin.sym} 1900 180 0 0 {name=l85 lab=holdb}
N 2060 160 2120 160 {lab=upvout}
C {lab_pin.sym} 2120 160 0 1 {name=l86 lab=upvout}
T {low when up and not hold} 1930 200 0 0 0.18 0.18 {}
N 1880 260 1940 260 {lab=upb}
C {sky130_stdcells/nor2_1.sym} 2000 280 0 0 {name=X3 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
N 1900 300 1940 300 {lab=hold}
C {lab_pin.sym} 1900 300 0 0 {name=l87 lab=hold}
N 2060 280 2120 280 {lab=updummy}
C {lab_pin.sym} 2120 280 0 1 {name=l88 lab=updummy}
T {low unless up and not hold} 1930 320 0 0 0.18 0.18 {}
N 2240 140 2300 140 {lab=dnb}
C {sky130_stdcells/nor2_2.sym} 2360 160 0 0 {name=X4 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
N 2260 180 2300 180 {lab=hold}
C {lab_pin.sym} 2260 180 0 0 {name=l89 lab=hold}
N 2420 160 2480 160 {lab=dnvout}
C {lab_pin.sym} 2480 160 0 1 {name=l90 lab=dnvout}
T {high when dn and not hold, strong
pull-up matches the up on-time} 2290 200 0 0 0.18 0.18 {}
N 2240 260 2300 260 {lab=dn}
C {sky130_stdcells/nand2_1.sym} 2360 280 0 0 {name=X5 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
N 2260 300 2300 300 {lab=holdb}
C {lab_pin.sym} 2260 300 0 0 {name=l91 lab=holdb}
N 2420 280 2480 280 {lab=dndummy}
C {lab_pin.sym} 2480 280 0 1 {name=l92 lab=dndummy}
T {high unless dn and not hold} 2290 320 0 0 0.18 0.18 {}
N 1880 400 1960 400 {lab=hold}
C {sky130_stdcells/inv_1.sym} 2000 400 0 0 {name=X1 VPWR=vdd VGND=vss VPB=vdd VNB=vss}
N 2040 400 2100 400 {lab=holdb}
C {lab_pin.sym} 2100 400 0 1 {name=l93 lab=holdb}
T {hold inverse} 1960 440 0 0 0.18 0.18 {}

N 2600 160 2660 160 {lab=irep}
N 2660 160 2660 210 {lab=irep}
N 2620 240 2600 240 {lab=irep}
N 2600 160 2600 340 {lab=irep}
N 2560 340 2600 340 {lab=irep}
C {sky130_fd_pr/nfet_01v8.sym} 2640 240 0 0 {name=M21 model=nfet_01v8 spiceprefix=X W=8 L=1 nf=2}
N 2660 240 2680 240 {lab=vss}
C {lab_pin.sym} 2680 240 0 1 {name=l94 lab=vss}
N 2660 270 2660 290 {lab=vss}
C {lab_pin.sym} 2660 290 0 0 {name=l95 lab=vss}
T {irep diode, 50 uA} 2670 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 100 0 0 {name=M24 model=pfet_01v8 spiceprefix=X W=4 L=1 nf=1}
N 2860 70 2860 60 {lab=vdd}
C {lab_pin.sym} 2860 60 0 1 {name=l96 lab=vdd}
N 2860 100 2880 100 {lab=vdd}
C {lab_pin.sym} 2880 100 0 1 {name=l97 lab=vdd}
T {p tail diode} 2890 124 0 0 0.18 0.18 {}
N 2860 130 2860 210 {lab=pbias}
N 2860 160 2800 160 {lab=pbias}
N 2800 160 2800 100 {lab=pbias}
N 2800 100 2820 100 {lab=pbias}
N 2860 180 2940 180 {lab=pbias}
C {lab_pin.sym} 2940 180 0 1 {name=l98 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 2840 240 0 0 {name=M23 model=nfet_01v8 spiceprefix=X W=2 L=1 nf=1}
C {lab_pin.sym} 2820 240 0 0 {name=l99 lab=irep}
N 2860 240 2880 240 {lab=vss}
C {lab_pin.sym} 2880 240 0 1 {name=l100 lab=vss}
N 2860 270 2860 290 {lab=vss}
C {lab_pin.sym} 2860 290 0 0 {name=l101 lab=vss}
T {12.5 uA} 2890 264 0 0 0.18 0.18 {}

C {sky130_fd_pr/pfet_01v8.sym} 2640 -480 0 1 {name=M28 model=pfet_01v8 spiceprefix=X W=4 L=4 nf=1}
N 2620 -600 2620 -510 {lab=vdd}
N 2620 -480 2600 -480 {lab=vdd}
C {lab_pin.sym} 2600 -480 0 0 {name=l102 lab=vdd}
T {n pair load, long
for low offset} 2540 -560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -480 0 0 {name=M29 model=pfet_01v8 spiceprefix=X W=4 L=4 nf=1}
N 2820 -600 2820 -510 {lab=vdd}
N 2820 -480 2840 -480 {lab=vdd}
C {lab_pin.sym} 2840 -480 0 1 {name=l103 lab=vdd}
T {n pair load, long
for low offset} 2830 -456 0 0 0.18 0.18 {}
N 2660 -480 2780 -480 {lab=nload}
N 2620 -450 2620 -370 {lab=nload}
N 2620 -420 2720 -420 {lab=nload}
N 2720 -420 2720 -480 {lab=nload}
C {lab_wire.sym} 2700 -480 0 0 {name=l104 lab=nload}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -340 0 0 {name=M26 model=nfet_01v8 spiceprefix=X W=4 L=0.5 nf=1}
C {lab_pin.sym} 2580 -340 0 0 {name=l105 lab=vout}
N 2620 -340 2640 -340 {lab=vss}
C {lab_pin.sym} 2640 -340 0 1 {name=l106 lab=vss}
T {n pair, upper range} 2630 -316 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 -340 0 1 {name=M27 model=nfet_01v8 spiceprefix=X W=4 L=0.5 nf=1}
N 2820 -340 2800 -340 {lab=vss}
C {lab_pin.sym} 2800 -340 0 0 {name=l107 lab=vss}
T {n pair, upper range} 2850 -316 0 0 0.18 0.18 {}
N 2820 -450 2820 -370 {lab=dummy}
N 2820 -410 2900 -410 {lab=dummy}
N 2900 -410 2900 -340 {lab=dummy}
N 2860 -340 2900 -340 {lab=dummy}
N 2900 -410 2960 -410 {lab=dummy}
C {lab_pin.sym} 2960 -410 0 1 {name=l108 lab=dummy}
N 2620 -310 2620 -280 {lab=ntail}
N 2820 -310 2820 -280 {lab=ntail}
N 2620 -280 2820 -280 {lab=ntail}
N 2720 -280 2720 -230 {lab=ntail}
C {lab_wire.sym} 2780 -280 0 0 {name=l109 lab=ntail}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -200 0 0 {name=M22 model=nfet_01v8 spiceprefix=X W=2 L=1 nf=1}
C {lab_pin.sym} 2680 -200 0 0 {name=l110 lab=irep}
N 2720 -200 2740 -200 {lab=vss}
C {lab_pin.sym} 2740 -200 0 1 {name=l111 lab=vss}
N 2720 -170 2720 -150 {lab=vss}
C {lab_pin.sym} 2720 -150 0 0 {name=l112 lab=vss}
T {12.5 uA} 2730 -176 0 0 0.18 0.18 {}

C {sky130_fd_pr/pfet_01v8.sym} 3100 -480 0 0 {name=M25 model=pfet_01v8 spiceprefix=X W=4 L=1 nf=1}
N 3120 -600 3120 -510 {lab=vdd}
C {lab_pin.sym} 3080 -480 0 0 {name=l113 lab=pbias}
N 3120 -480 3140 -480 {lab=vdd}
C {lab_pin.sym} 3140 -480 0 1 {name=l114 lab=vdd}
T {12.5 uA} 3130 -456 0 0 0.18 0.18 {}
N 3120 -450 3120 -400 {lab=ptail}
N 3020 -400 3220 -400 {lab=ptail}
N 3020 -400 3020 -370 {lab=ptail}
N 3220 -400 3220 -370 {lab=ptail}
C {lab_wire.sym} 3170 -400 0 0 {name=l115 lab=ptail}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -340 0 0 {name=M30 model=pfet_01v8 spiceprefix=X W=8 L=0.5 nf=1}
C {lab_pin.sym} 2980 -340 0 0 {name=l116 lab=vout}
N 3020 -340 3040 -340 {lab=vdd}
C {lab_pin.sym} 3040 -340 0 1 {name=l117 lab=vdd}
T {p pair, lower range} 3030 -316 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -340 0 1 {name=M31 model=pfet_01v8 spiceprefix=X W=8 L=0.5 nf=1}
N 3220 -340 3200 -340 {lab=vdd}
C {lab_pin.sym} 3200 -340 0 0 {name=l118 lab=vdd}
T {p pair, lower range} 3230 -316 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 -200 0 1 {name=M32 model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1}
N 3020 -200 3000 -200 {lab=vss}
C {lab_pin.sym} 3000 -200 0 0 {name=l119 lab=vss}
N 3020 -170 3020 -150 {lab=vss}
C {lab_pin.sym} 3020 -150 0 0 {name=l120 lab=vss}
T {p pair load, long
for low offset} 2910 -130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -200 0 0 {name=M33 model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1}
N 3220 -200 3240 -200 {lab=vss}
C {lab_pin.sym} 3240 -200 0 1 {name=l121 lab=vss}
N 3220 -170 3220 -150 {lab=vss}
C {lab_pin.sym} 3220 -150 0 0 {name=l122 lab=vss}
T {p pair load, long
for low offset} 3180 -130 0 0 0.18 0.18 {}
N 3060 -200 3180 -200 {lab=pload}
N 3020 -310 3020 -230 {lab=pload}
N 3020 -260 3120 -260 {lab=pload}
N 3120 -260 3120 -200 {lab=pload}
C {lab_wire.sym} 3100 -200 0 0 {name=l123 lab=pload}
N 3220 -310 3220 -230 {lab=dummy}
N 3260 -340 3280 -340 {lab=dummy}
N 3280 -340 3280 -270 {lab=dummy}
N 3220 -270 3280 -270 {lab=dummy}
N 3280 -270 3320 -270 {lab=dummy}
C {lab_pin.sym} 3320 -270 0 1 {name=l124 lab=dummy}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3540 -480 0 1 {name=M41 model=pfet_01v8_lvt spiceprefix=X W=4 L=4 nf=1}
N 3520 -600 3520 -510 {lab=vdd}
N 3520 -480 3500 -480 {lab=vdd}
C {lab_pin.sym} 3500 -480 0 0 {name=l125 lab=vdd}
T {n pair load,
LVT so eload
near 1.08 V
keeps the pair
saturated to
vout 1.4 V} 3395 -590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -480 0 0 {name=M42 model=pfet_01v8_lvt spiceprefix=X W=4 L=4 nf=1}
N 3720 -600 3720 -510 {lab=vdd}
N 3720 -480 3740 -480 {lab=vdd}
C {lab_pin.sym} 3740 -480 0 1 {name=l126 lab=vdd}
T {n pair load, LVT, drain
near eload at upctrl} 3730 -456 0 0 0.18 0.18 {}
N 3560 -480 3680 -480 {lab=eload}
N 3520 -450 3520 -370 {lab=eload}
N 3520 -420 3620 -420 {lab=eload}
N 3620 -420 3620 -480 {lab=eload}
C {lab_wire.sym} 3600 -480 0 0 {name=l127 lab=eload}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -340 0 0 {name=M39 model=nfet_01v8 spiceprefix=X W=4 L=0.5 nf=1}
C {lab_pin.sym} 3480 -340 0 0 {name=l128 lab=dummy}
N 3520 -340 3540 -340 {lab=vss}
C {lab_pin.sym} 3540 -340 0 1 {name=l129 lab=vss}
T {n pair, upper range} 3530 -316 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3740 -340 0 1 {name=M40 model=nfet_01v8 spiceprefix=X W=4 L=0.5 nf=1}
C {lab_pin.sym} 3760 -340 0 1 {name=l130 lab=vout}
N 3720 -340 3700 -340 {lab=vss}
C {lab_pin.sym} 3700 -340 0 0 {name=l131 lab=vss}
T {n pair, upper range} 3750 -316 0 0 0.18 0.18 {}
N 3720 -450 3720 -370 {lab=upctrl}
N 3720 -410 3800 -410 {lab=upctrl}
C {lab_pin.sym} 3800 -410 0 1 {name=l132 lab=upctrl}
N 3520 -310 3520 -280 {lab=etail}
N 3720 -310 3720 -280 {lab=etail}
N 3520 -280 3720 -280 {lab=etail}
N 3620 -280 3620 -230 {lab=etail}
C {lab_wire.sym} 3680 -280 0 0 {name=l133 lab=etail}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=M38 model=nfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 3580 -200 0 0 {name=l134 lab=irep}
N 3620 -200 3640 -200 {lab=vss}
C {lab_pin.sym} 3640 -200 0 1 {name=l135 lab=vss}
N 3620 -170 3620 -150 {lab=vss}
C {lab_pin.sym} 3620 -150 0 0 {name=l136 lab=vss}
T {3 uA, slow integrator} 3630 -176 0 0 0.18 0.18 {}

C {sky130_fd_pr/pfet_01v8.sym} 4000 -480 0 0 {name=M43 model=pfet_01v8 spiceprefix=X W=1 L=1 nf=1}
N 4020 -600 4020 -510 {lab=vdd}
C {lab_pin.sym} 3980 -480 0 0 {name=l137 lab=pbias}
N 4020 -480 4040 -480 {lab=vdd}
C {lab_pin.sym} 4040 -480 0 1 {name=l138 lab=vdd}
T {3 uA} 4030 -456 0 0 0.18 0.18 {}
N 4020 -450 4020 -400 {lab=eptail}
N 3920 -400 4120 -400 {lab=eptail}
N 3920 -400 3920 -370 {lab=eptail}
N 4120 -400 4120 -370 {lab=eptail}
C {lab_wire.sym} 3960 -400 0 0 {name=l139 lab=eptail}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -340 0 0 {name=M44 model=pfet_01v8 spiceprefix=X W=8 L=0.5 nf=1}
N 3880 -340 3880 -290 {lab=dummy}
C {lab_pin.sym} 3880 -290 0 0 {name=l140 lab=dummy}
N 3920 -340 3940 -340 {lab=vdd}
C {lab_pin.sym} 3940 -340 0 1 {name=l141 lab=vdd}
T {p pair, lower range} 3930 -316 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4140 -340 0 1 {name=M45 model=pfet_01v8 spiceprefix=X W=8 L=0.5 nf=1}
C {lab_pin.sym} 4160 -340 0 1 {name=l142 lab=vout}
N 4120 -340 4100 -340 {lab=vdd}
C {lab_pin.sym} 4100 -340 0 0 {name=l143 lab=vdd}
T {p pair, lower range} 4150 -316 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3940 -200 0 1 {name=M46 model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1}
N 3920 -200 3900 -200 {lab=vss}
C {lab_pin.sym} 3900 -200 0 0 {name=l144 lab=vss}
N 3920 -170 3920 -150 {lab=vss}
C {lab_pin.sym} 3920 -150 0 0 {name=l145 lab=vss}
T {p pair load} 3820 -130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -200 0 0 {name=M47 model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1}
N 4120 -200 4140 -200 {lab=vss}
C {lab_pin.sym} 4140 -200 0 1 {name=l146 lab=vss}
N 4120 -170 4120 -150 {lab=vss}
C {lab_pin.sym} 4120 -150 0 0 {name=l147 lab=vss}
T {p pair load} 4130 -130 0 0 0.18 0.18 {}
N 3960 -200 4080 -200 {lab=epload}
N 3920 -310 3920 -230 {lab=epload}
N 3920 -260 4020 -260 {lab=epload}
N 4020 -260 4020 -200 {lab=epload}
C {lab_wire.sym} 4000 -200 0 0 {name=l148 lab=epload}
N 4120 -310 4120 -230 {lab=upctrl}
N 4120 -270 4240 -270 {lab=upctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4240 -300 2 0 {name=C6 model=cap_mim_m3_1 spiceprefix=X W=32 L=32 MF=1}
N 4240 -330 4240 -360 {lab=vdd}
C {lab_pin.sym} 4240 -360 0 0 {name=l149 lab=vdd}
T {2 pF, integrator well
below the dummy pole} 4190 -180 0 0 0.18 0.18 {}
N 4240 -270 4300 -270 {lab=upctrl}
C {lab_pin.sym} 4300 -270 0 1 {name=l150 lab=upctrl}
