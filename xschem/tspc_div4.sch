v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div4.sch  TSPC divide by 4} -420 -470 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=HOLD}
C {devices/opin.sym} -400 -140 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 -90 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -60 0 0 {name=p5 lab=VSS}
T {tspc_div4: CLK -> inverter -> TSPC /2 (A) -> inverter -> TSPC /2 (B) -> inverter -> OUT = CLK/4} -420 -420 0 0 0.3 0.3 {}
T {Each /2 is a positive-edge TSPC flip-flop (precharged stages 1-3) whose stage-3 output is fed back to its D: one bit, no illegal state, no reset.} -420 -380 0 0 0.25 0.25 {}
T {Counts right from 20 MHz to 4.0 GHz at ss_hot (4.7 GHz tt, 5.4 GHz ff_cold) with the wire loads, 2.2x over the 1.8 GHz asked; 152 uW at 1.2 GHz, tt, into 15 fF.} -420 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MI2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l5 lab=CKA}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l8 lab=CLK}
T {buffers the converter: ~4 fF on CLK; 2x for stage A} 80 -128 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MI1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=CKA}
C {devices/lab_pin.sym} 20 90 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -20 60 0 0 {name=l12 lab=CLK}
T {p 2x n: equal edges} 80 52 0 0 0.2 0.2 {}
T {stage A: D = QA (own output, so it toggles); 3x stage B, whose sizes fail at 2.9 GHz at ss_hot with 1 fF on X and Y} 380 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MA1 L=0.15 W=1.89 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l13 lab=MAP1}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l16 lab=QA}
T {D pull-up, stacked with the clock pmos} 480 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MA2 L=0.15 W=1.89 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l17 lab=MAX}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l18 lab=MAP1}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l20 lab=CKA}
T {1.89: 1.5x n for the 2-high stack} 480 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MA3 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l21 lab=MAX}
C {devices/lab_pin.sym} 420 90 0 1 {name=l22 lab=MAN1}
C {devices/lab_pin.sym} 420 60 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 380 60 0 0 {name=l24 lab=QA}
T {1.26: X only drives one gate; foot MHA2 below} 480 52 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -200 0 0 {name=MA4 L=0.15 W=1.89 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -170 0 1 {name=l25 lab=MAY}
C {devices/lab_pin.sym} 780 -230 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l28 lab=CKA}
T {precharge of Y} 840 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -60 0 0 {name=MA5 L=0.15 W=1.56 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -90 0 1 {name=l29 lab=MAY}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l30 lab=MAN2}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l32 lab=MAX}
T {2-high n stack: 1.56} 840 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 80 0 0 {name=MA6 L=0.15 W=1.56 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 50 0 1 {name=l33 lab=MAN2}
C {devices/lab_pin.sym} 780 110 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 780 80 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 740 80 0 0 {name=l36 lab=CKA}
T {clocked foot} 840 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -200 0 0 {name=MA7 L=0.15 W=1.89 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -170 0 1 {name=l37 lab=QA}
C {devices/lab_pin.sym} 1140 -230 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1140 -200 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1100 -200 0 0 {name=l40 lab=MAY}
T {pulls Q up when Y falls} 1200 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -60 0 0 {name=MA8 L=0.15 W=1.56 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -90 0 1 {name=l41 lab=QA}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l42 lab=MAN3}
C {devices/lab_pin.sym} 1140 -60 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l44 lab=CKA}
T {clocked, top of the stack} 1200 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 80 0 0 {name=MA9 L=0.15 W=1.56 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 50 0 1 {name=l45 lab=MAN3}
C {devices/lab_pin.sym} 1140 110 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1140 80 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1100 80 0 0 {name=l48 lab=MAY}
T {2-high n stack: 1.56} 1200 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -120 0 0 {name=MJ2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l49 lab=CKB}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1580 -120 0 0 {name=l52 lab=QA}
T {inter-stage inverter:} 1680 -128 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=MJ1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l53 lab=CKB}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l56 lab=QA}
T {keeps stage B's clock off QA} 1680 52 0 0 0.2 0.2 {}
T {stage B: D = QB (own output, so it toggles)} 1980 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MB1 L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l57 lab=MBP1}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l60 lab=QB}
T {D pull-up, stacked with the clock pmos} 2080 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -80 0 0 {name=MB2 L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l61 lab=MBX}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l62 lab=MBP1}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l64 lab=CKB}
T {0.63: 1.5x n for the 2-high stack} 2080 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=MB3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l65 lab=MBX}
C {devices/lab_pin.sym} 2020 90 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2020 60 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l68 lab=QB}
T {minimum n: X only drives one gate} 2080 52 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -200 0 0 {name=MB4 L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -170 0 1 {name=l69 lab=MBY}
C {devices/lab_pin.sym} 2380 -230 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2380 -200 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2340 -200 0 0 {name=l72 lab=CKB}
T {precharge of Y} 2440 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -60 0 0 {name=MB5 L=0.15 W=0.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -90 0 1 {name=l73 lab=MBY}
C {devices/lab_pin.sym} 2380 -30 0 1 {name=l74 lab=MBN2}
C {devices/lab_pin.sym} 2380 -60 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2340 -60 0 0 {name=l76 lab=MBX}
T {2-high n stack: 0.52} 2440 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 80 0 0 {name=MB6 L=0.15 W=0.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 50 0 1 {name=l77 lab=MBN2}
C {devices/lab_pin.sym} 2380 110 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2380 80 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2340 80 0 0 {name=l80 lab=CKB}
T {clocked foot} 2440 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -200 0 0 {name=MB7 L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -170 0 1 {name=l81 lab=QB}
C {devices/lab_pin.sym} 2740 -230 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 2740 -200 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 2700 -200 0 0 {name=l84 lab=MBY}
T {pulls Q up when Y falls} 2800 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -60 0 0 {name=MB8 L=0.15 W=0.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -90 0 1 {name=l85 lab=QB}
C {devices/lab_pin.sym} 2740 -30 0 1 {name=l86 lab=MBN3}
C {devices/lab_pin.sym} 2740 -60 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2700 -60 0 0 {name=l88 lab=CKB}
T {clocked, top of the stack} 2800 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 80 0 0 {name=MB9 L=0.15 W=0.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 50 0 1 {name=l89 lab=MBN3}
C {devices/lab_pin.sym} 2740 110 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2740 80 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2700 80 0 0 {name=l92 lab=MBY}
T {2-high n stack: 0.52} 2800 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -120 0 0 {name=MO2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -90 0 1 {name=l93 lab=OUT}
C {devices/lab_pin.sym} 3220 -150 0 1 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 3220 -120 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 3180 -120 0 0 {name=l96 lab=QB}
T {output driver: div678's four} 3280 -128 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 60 0 0 {name=MO1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l97 lab=OUT}
C {devices/lab_pin.sym} 3220 90 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 3220 60 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 3180 60 0 0 {name=l100 lab=QB}
T {flip-flop clocks and wire, ~15 fF} 3280 52 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 250 0 0 {name=CWLCLK m=1 value=1f}
C {devices/lab_pin.sym} 0 220 0 1 {name=l101 lab=CLK}
C {devices/lab_pin.sym} 0 280 0 1 {name=l102 lab=VSS}
T {wire load} -25 295 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 250 0 0 {name=CWLCKA m=1 value=3f}
C {devices/lab_pin.sym} 400 220 0 1 {name=l103 lab=CKA}
C {devices/lab_pin.sym} 400 280 0 1 {name=l104 lab=VSS}
T {wire load, clock trunk of stage A} 375 295 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 250 0 0 {name=CWLMAX m=1 value=1f}
C {devices/lab_pin.sym} 700 220 0 1 {name=l105 lab=MAX}
C {devices/lab_pin.sym} 700 280 0 1 {name=l106 lab=VSS}
T {wire load} 675 295 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 250 0 0 {name=CWLMAY m=1 value=1f}
C {devices/lab_pin.sym} 900 220 0 1 {name=l107 lab=MAY}
C {devices/lab_pin.sym} 900 280 0 1 {name=l108 lab=VSS}
T {wire load} 875 295 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 250 0 0 {name=CWLQA m=1 value=2f}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l109 lab=QA}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l110 lab=VSS}
T {wire load, back to D} 1175 295 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 250 0 0 {name=CWLCKB m=1 value=3f}
C {devices/lab_pin.sym} 2000 220 0 1 {name=l111 lab=CKB}
C {devices/lab_pin.sym} 2000 280 0 1 {name=l112 lab=VSS}
T {wire load, clock trunk of stage B} 1975 295 0 0 0.15 0.15 {}
C {devices/capa.sym} 2300 250 0 0 {name=CWLMBX m=1 value=1f}
C {devices/lab_pin.sym} 2300 220 0 1 {name=l113 lab=MBX}
C {devices/lab_pin.sym} 2300 280 0 1 {name=l114 lab=VSS}
T {wire load} 2275 295 0 0 0.15 0.15 {}
C {devices/capa.sym} 2500 250 0 0 {name=CWLMBY m=1 value=1f}
C {devices/lab_pin.sym} 2500 220 0 1 {name=l115 lab=MBY}
C {devices/lab_pin.sym} 2500 280 0 1 {name=l116 lab=VSS}
T {wire load} 2475 295 0 0 0.15 0.15 {}
C {devices/capa.sym} 2800 250 0 0 {name=CWLQB m=1 value=2f}
C {devices/lab_pin.sym} 2800 220 0 1 {name=l117 lab=QB}
C {devices/lab_pin.sym} 2800 280 0 1 {name=l118 lab=VSS}
T {wire load, back to D} 2775 295 0 0 0.15 0.15 {}
C {devices/capa.sym} 3200 250 0 0 {name=CWLOUT m=1 value=3f}
C {devices/lab_pin.sym} 3200 220 0 1 {name=l119 lab=OUT}
C {devices/lab_pin.sym} 3200 280 0 1 {name=l120 lab=VSS}
T {wire load, to div678} 3175 295 0 0 0.15 0.15 {}
T {HOLD: while high, X of stage A is forced high, so every CLK fall sets QA = 1 (no toggle) and CKB stays low;} -420 420 0 0 0.25 0.25 {}
T {QB is then set high with stage B precharged (no contention): held QA = QB = 1, OUT = 0. The ring keeps clocking CLK.} -420 450 0 0 0.25 0.25 {}
T {After HOLD falls, the first CLK fall toggles QA to 0, QB falls and OUT rises: OUT rises on CLK falls 1, 5, 9, ...} -420 480 0 0 0.25 0.25 {}
T {HOLD reaches X through three inverters (~0.3-0.6 ns), so div678 (reset by HOLD through one) is out of reset first.} -420 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=MH1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 1 {name=l121 lab=HD1}
C {devices/lab_pin.sym} 20 590 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 20 620 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} -20 620 0 0 {name=l124 lab=HOLD}
T {input, minimum: light load on HOLD} 80 612 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=MH1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 710 0 1 {name=l125 lab=HD1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 20 740 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} -20 740 0 0 {name=l128 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} 500 620 0 0 {name=MH2P L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 650 0 1 {name=l129 lab=HD2}
C {devices/lab_pin.sym} 520 590 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 520 620 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 480 620 0 0 {name=l132 lab=HD1}
T {L = 1: the delay stage} 580 612 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 740 0 0 {name=MH2N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 710 0 1 {name=l133 lab=HD2}
C {devices/lab_pin.sym} 520 770 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 520 740 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 480 740 0 0 {name=l136 lab=HD1}
C {sky130_fd_pr/pfet_01v8.sym} 1000 620 0 0 {name=MH3P L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l137 lab=HOLDB}
C {devices/lab_pin.sym} 1020 590 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 980 620 0 0 {name=l140 lab=HD2}
T {drives HOLDB (~5 fF of gates), a sharp edge} 1080 612 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 740 0 0 {name=MH3N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 710 0 1 {name=l141 lab=HOLDB}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1020 740 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 980 740 0 0 {name=l144 lab=HD2}
C {sky130_fd_pr/pfet_01v8.sym} 1600 620 0 0 {name=MHA1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l145 lab=MAX}
C {devices/lab_pin.sym} 1620 590 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 1620 620 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 1580 620 0 0 {name=l148 lab=HOLDB}
T {holds stage A's X high; minimum, X is stage A's critical node} 1680 612 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 740 0 0 {name=MHA2 L=0.15 W=2.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 710 0 1 {name=l149 lab=MAN1}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 1620 740 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1580 740 0 0 {name=l152 lab=HOLDB}
T {foot of MA3, off while held; 2x MA3, so X still falls well within a period} 1680 732 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 620 0 0 {name=MHB1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 650 0 1 {name=l153 lab=QB}
C {devices/lab_pin.sym} 2420 590 0 1 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 2420 620 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 2380 620 0 0 {name=l156 lab=HOLDB}
T {sets QB while CKB is low (stage B precharged, its Q undriven)} 2480 612 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 860 0 0 {name=CWLHOLDB m=1 value=2f}
C {devices/lab_pin.sym} 2000 830 0 1 {name=l157 lab=HOLDB}
C {devices/lab_pin.sym} 2000 890 0 1 {name=l158 lab=VSS}
T {wire load, to stages A and B} 1975 905 0 0 0.15 0.15 {}
T {CWL*: estimated wire loads of a first floorplan, about 0.1 fF per um of met1 (removed once drawn)} 0 350 0 0 0.2 0.2 {}
