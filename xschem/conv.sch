v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {conv.sch  differential-to-CMOS converter, complementary outputs} -400 -1200 0 0 0.3 0.3 {}
T {conv: each ring node AC-coupled into an inverter held at its own trip point by a feedback
resistor; weak cross-coupled inverters tie the two sides; a second inverter on each side.
OUTP in phase with INP, OUTN with INN. No mirror, no slow node, no bias pin.} -400 -1150 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -500 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l1 lab=AP}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l2 lab=INP}
T {C1,C2: ~200 fF MIM, 2-3x the inverter's
gate; bottom plate on the ring node;
input about 33 fF a pin, two converters
a ring node as three were before} -30 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l3 lab=AN}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l4 lab=INN}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -900 0 0 {name=R1 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -930 0 1 {name=l5 lab=BP}
C {devices/lab_pin.sym} 500 -870 0 1 {name=l6 lab=AP}
C {devices/lab_pin.sym} 480 -900 0 0 {name=l7 lab=VSS}
T {R1,R2: ~150 kohm, the self-bias; while
switching, the input settles in ~12 ns
(corner ~13 MHz, far below 280 MHz);
0.9 Mohm took over 70 ns} 470 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 -900 0 0 {name=R2 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -930 0 1 {name=l8 lab=BN}
C {devices/lab_pin.sym} 1000 -870 0 1 {name=l9 lab=AN}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l11 lab=BP}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l12 lab=AP}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l14 lab=VSS}
T {M1-M4: input inverters, wide and short for
a steep edge at BP/BN: their own trip point
cancels, their drive is what spreads} 470 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l15 lab=BP}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l16 lab=AP}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M3 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l19 lab=BN}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l20 lab=AN}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=M4 L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l23 lab=BN}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l24 lab=AN}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l27 lab=BP}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l28 lab=BN}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l30 lab=VSS}
T {M5-M8: weak cross-coupled inverters, 1/16
of the input inverters; any stronger slows
BP/BN and adds spread} 1570 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l31 lab=BP}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l32 lab=BN}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l35 lab=BN}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l36 lab=BP}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -500 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -470 0 1 {name=l39 lab=BN}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=l40 lab=BP}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 2220 -500 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l43 lab=OUTP}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l44 lab=BP}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l46 lab=VSS}
T {M9-M12: output inverters; 3/6 against
2/4 and 4/8 gave the least spread (its
trip offset against BP's slope)} 2770 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -500 0 0 {name=M10 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -470 0 1 {name=l47 lab=OUTP}
C {devices/lab_pin.sym} 2780 -500 0 0 {name=l48 lab=BP}
C {devices/lab_pin.sym} 2820 -530 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 2820 -500 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -100 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -130 0 1 {name=l51 lab=OUTN}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l52 lab=BN}
C {devices/lab_pin.sym} 3420 -70 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 3420 -100 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -500 0 0 {name=M12 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -470 0 1 {name=l55 lab=OUTN}
C {devices/lab_pin.sym} 3380 -500 0 0 {name=l56 lab=BN}
C {devices/lab_pin.sym} 3420 -530 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 3420 -500 0 1 {name=l58 lab=VDD}
T {With no ring swing the input inverters rest at their trip point and the
pair draws about 0.8 mA at tt (the outputs near mid-rail, the drivers' outputs at a rail).} -400 300 0 0 0.2 0.2 {}
