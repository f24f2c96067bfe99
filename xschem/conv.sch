v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {conv.sch  differential-to-CMOS converter} -400 -1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -900 0 0 {name=R1 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -930 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -870 0 1 {name=l2 lab=NB}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l3 lab=VSS}
T {R1: ~150 kohm sets the bias leg,
~7 uA at tt; no bias pin} -30 -850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l4 lab=NB}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l5 lab=NB}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l7 lab=VSS}
T {M1: bias diode, long L for
matching to the tail} -30 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 L=2 W=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l8 lab=S}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l9 lab=NB}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l11 lab=VSS}
T {M2: tail, 10x the leg (~70 uA)} -30 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M3 L=0.75 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l12 lab=D1}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l13 lab=INP}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l14 lab=S}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l15 lab=VSS}
T {M3,M4: input pair, 4.5 um2 each:
the pair alone gives sigma(Vos)
~2.4 mV (R9)} 470 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M4 L=0.75 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l16 lab=D2}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l17 lab=INN}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l18 lab=S}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 0 {name=M5 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l20 lab=D1}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l21 lab=D1}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l23 lab=VDD}
T {M5,M6: diode loads, equal both
sides (symmetric OTA); LVT keeps
D1,D2 above the pair source} 470 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -500 0 0 {name=M6 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l24 lab=D2}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l25 lab=D2}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M11 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l28 lab=D1}
C {devices/lab_pin.sym} 480 300 0 0 {name=l29 lab=NB}
C {devices/lab_pin.sym} 520 330 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 520 300 0 1 {name=l31 lab=VSS}
T {M11,M12: bleeders (~7 uA) keep the
diodes on: no turn-off delay;
equal on both sides} 470 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M12 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l32 lab=D2}
C {devices/lab_pin.sym} 980 300 0 0 {name=l33 lab=NB}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -500 0 0 {name=M7 L=0.35 W=4.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l36 lab=X}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l37 lab=D1}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l39 lab=VDD}
T {M7: pulls X up with 1.5x the INP-
side current} 1570 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -500 0 0 {name=M8 L=0.35 W=4.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -470 0 1 {name=l40 lab=E}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=l41 lab=D2}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 2220 -500 0 1 {name=l43 lab=VDD}
T {M8: 1.5x the INN-side current into
the NMOS mirror} 2170 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=M9 L=0.3 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l44 lab=E}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l45 lab=E}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l47 lab=VSS}
T {M9,M10: NMOS mirror, pulls X down;
both X edges pass one PMOS mirror:
duty stays near 50 % at all
corners} 2170 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M10 L=0.3 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l48 lab=X}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l49 lab=E}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l52 lab=Y}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l53 lab=X}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l55 lab=VSS}
T {M13,M14: first inverter; P/N ratio
sets the output duty to 50 %
(trims the mirror skew)} 2770 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -500 0 0 {name=M14 L=0.15 W=3.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -470 0 1 {name=l56 lab=Y}
C {devices/lab_pin.sym} 2780 -500 0 0 {name=l57 lab=X}
C {devices/lab_pin.sym} 2820 -530 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 2820 -500 0 1 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -100 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -130 0 1 {name=l60 lab=OUT}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l61 lab=Y}
C {devices/lab_pin.sym} 3420 -70 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 3420 -100 0 1 {name=l63 lab=VSS}
T {M15,M16: output inverter, drives
the driver chain; OUT in phase
with INP} 3370 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -500 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -470 0 1 {name=l64 lab=OUT}
C {devices/lab_pin.sym} 3380 -500 0 0 {name=l65 lab=Y}
C {devices/lab_pin.sym} 3420 -530 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 3420 -500 0 1 {name=l67 lab=VDD}
C {devices/capa.sym} 4000 -100 0 0 {name=CWL1 m=1 value=5f}
C {devices/lab_pin.sym} 4000 -130 0 1 {name=l68 lab=OUT}
C {devices/lab_pin.sym} 4000 -70 0 1 {name=l69 lab=VSS}
T {CWL1: wire load on OUT, 5 fF
(removed once drawn)} 3970 -50 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
T {conv: differential to CMOS. NMOS pair with equal diode loads, each mirrored once to X (symmetric OTA), self-biased by R1.} -400 -1150 0 0 0.2 0.2 {}
