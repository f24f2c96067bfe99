v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp.sch  steering charge pump, UGB dummy, 7-bit DAC} -1600 -1550 0 0 0.3 0.3 {}
C {devices/ipin.sym} -1600 -1400 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -1600 -1370 0 0 {name=p2 lab=UPB}
C {devices/ipin.sym} -1600 -1340 0 0 {name=p3 lab=DN}
C {devices/ipin.sym} -1600 -1310 0 0 {name=p4 lab=DNB}
C {devices/ipin.sym} -1600 -1280 0 0 {name=p5 lab=CP_EN}
C {devices/ipin.sym} -1600 -1250 0 0 {name=p6 lab=FORCE_UP}
C {devices/ipin.sym} -1600 -1220 0 0 {name=p7 lab=FORCE_DN}
C {devices/ipin.sym} -1600 -1190 0 0 {name=p8 lab=ICP0}
C {devices/ipin.sym} -1600 -1160 0 0 {name=p9 lab=ICP1}
C {devices/ipin.sym} -1600 -1130 0 0 {name=p10 lab=ICP2}
C {devices/ipin.sym} -1600 -1100 0 0 {name=p11 lab=ICP3}
C {devices/ipin.sym} -1600 -1070 0 0 {name=p12 lab=ICP4}
C {devices/ipin.sym} -1600 -1040 0 0 {name=p13 lab=ICP5}
C {devices/ipin.sym} -1600 -1010 0 0 {name=p14 lab=ICP6}
C {devices/iopin.sym} -1600 -980 0 0 {name=p15 lab=IB_CP}
C {devices/iopin.sym} -1600 -950 0 0 {name=p16 lab=IB_UGB}
C {devices/iopin.sym} -1600 -920 0 0 {name=p17 lab=VCTRL}
C {devices/iopin.sym} -1600 -890 0 0 {name=p18 lab=VDD}
C {devices/iopin.sym} -1600 -860 0 0 {name=p19 lab=VSS}
T {cp: current-steering charge pump. UP sinks Icp from VCTRL, DN sources it; each leg flows all the time,} -1600 -1500 0 0 0.3 0.3 {}
T {steered to VCTRL or to DUM, which the unity-gain buffer holds at VCTRL. Icp = code x IB_CP/40 (0.25 uA at 10 uA).} -1600 -1470 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -1200 -1400 0 0 {name=xi1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -1240 -1400 0 0 {name=l20 lab=CP_EN}
C {devices/lab_pin.sym} -1160 -1400 0 1 {name=l21 lab=ENB}
C {sky130_stdcells/inv_1.sym} -1200 -1300 0 0 {name=xi2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -1240 -1300 0 0 {name=l22 lab=FORCE_UP}
C {devices/lab_pin.sym} -1160 -1300 0 1 {name=l23 lab=FUB}
C {sky130_stdcells/inv_1.sym} -1200 -1200 0 0 {name=xi3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -1240 -1200 0 0 {name=l24 lab=FORCE_DN}
C {devices/lab_pin.sym} -1160 -1200 0 1 {name=l25 lab=FDB}
T {static complements of the mode bits} -1260 -1460 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} -800 -1400 0 0 {name=xg1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -880 -1440 0 0 {name=l26 lab=UP}
C {devices/lab_pin.sym} -880 -1400 0 0 {name=l27 lab=CP_EN}
C {devices/lab_pin.sym} -880 -1360 0 0 {name=l28 lab=FORCE_UP}
C {devices/lab_pin.sym} -720 -1400 0 1 {name=l29 lab=UPE}
T {UPE = UP.CP_EN + FORCE_UP} -690 -1440 0 0 0.2 0.2 {}
C {sky130_stdcells/o21a_1.sym} -800 -1250 0 0 {name=xg2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -880 -1290 0 0 {name=l30 lab=UPB}
C {devices/lab_pin.sym} -880 -1250 0 0 {name=l31 lab=ENB}
C {devices/lab_pin.sym} -880 -1210 0 0 {name=l32 lab=FUB}
C {devices/lab_pin.sym} -720 -1250 0 1 {name=l33 lab=UPEB}
T {UPEB = (UPB + ENB).FUB: same two-stage depth as xg1, fed by the PFD complement, so no inverter skew} -690 -1290 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} -800 -1100 0 0 {name=xg3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -880 -1140 0 0 {name=l34 lab=DN}
C {devices/lab_pin.sym} -880 -1100 0 0 {name=l35 lab=CP_EN}
C {devices/lab_pin.sym} -880 -1060 0 0 {name=l36 lab=FORCE_DN}
C {devices/lab_pin.sym} -720 -1100 0 1 {name=l37 lab=DNE}
T {DNE, DNEB: the same two cells as UP, so UP and DN gating delays match} -690 -1140 0 0 0.2 0.2 {}
C {sky130_stdcells/o21a_1.sym} -800 -950 0 0 {name=xg4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -880 -990 0 0 {name=l38 lab=DNB}
C {devices/lab_pin.sym} -880 -950 0 0 {name=l39 lab=ENB}
C {devices/lab_pin.sym} -880 -910 0 0 {name=l40 lab=FDB}
C {devices/lab_pin.sym} -720 -950 0 1 {name=l41 lab=DNEB}
T {Reference: IB_CP (10 uA) into 40 unit cells, wide-swing (cascode drain = gate): unit cell = 0.25 uA} -1260 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -600 0 0 {name=MRC L=1 W=1 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -630 0 1 {name=l42 lab=IB_CP}
C {devices/lab_pin.sym} -1220 -600 0 0 {name=l43 lab=VCN}
C {devices/lab_pin.sym} -1180 -570 0 1 {name=l44 lab=RN2}
C {devices/lab_pin.sym} -1180 -600 0 1 {name=l45 lab=VSS}
T {cascode unit W/L=1, as in the DAC cells} -1090 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -480 0 0 {name=MRB L=0.15 W=0.5 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -510 0 1 {name=l46 lab=RN2}
C {devices/lab_pin.sym} -1220 -480 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} -1180 -450 0 1 {name=l48 lab=RN1}
C {devices/lab_pin.sym} -1180 -480 0 1 {name=l49 lab=VSS}
T {always-on copy of the bit switch, same drop as in the DAC} -1090 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -360 0 0 {name=MRS L=4 W=1 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -390 0 1 {name=l50 lab=RN1}
C {devices/lab_pin.sym} -1220 -360 0 0 {name=l51 lab=IB_CP}
C {devices/lab_pin.sym} -1180 -330 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} -1180 -360 0 1 {name=l53 lab=VSS}
T {unit source W/L=1/4, long for match and ro; 40 units = 10 uA} -1090 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -600 0 0 {name=MB2 L=1 W=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -630 0 1 {name=l54 lab=VCN}
C {devices/lab_pin.sym} -520 -600 0 0 {name=l55 lab=VCN}
C {devices/lab_pin.sym} -480 -570 0 1 {name=l56 lab=MM}
C {devices/lab_pin.sym} -480 -600 0 1 {name=l57 lab=VSS}
T {cascode replica, 2.5 uA at the cells density (10 x W/L 1)} -390 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -480 0 0 {name=MB1 L=3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -510 0 1 {name=l58 lab=MM}
C {devices/lab_pin.sym} -520 -480 0 0 {name=l59 lab=VCN}
C {devices/lab_pin.sym} -480 -450 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} -480 -480 0 1 {name=l61 lab=VSS}
T {triode: its VDS (~0.2 V) is the unit sources VDS} -390 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -780 0 0 {name=MB6 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -810 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} -520 -780 0 0 {name=l63 lab=VBPB}
C {devices/lab_pin.sym} -480 -750 0 1 {name=l64 lab=VCN}
C {devices/lab_pin.sym} -480 -780 0 1 {name=l65 lab=VDD}
T {2.5 uA into the VCN stack} -390 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -780 0 0 {name=MB8 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -810 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 180 -780 0 0 {name=l67 lab=VBPB}
C {devices/lab_pin.sym} 220 -750 0 1 {name=l68 lab=VBPB}
C {devices/lab_pin.sym} 220 -780 0 1 {name=l69 lab=VDD}
T {PMOS diode for MB6} 310 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MB7 L=4 W=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l70 lab=VBPB}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l71 lab=IB_CP}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l73 lab=VSS}
T {10 units: 2.5 uA} 310 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -780 0 0 {name=MB3 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -810 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 880 -780 0 0 {name=l75 lab=VCP}
C {devices/lab_pin.sym} 920 -750 0 1 {name=l76 lab=PM}
C {devices/lab_pin.sym} 920 -780 0 1 {name=l77 lab=VDD}
T {triode: sets the PMOS sources VSD (~0.25 V)} 1010 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -660 0 0 {name=MB4 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -690 0 1 {name=l78 lab=PM}
C {devices/lab_pin.sym} 880 -660 0 0 {name=l79 lab=VCP}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l80 lab=VCP}
C {devices/lab_pin.sym} 920 -660 0 1 {name=l81 lab=VDD}
T {PMOS cascode replica at 2.5 uA} 1010 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -480 0 0 {name=MB5 L=4 W=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -510 0 1 {name=l82 lab=VCP}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l83 lab=IB_CP}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l85 lab=VSS}
T {10 units: 2.5 uA} 1010 -520 0 0 0.2 0.2 {}
T {UP DAC (sinks at NXU) and its replica (sinks from the PMOS reference at VBP): bit k = 2^k unit cells, identical in both} -1260 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 0 0 0 {name=MUC0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -30 0 1 {name=l86 lab=NXU}
C {devices/lab_pin.sym} -1220 0 0 0 {name=l87 lab=VCN}
C {devices/lab_pin.sym} -1180 30 0 1 {name=l88 lab=U2_0}
C {devices/lab_pin.sym} -1180 0 0 1 {name=l89 lab=VSS}
T {cascode} -1090 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 120 0 0 {name=MUB0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 90 0 1 {name=l90 lab=U2_0}
C {devices/lab_pin.sym} -1220 120 0 0 {name=l91 lab=ICP0}
C {devices/lab_pin.sym} -1180 150 0 1 {name=l92 lab=U1_0}
C {devices/lab_pin.sym} -1180 120 0 1 {name=l93 lab=VSS}
T {bit switch} -1090 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 240 0 0 {name=MUS0 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 210 0 1 {name=l94 lab=U1_0}
C {devices/lab_pin.sym} -1220 240 0 0 {name=l95 lab=IB_CP}
C {devices/lab_pin.sym} -1180 270 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} -1180 240 0 1 {name=l97 lab=VSS}
T {source} -1090 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 420 0 0 {name=MRC0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 390 0 1 {name=l98 lab=VBP}
C {devices/lab_pin.sym} -1220 420 0 0 {name=l99 lab=VCN}
C {devices/lab_pin.sym} -1180 450 0 1 {name=l100 lab=R2_0}
C {devices/lab_pin.sym} -1180 420 0 1 {name=l101 lab=VSS}
T {cascode} -1090 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 540 0 0 {name=MRB0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 510 0 1 {name=l102 lab=R2_0}
C {devices/lab_pin.sym} -1220 540 0 0 {name=l103 lab=ICP0}
C {devices/lab_pin.sym} -1180 570 0 1 {name=l104 lab=R1_0}
C {devices/lab_pin.sym} -1180 540 0 1 {name=l105 lab=VSS}
T {bit switch} -1090 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 660 0 0 {name=MRS0 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 630 0 1 {name=l106 lab=R1_0}
C {devices/lab_pin.sym} -1220 660 0 0 {name=l107 lab=IB_CP}
C {devices/lab_pin.sym} -1180 690 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} -1180 660 0 1 {name=l109 lab=VSS}
T {source} -1090 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -750 0 0 0 {name=MUC1 L=1 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -730 -30 0 1 {name=l110 lab=NXU}
C {devices/lab_pin.sym} -770 0 0 0 {name=l111 lab=VCN}
C {devices/lab_pin.sym} -730 30 0 1 {name=l112 lab=U2_1}
C {devices/lab_pin.sym} -730 0 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -750 120 0 0 {name=MUB1 L=0.15 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -730 90 0 1 {name=l114 lab=U2_1}
C {devices/lab_pin.sym} -770 120 0 0 {name=l115 lab=ICP1}
C {devices/lab_pin.sym} -730 150 0 1 {name=l116 lab=U1_1}
C {devices/lab_pin.sym} -730 120 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -750 240 0 0 {name=MUS1 L=4 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -730 210 0 1 {name=l118 lab=U1_1}
C {devices/lab_pin.sym} -770 240 0 0 {name=l119 lab=IB_CP}
C {devices/lab_pin.sym} -730 270 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} -730 240 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -750 420 0 0 {name=MRC1 L=1 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -730 390 0 1 {name=l122 lab=VBP}
C {devices/lab_pin.sym} -770 420 0 0 {name=l123 lab=VCN}
C {devices/lab_pin.sym} -730 450 0 1 {name=l124 lab=R2_1}
C {devices/lab_pin.sym} -730 420 0 1 {name=l125 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -750 540 0 0 {name=MRB1 L=0.15 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -730 510 0 1 {name=l126 lab=R2_1}
C {devices/lab_pin.sym} -770 540 0 0 {name=l127 lab=ICP1}
C {devices/lab_pin.sym} -730 570 0 1 {name=l128 lab=R1_1}
C {devices/lab_pin.sym} -730 540 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -750 660 0 0 {name=MRS1 L=4 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -730 630 0 1 {name=l130 lab=R1_1}
C {devices/lab_pin.sym} -770 660 0 0 {name=l131 lab=IB_CP}
C {devices/lab_pin.sym} -730 690 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} -730 660 0 1 {name=l133 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MUC2 L=1 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l134 lab=NXU}
C {devices/lab_pin.sym} -320 0 0 0 {name=l135 lab=VCN}
C {devices/lab_pin.sym} -280 30 0 1 {name=l136 lab=U2_2}
C {devices/lab_pin.sym} -280 0 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 120 0 0 {name=MUB2 L=0.15 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 90 0 1 {name=l138 lab=U2_2}
C {devices/lab_pin.sym} -320 120 0 0 {name=l139 lab=ICP2}
C {devices/lab_pin.sym} -280 150 0 1 {name=l140 lab=U1_2}
C {devices/lab_pin.sym} -280 120 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 240 0 0 {name=MUS2 L=4 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 210 0 1 {name=l142 lab=U1_2}
C {devices/lab_pin.sym} -320 240 0 0 {name=l143 lab=IB_CP}
C {devices/lab_pin.sym} -280 270 0 1 {name=l144 lab=VSS}
C {devices/lab_pin.sym} -280 240 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 420 0 0 {name=MRC2 L=1 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 390 0 1 {name=l146 lab=VBP}
C {devices/lab_pin.sym} -320 420 0 0 {name=l147 lab=VCN}
C {devices/lab_pin.sym} -280 450 0 1 {name=l148 lab=R2_2}
C {devices/lab_pin.sym} -280 420 0 1 {name=l149 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 540 0 0 {name=MRB2 L=0.15 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 510 0 1 {name=l150 lab=R2_2}
C {devices/lab_pin.sym} -320 540 0 0 {name=l151 lab=ICP2}
C {devices/lab_pin.sym} -280 570 0 1 {name=l152 lab=R1_2}
C {devices/lab_pin.sym} -280 540 0 1 {name=l153 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 660 0 0 {name=MRS2 L=4 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 630 0 1 {name=l154 lab=R1_2}
C {devices/lab_pin.sym} -320 660 0 0 {name=l155 lab=IB_CP}
C {devices/lab_pin.sym} -280 690 0 1 {name=l156 lab=VSS}
C {devices/lab_pin.sym} -280 660 0 1 {name=l157 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=MUC3 L=1 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 0 1 {name=l158 lab=NXU}
C {devices/lab_pin.sym} 130 0 0 0 {name=l159 lab=VCN}
C {devices/lab_pin.sym} 170 30 0 1 {name=l160 lab=U2_3}
C {devices/lab_pin.sym} 170 0 0 1 {name=l161 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 120 0 0 {name=MUB3 L=0.15 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 90 0 1 {name=l162 lab=U2_3}
C {devices/lab_pin.sym} 130 120 0 0 {name=l163 lab=ICP3}
C {devices/lab_pin.sym} 170 150 0 1 {name=l164 lab=U1_3}
C {devices/lab_pin.sym} 170 120 0 1 {name=l165 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 240 0 0 {name=MUS3 L=4 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 210 0 1 {name=l166 lab=U1_3}
C {devices/lab_pin.sym} 130 240 0 0 {name=l167 lab=IB_CP}
C {devices/lab_pin.sym} 170 270 0 1 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 170 240 0 1 {name=l169 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 420 0 0 {name=MRC3 L=1 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 390 0 1 {name=l170 lab=VBP}
C {devices/lab_pin.sym} 130 420 0 0 {name=l171 lab=VCN}
C {devices/lab_pin.sym} 170 450 0 1 {name=l172 lab=R2_3}
C {devices/lab_pin.sym} 170 420 0 1 {name=l173 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 540 0 0 {name=MRB3 L=0.15 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 510 0 1 {name=l174 lab=R2_3}
C {devices/lab_pin.sym} 130 540 0 0 {name=l175 lab=ICP3}
C {devices/lab_pin.sym} 170 570 0 1 {name=l176 lab=R1_3}
C {devices/lab_pin.sym} 170 540 0 1 {name=l177 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 660 0 0 {name=MRS3 L=4 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 630 0 1 {name=l178 lab=R1_3}
C {devices/lab_pin.sym} 130 660 0 0 {name=l179 lab=IB_CP}
C {devices/lab_pin.sym} 170 690 0 1 {name=l180 lab=VSS}
C {devices/lab_pin.sym} 170 660 0 1 {name=l181 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MUC4 L=1 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l182 lab=NXU}
C {devices/lab_pin.sym} 580 0 0 0 {name=l183 lab=VCN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l184 lab=U2_4}
C {devices/lab_pin.sym} 620 0 0 1 {name=l185 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MUB4 L=0.15 W=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 1 {name=l186 lab=U2_4}
C {devices/lab_pin.sym} 580 120 0 0 {name=l187 lab=ICP4}
C {devices/lab_pin.sym} 620 150 0 1 {name=l188 lab=U1_4}
C {devices/lab_pin.sym} 620 120 0 1 {name=l189 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MUS4 L=4 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 210 0 1 {name=l190 lab=U1_4}
C {devices/lab_pin.sym} 580 240 0 0 {name=l191 lab=IB_CP}
C {devices/lab_pin.sym} 620 270 0 1 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 620 240 0 1 {name=l193 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MRC4 L=1 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 390 0 1 {name=l194 lab=VBP}
C {devices/lab_pin.sym} 580 420 0 0 {name=l195 lab=VCN}
C {devices/lab_pin.sym} 620 450 0 1 {name=l196 lab=R2_4}
C {devices/lab_pin.sym} 620 420 0 1 {name=l197 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 540 0 0 {name=MRB4 L=0.15 W=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 1 {name=l198 lab=R2_4}
C {devices/lab_pin.sym} 580 540 0 0 {name=l199 lab=ICP4}
C {devices/lab_pin.sym} 620 570 0 1 {name=l200 lab=R1_4}
C {devices/lab_pin.sym} 620 540 0 1 {name=l201 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=MRS4 L=4 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l202 lab=R1_4}
C {devices/lab_pin.sym} 580 660 0 0 {name=l203 lab=IB_CP}
C {devices/lab_pin.sym} 620 690 0 1 {name=l204 lab=VSS}
C {devices/lab_pin.sym} 620 660 0 1 {name=l205 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=MUC5 L=1 W=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=l206 lab=NXU}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l207 lab=VCN}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l208 lab=U2_5}
C {devices/lab_pin.sym} 1070 0 0 1 {name=l209 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 120 0 0 {name=MUB5 L=0.15 W=0.5 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 90 0 1 {name=l210 lab=U2_5}
C {devices/lab_pin.sym} 1030 120 0 0 {name=l211 lab=ICP5}
C {devices/lab_pin.sym} 1070 150 0 1 {name=l212 lab=U1_5}
C {devices/lab_pin.sym} 1070 120 0 1 {name=l213 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 240 0 0 {name=MUS5 L=4 W=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 210 0 1 {name=l214 lab=U1_5}
C {devices/lab_pin.sym} 1030 240 0 0 {name=l215 lab=IB_CP}
C {devices/lab_pin.sym} 1070 270 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 1070 240 0 1 {name=l217 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 420 0 0 {name=MRC5 L=1 W=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 390 0 1 {name=l218 lab=VBP}
C {devices/lab_pin.sym} 1030 420 0 0 {name=l219 lab=VCN}
C {devices/lab_pin.sym} 1070 450 0 1 {name=l220 lab=R2_5}
C {devices/lab_pin.sym} 1070 420 0 1 {name=l221 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 540 0 0 {name=MRB5 L=0.15 W=0.5 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 510 0 1 {name=l222 lab=R2_5}
C {devices/lab_pin.sym} 1030 540 0 0 {name=l223 lab=ICP5}
C {devices/lab_pin.sym} 1070 570 0 1 {name=l224 lab=R1_5}
C {devices/lab_pin.sym} 1070 540 0 1 {name=l225 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 660 0 0 {name=MRS5 L=4 W=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 630 0 1 {name=l226 lab=R1_5}
C {devices/lab_pin.sym} 1030 660 0 0 {name=l227 lab=IB_CP}
C {devices/lab_pin.sym} 1070 690 0 1 {name=l228 lab=VSS}
C {devices/lab_pin.sym} 1070 660 0 1 {name=l229 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MUC6 L=1 W=1 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l230 lab=NXU}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l231 lab=VCN}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l232 lab=U2_6}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l233 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 120 0 0 {name=MUB6 L=0.15 W=0.5 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l234 lab=U2_6}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l235 lab=ICP6}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l236 lab=U1_6}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l237 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 240 0 0 {name=MUS6 L=4 W=1 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l238 lab=U1_6}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l239 lab=IB_CP}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l240 lab=VSS}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l241 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 420 0 0 {name=MRC6 L=1 W=1 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l242 lab=VBP}
C {devices/lab_pin.sym} 1480 420 0 0 {name=l243 lab=VCN}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l244 lab=R2_6}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l245 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 540 0 0 {name=MRB6 L=0.15 W=0.5 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l246 lab=R2_6}
C {devices/lab_pin.sym} 1480 540 0 0 {name=l247 lab=ICP6}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l248 lab=R1_6}
C {devices/lab_pin.sym} 1520 540 0 1 {name=l249 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 660 0 0 {name=MRS6 L=4 W=1 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l250 lab=R1_6}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l251 lab=IB_CP}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l252 lab=VSS}
C {devices/lab_pin.sym} 1520 660 0 1 {name=l253 lab=VSS}
T {DN leg: PMOS wide-swing mirror of the replica DAC, 1:1; W/L 20 (x10 fingers) stays saturated at 32 uA with VCTRL 1.15 V at 1.71 V} -1260 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 1000 0 0 {name=MPR L=2 W=4 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 970 0 1 {name=l254 lab=VDD}
C {devices/lab_pin.sym} -1220 1000 0 0 {name=l255 lab=VBP}
C {devices/lab_pin.sym} -1180 1030 0 1 {name=l256 lab=PY}
C {devices/lab_pin.sym} -1180 1000 0 1 {name=l257 lab=VDD}
T {reference source} -1090 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 1120 0 0 {name=MPRC L=1 W=4 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 1090 0 1 {name=l258 lab=PY}
C {devices/lab_pin.sym} -1220 1120 0 0 {name=l259 lab=VCP}
C {devices/lab_pin.sym} -1180 1150 0 1 {name=l260 lab=VBP}
C {devices/lab_pin.sym} -1180 1120 0 1 {name=l261 lab=VDD}
T {reference cascode} -1090 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 1000 0 0 {name=MPO L=2 W=4 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 970 0 1 {name=l262 lab=VDD}
C {devices/lab_pin.sym} -520 1000 0 0 {name=l263 lab=VBP}
C {devices/lab_pin.sym} -480 1030 0 1 {name=l264 lab=PZ}
C {devices/lab_pin.sym} -480 1000 0 1 {name=l265 lab=VDD}
T {DN source = MPR} -390 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 1120 0 0 {name=MPOC L=1 W=4 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 1090 0 1 {name=l266 lab=PZ}
C {devices/lab_pin.sym} -520 1120 0 0 {name=l267 lab=VCP}
C {devices/lab_pin.sym} -480 1150 0 1 {name=l268 lab=PXD}
C {devices/lab_pin.sym} -480 1120 0 1 {name=l269 lab=VDD}
T {DN cascode = MPRC} -390 1080 0 0 0.2 0.2 {}
T {Steering: each leg goes to VCTRL or to DUM; small switches for little feedthrough; in saturation they also cascode NXU and PXD} 340 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MSD L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l270 lab=PXD}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l271 lab=DNEB}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l272 lab=VCTRL}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l273 lab=VDD}
T {DN to VCTRL} 510 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MSDD L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l274 lab=PXD}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l275 lab=DNE}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l276 lab=DUM}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l277 lab=VDD}
T {DN to DUM} 1110 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MSU L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l278 lab=VCTRL}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l279 lab=UPE}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l280 lab=NXU}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l281 lab=VSS}
T {UP from VCTRL} 510 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MSUD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l282 lab=DUM}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l283 lab=UPEB}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l284 lab=NXU}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l285 lab=VSS}
T {UP from DUM} 1110 1160 0 0 0.2 0.2 {}
T {UGB: two stages, NMOS-lvt input (VCTRL 0.55-1.15 V at 1.71 V), PMOS-lvt output 50 uA against a 50 uA sink: sinks or sources 32 uA} -1260 1490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 1840 0 0 {name=MU0 L=2 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 1810 0 1 {name=l286 lab=IB_UGB}
C {devices/lab_pin.sym} -1220 1840 0 0 {name=l287 lab=IB_UGB}
C {devices/lab_pin.sym} -1180 1870 0 1 {name=l288 lab=VSS}
C {devices/lab_pin.sym} -1180 1840 0 1 {name=l289 lab=VSS}
T {IB_UGB diode, 10 uA} -1090 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 1840 0 0 {name=MU1 L=2 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 1810 0 1 {name=l290 lab=TAIL}
C {devices/lab_pin.sym} -620 1840 0 0 {name=l291 lab=IB_UGB}
C {devices/lab_pin.sym} -580 1870 0 1 {name=l292 lab=VSS}
C {devices/lab_pin.sym} -580 1840 0 1 {name=l293 lab=VSS}
T {tail 10 uA} -490 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 1700 0 0 {name=MU2 L=2 W=10 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 1670 0 1 {name=l294 lab=O1D}
C {devices/lab_pin.sym} -820 1700 0 0 {name=l295 lab=DUM}
C {devices/lab_pin.sym} -780 1730 0 1 {name=l296 lab=TAIL}
C {devices/lab_pin.sym} -780 1700 0 1 {name=l297 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 1700 0 0 {name=MU3 L=2 W=10 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 1670 0 1 {name=l298 lab=O1}
C {devices/lab_pin.sym} -320 1700 0 0 {name=l299 lab=VCTRL}
C {devices/lab_pin.sym} -280 1730 0 1 {name=l300 lab=TAIL}
C {devices/lab_pin.sym} -280 1700 0 1 {name=l301 lab=VSS}
T {input pair: lvt, weak inversion, so CM reaches 0.55 V over a 10 uA tail} -190 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 1560 0 0 {name=MU4 L=2 W=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 1530 0 1 {name=l302 lab=VDD}
C {devices/lab_pin.sym} -820 1560 0 0 {name=l303 lab=O1D}
C {devices/lab_pin.sym} -780 1590 0 1 {name=l304 lab=O1D}
C {devices/lab_pin.sym} -780 1560 0 1 {name=l305 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 1560 0 0 {name=MU5 L=2 W=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 1530 0 1 {name=l306 lab=VDD}
C {devices/lab_pin.sym} -320 1560 0 0 {name=l307 lab=O1D}
C {devices/lab_pin.sym} -280 1590 0 1 {name=l308 lab=O1}
C {devices/lab_pin.sym} -280 1560 0 1 {name=l309 lab=VDD}
T {mirror load; lvt keeps O1D high for CM up to 1.2 V} -190 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1560 0 0 {name=MU6 L=2 W=2 nf=1 mult=40 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l310 lab=VDD}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l311 lab=O1}
C {devices/lab_pin.sym} 420 1590 0 1 {name=l312 lab=DUM}
C {devices/lab_pin.sym} 420 1560 0 1 {name=l313 lab=VDD}
T {output: 10 x MU5 density at 50 uA, so no systematic offset} 510 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1840 0 0 {name=MU7 L=2 W=2 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1810 0 1 {name=l314 lab=DUM}
C {devices/lab_pin.sym} 380 1840 0 0 {name=l315 lab=IB_UGB}
C {devices/lab_pin.sym} 420 1870 0 1 {name=l316 lab=VSS}
C {devices/lab_pin.sym} 420 1840 0 1 {name=l317 lab=VSS}
T {output sink 50 uA (5 x MU0)} 510 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1660 0 0 {name=CC model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1630 0 1 {name=l318 lab=O1}
C {devices/lab_pin.sym} 1100 1690 0 1 {name=l319 lab=DUM}
T {Miller 2 pF: gm1/Cc ~ 2pi 9 MHz, under the output pole (~2pi 33 MHz),} 1050 1730 0 0 0.2 0.2 {}
T {which MU6's 0.8 pF gate on O1 holds low; at 0.5 pF the buffer peaked 13-25 dB at 18-26 MHz} 1050 1755 0 0 0.2 0.2 {}
T {and DUM rang into the next REF period, so a pulse's charge hung on the ones before it} 1050 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1660 0 0 {name=CDUM model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1630 0 1 {name=l320 lab=DUM}
C {devices/lab_pin.sym} 1600 1690 0 1 {name=l321 lab=VSS}
T {holds DUM through the switching transients} 1710 1640 0 0 0.2 0.2 {}
