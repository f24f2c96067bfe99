v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_cgm.sch  constant-gm bias with start-up} -200 -1150 0 0 0.3 0.3 {}
T {bias_cgm: constant-gm (beta-multiplier) bias with start-up and cascoded PMOS outputs} -200 -1100 0 0 0.4 0.4 {}
T {I = 2/(un Cox (W/L)1 RS^2) (1 - 1/sqrt(K))^2, K = 4: 10 uA a core branch; unit PMOS = 5 uA} -200 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MP1 L=4 W=16 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l3 lab=P1}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l4 lab=VDD}
T {2 units (10 uA); W/L 16/4 each: large area for flicker, Vov ~0.15 V} 70 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -650 0 0 {name=MP1C L=1 W=16 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l5 lab=P1}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l6 lab=PC}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l7 lab=NB}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l8 lab=VDD}
T {cascode, L=1: MP1's Vsd equal to the outputs'} 70 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MP2 L=4 W=16 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l11 lab=P2}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l12 lab=VDD}
T {reference side of the PMOS mirror, = MP1} 670 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -650 0 0 {name=MP2C L=1 W=16 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -680 0 1 {name=l13 lab=P2}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l14 lab=PC}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l15 lab=PB}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l16 lab=VDD}
T {wide-swing cascode: PB taken at its drain} 670 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MN1 L=4 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l17 lab=NB}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l20 lab=VSS}
T {diode, (W/L)1 = 2 x 4/4; L=4 for ro and matching} 70 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=MN2 L=4 W=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l21 lab=N2}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l23 lab=NR}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l24 lab=VSS}
T {K = 4: 8 x 4/4} 670 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -560 0 0 {name=MN2C L=1 W=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -590 0 1 {name=l84 lab=PB}
C {devices/lab_pin.sym} 880 -560 0 0 {name=l85 lab=NC}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l86 lab=N2}
C {devices/lab_pin.sym} 920 -560 0 1 {name=l87 lab=VSS}
T {cascode on MN2: PB follows VDD, and without it MN2's drain did too,
so the core current (and every output) moved ~5 %/V at ss_hot} 970 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -300 0 0 {name=RS L=36.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l25 lab=NR}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l27 lab=VSS}
T {RS ~8.3 kOhm (1.41 um wide high-poly): sets 10 uA at tt} 670 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=MPB L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l29 lab=PC}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l30 lab=PC}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l31 lab=VDD}
T {1/4 of a unit's W/L at a unit's current: PC one Vov below the mirror} 1270 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -450 0 0 {name=MNB L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l32 lab=PC}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l33 lab=NB}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l35 lab=VSS}
T {5 uA from MN1 (half its width)} 1270 -475 0 0 0.2 0.2 {}
T {start-up: MS1 always on (~0.1 uA); at zero current NB is low, ST high, MS3 and MS4 pull PB and PC to VSS;} -200 -150 0 0 0.2 0.2 {}
T {once running, MS2 holds ST near 0, MS3 and MS4 are off} -200 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l38 lab=ST}
C {devices/lab_pin.sym} 20 0 0 1 {name=l39 lab=VDD}
T {weak pull-up: W/L 0.42/20} 70 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l40 lab=ST}
C {devices/lab_pin.sym} -20 200 0 0 {name=l41 lab=NB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l43 lab=VSS}
T {sense: far stronger than MS1} 70 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l44 lab=PB}
C {devices/lab_pin.sym} 580 100 0 0 {name=l45 lab=ST}
C {devices/lab_pin.sym} 620 130 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l47 lab=VSS}
T {kick: PB to VSS while ST is high} 670 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MS4 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l48 lab=PC}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l49 lab=ST}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l51 lab=VSS}
T {kick PC to VSS too} 1270 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -800 0 0 {name=MOMON L=4 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -830 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l53 lab=PB}
C {devices/lab_pin.sym} 1820 -770 0 1 {name=l54 lab=QMON}
C {devices/lab_pin.sym} 1820 -800 0 1 {name=l55 lab=VDD}
T {5 uA: 1 unit} 1870 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -650 0 0 {name=MOMONC L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -680 0 1 {name=l56 lab=QMON}
C {devices/lab_pin.sym} 1780 -650 0 0 {name=l57 lab=PC}
C {devices/lab_pin.sym} 1820 -620 0 1 {name=l58 lab=IB_MON}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l59 lab=VDD}
T {cascode} 1870 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -800 0 0 {name=MOCP L=4 W=16 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -830 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 2380 -800 0 0 {name=l61 lab=PB}
C {devices/lab_pin.sym} 2420 -770 0 1 {name=l62 lab=QCP}
C {devices/lab_pin.sym} 2420 -800 0 1 {name=l63 lab=VDD}
T {10 uA: 2 units} 2470 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -650 0 0 {name=MOCPC L=1 W=16 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -680 0 1 {name=l64 lab=QCP}
C {devices/lab_pin.sym} 2380 -650 0 0 {name=l65 lab=PC}
C {devices/lab_pin.sym} 2420 -620 0 1 {name=l66 lab=IB_CP}
C {devices/lab_pin.sym} 2420 -650 0 1 {name=l67 lab=VDD}
T {cascode} 2470 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -800 0 0 {name=MOUGB L=4 W=16 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -830 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 2980 -800 0 0 {name=l69 lab=PB}
C {devices/lab_pin.sym} 3020 -770 0 1 {name=l70 lab=QUGB}
C {devices/lab_pin.sym} 3020 -800 0 1 {name=l71 lab=VDD}
T {10 uA: 2 units} 3070 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -650 0 0 {name=MOUGBC L=1 W=16 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -680 0 1 {name=l72 lab=QUGB}
C {devices/lab_pin.sym} 2980 -650 0 0 {name=l73 lab=PC}
C {devices/lab_pin.sym} 3020 -620 0 1 {name=l74 lab=IB_UGB}
C {devices/lab_pin.sym} 3020 -650 0 1 {name=l75 lab=VDD}
T {cascode} 3070 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -800 0 0 {name=MORING L=4 W=16 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -830 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 3580 -800 0 0 {name=l77 lab=PB}
C {devices/lab_pin.sym} 3620 -770 0 1 {name=l78 lab=QRING}
C {devices/lab_pin.sym} 3620 -800 0 1 {name=l79 lab=VDD}
T {25 uA: 5 units, 320 um2 of gate against flicker (R8); 5, not 4, to
keep the drawn ring over its band ceiling} 3670 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -650 0 0 {name=MORINGC L=1 W=16 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -680 0 1 {name=l80 lab=QRING}
C {devices/lab_pin.sym} 3580 -650 0 0 {name=l81 lab=PC}
C {devices/lab_pin.sym} 3620 -620 0 1 {name=l82 lab=IB_RING}
C {devices/lab_pin.sym} 3620 -650 0 1 {name=l83 lab=VDD}
T {cascode} 3670 -675 0 0 0.2 0.2 {}
C {devices/opin.sym} -600 -800 0 0 {name=p1 lab=IB_CP}
C {devices/opin.sym} -600 -760 0 0 {name=p2 lab=IB_UGB}
C {devices/opin.sym} -600 -720 0 0 {name=p3 lab=IB_RING}
C {devices/opin.sym} -600 -680 0 0 {name=p4 lab=IB_MON}
C {devices/iopin.sym} -600 -640 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -600 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -800 0 0 {name=MOC L=4 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -830 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 4180 -800 0 0 {name=l89 lab=PB}
C {devices/lab_pin.sym} 4220 -770 0 1 {name=l90 lab=QC}
C {devices/lab_pin.sym} 4220 -800 0 1 {name=l91 lab=VDD}
T {5 uA: 1 unit, for NC} 4270 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -650 0 0 {name=MOCC L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -680 0 1 {name=l92 lab=QC}
C {devices/lab_pin.sym} 4180 -650 0 0 {name=l93 lab=PC}
C {devices/lab_pin.sym} 4220 -620 0 1 {name=l94 lab=NC}
C {devices/lab_pin.sym} 4220 -650 0 1 {name=l95 lab=VDD}
T {cascode} 4270 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -450 0 0 {name=MNCB L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -480 0 1 {name=l96 lab=NC}
C {devices/lab_pin.sym} 4180 -450 0 0 {name=l97 lab=NC}
C {devices/lab_pin.sym} 4220 -420 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 4220 -450 0 1 {name=l99 lab=VSS}
T {MNCB: diode 1/4, NC 0.95-1.05 V: MN2's drain at 0.26-0.40 V
over the corners; PB keeps ~0.2 V over it at ss_hot} 4270 -475 0 0 0.2 0.2 {}
