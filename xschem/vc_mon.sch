v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vc_mon.sch  VCTRL window comparators} -400 -1300 0 0 0.3 0.3 {}
T {vc_mon: window comparators on VCTRL (gate inputs only); thresholds from a divider of VDD, so they track the window} -400 -1250 0 0 0.4 0.4 {}
T {hysteresis: each comparator's output selects the tap it compares against (0.60/0.62 V, 1.10/1.08 V at 1.8 V)} -400 -1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -1100 0 0 {name=R5 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -1130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -400 -1070 0 1 {name=l2 lab=V110}
C {devices/lab_pin.sym} -420 -1100 0 0 {name=l3 lab=VSS}
T {70/180 of VDD} -330 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -950 0 0 {name=R4 L=2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -980 0 1 {name=l4 lab=V110}
C {devices/lab_pin.sym} -400 -920 0 1 {name=l5 lab=V108}
C {devices/lab_pin.sym} -420 -950 0 0 {name=l6 lab=VSS}
T {2/180 = 20 mV: high hysteresis} -330 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -800 0 0 {name=R3 L=46 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -830 0 1 {name=l7 lab=V108}
C {devices/lab_pin.sym} -400 -770 0 1 {name=l8 lab=V062}
C {devices/lab_pin.sym} -420 -800 0 0 {name=l9 lab=VSS}
T {46/180} -330 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -650 0 0 {name=R2 L=2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -680 0 1 {name=l10 lab=V062}
C {devices/lab_pin.sym} -400 -620 0 1 {name=l11 lab=V060}
C {devices/lab_pin.sym} -420 -650 0 0 {name=l12 lab=VSS}
T {2/180 = 20 mV: low hysteresis} -330 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -500 0 0 {name=R1 L=60 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -530 0 1 {name=l13 lab=V060}
C {devices/lab_pin.sym} -400 -470 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l15 lab=VSS}
T {60/180 = 0.60 V at 1.8 V} -330 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1100 0 0 {name=MNB L=2 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1130 0 1 {name=l16 lab=IB_MON}
C {devices/lab_pin.sym} 280 -1100 0 0 {name=l17 lab=IB_MON}
C {devices/lab_pin.sym} 320 -1070 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 320 -1100 0 1 {name=l19 lab=VSS}
T {IB_MON's diode: 2 x 2/2 at 5 uA; unit 2/2 = 2.5 uA} 370 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -950 0 0 {name=MNBP L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -980 0 1 {name=l20 lab=PBM}
C {devices/lab_pin.sym} 280 -950 0 0 {name=l21 lab=IB_MON}
C {devices/lab_pin.sym} 320 -920 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 320 -950 0 1 {name=l23 lab=VSS}
T {2.5 uA into MPB} 370 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MPB L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l25 lab=PBM}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l26 lab=PBM}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l27 lab=VDD}
T {PMOS reference, 2/2} 370 -825 0 0 0.2 0.2 {}
T {VC_HIGH: NMOS pair; VCTRL above VRH raises OH, MH5 turns off, S2H falls, VC_HIGH rises} 900 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=MTH L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l28 lab=SH}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l29 lab=IB_MON}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l31 lab=VSS}
T {tail 2.5 uA} 970 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -700 0 0 {name=MH1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l32 lab=DH}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l33 lab=VCTRL}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l34 lab=SH}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l35 lab=VSS}
T {pair 4/1} 970 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -700 0 0 {name=MH2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l36 lab=OH}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l37 lab=VRH}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l38 lab=SH}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -950 0 0 {name=MH3 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -980 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 880 -950 0 0 {name=l41 lab=DH}
C {devices/lab_pin.sym} 920 -920 0 1 {name=l42 lab=DH}
C {devices/lab_pin.sym} 920 -950 0 1 {name=l43 lab=VDD}
T {mirror load 2/1} 970 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -950 0 0 {name=MH4 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -980 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1280 -950 0 0 {name=l45 lab=DH}
C {devices/lab_pin.sym} 1320 -920 0 1 {name=l46 lab=OH}
C {devices/lab_pin.sym} 1320 -950 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -950 0 0 {name=MH5 L=1 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -980 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1680 -950 0 0 {name=l49 lab=OH}
C {devices/lab_pin.sym} 1720 -920 0 1 {name=l50 lab=S2H}
C {devices/lab_pin.sym} 1720 -950 0 1 {name=l51 lab=VDD}
T {2nd stage: 2 x MH4 for 2.5 uA at balance} 1770 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -700 0 0 {name=MH6 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -730 0 1 {name=l52 lab=S2H}
C {devices/lab_pin.sym} 1680 -700 0 0 {name=l53 lab=IB_MON}
C {devices/lab_pin.sym} 1720 -670 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1720 -700 0 1 {name=l55 lab=VSS}
T {2.5 uA: no crowbar} 1770 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -950 0 0 {name=MH7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -980 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 2080 -950 0 0 {name=l57 lab=S2H}
C {devices/lab_pin.sym} 2120 -920 0 1 {name=l58 lab=VC_HIGH}
C {devices/lab_pin.sym} 2120 -950 0 1 {name=l59 lab=VDD}
T {output inverter} 2170 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -700 0 0 {name=MH8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -730 0 1 {name=l60 lab=VC_HIGH}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l61 lab=S2H}
C {devices/lab_pin.sym} 2120 -670 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1150 0 0 {name=MH9 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1180 0 1 {name=l64 lab=V110}
C {devices/lab_pin.sym} 1280 -1150 0 0 {name=l65 lab=VC_HIGH}
C {devices/lab_pin.sym} 1320 -1120 0 1 {name=l66 lab=VRH}
C {devices/lab_pin.sym} 1320 -1150 0 1 {name=l67 lab=VDD}
T {VRH = 1.10 V while VC_HIGH = 0} 1370 -1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1150 0 0 {name=MH10 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -1180 0 1 {name=l68 lab=V108}
C {devices/lab_pin.sym} 1680 -1150 0 0 {name=l69 lab=VHB}
C {devices/lab_pin.sym} 1720 -1120 0 1 {name=l70 lab=VRH}
C {devices/lab_pin.sym} 1720 -1150 0 1 {name=l71 lab=VDD}
T {VRH = 1.08 V while VC_HIGH = 1} 1770 -1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -950 0 0 {name=MH11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -980 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 2480 -950 0 0 {name=l73 lab=VC_HIGH}
C {devices/lab_pin.sym} 2520 -920 0 1 {name=l74 lab=VHB}
C {devices/lab_pin.sym} 2520 -950 0 1 {name=l75 lab=VDD}
T {VHB = not VC_HIGH, full swing for MH10} 2570 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -700 0 0 {name=MH12 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -730 0 1 {name=l76 lab=VHB}
C {devices/lab_pin.sym} 2480 -700 0 0 {name=l77 lab=VC_HIGH}
C {devices/lab_pin.sym} 2520 -670 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2520 -700 0 1 {name=l79 lab=VSS}
T {VC_LOW: LVT PMOS pair; VCTRL below VRL raises OL, ML5 turns on, S2L falls, VC_LOW rises} 900 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MTL L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l81 lab=PBM}
C {devices/lab_pin.sym} 920 30 0 1 {name=l82 lab=SL}
C {devices/lab_pin.sym} 920 0 0 1 {name=l83 lab=VDD}
T {tail 2.5 uA} 970 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 250 0 0 {name=ML1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l84 lab=SL}
C {devices/lab_pin.sym} 880 250 0 0 {name=l85 lab=VRL}
C {devices/lab_pin.sym} 920 280 0 1 {name=l86 lab=DL}
C {devices/lab_pin.sym} 920 250 0 1 {name=l87 lab=SL}
T {pair 4/1, LVT in its own well: headroom at 0.6 V} 970 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 250 0 0 {name=ML2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l88 lab=SL}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l89 lab=VCTRL}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l90 lab=OL}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l91 lab=SL}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=ML3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l92 lab=DL}
C {devices/lab_pin.sym} 880 500 0 0 {name=l93 lab=DL}
C {devices/lab_pin.sym} 920 530 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 920 500 0 1 {name=l95 lab=VSS}
T {mirror load 1/1} 970 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=ML4 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l96 lab=OL}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l97 lab=DL}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=ML5 L=1 W=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l100 lab=S2L}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l101 lab=OL}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l103 lab=VSS}
T {2nd stage 3 x 1/1 against 2.5 uA: pulls S2L down firmly once OL rises} 1770 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 250 0 0 {name=ML6 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 220 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l105 lab=PBM}
C {devices/lab_pin.sym} 1720 280 0 1 {name=l106 lab=S2L}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l107 lab=VDD}
T {2.5 uA: no crowbar} 1770 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=ML7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l109 lab=S2L}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l110 lab=VC_LOW}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l111 lab=VDD}
T {output inverter} 2170 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=ML8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l112 lab=VC_LOW}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l113 lab=S2L}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 750 0 0 {name=ML9 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 720 0 1 {name=l116 lab=V060}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l117 lab=VLB}
C {devices/lab_pin.sym} 1320 780 0 1 {name=l118 lab=VRL}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l119 lab=VSS}
T {VRL = 0.60 V while VC_LOW = 0} 1370 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 750 0 0 {name=ML10 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l120 lab=V062}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l121 lab=VC_LOW}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l122 lab=VRL}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l123 lab=VSS}
T {VRL = 0.62 V while VC_LOW = 1} 1770 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 250 0 0 {name=ML11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 220 0 1 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 2480 250 0 0 {name=l125 lab=VC_LOW}
C {devices/lab_pin.sym} 2520 280 0 1 {name=l126 lab=VLB}
C {devices/lab_pin.sym} 2520 250 0 1 {name=l127 lab=VDD}
T {VLB = not VC_LOW, full swing for ML9} 2570 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=ML12 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l128 lab=VLB}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l129 lab=VC_LOW}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l131 lab=VSS}
T {the tap switches take the outputs' full-swing complements, not S2L/S2H: a slowly falling S2L} 900 900 0 0 0.2 0.2 {}
T {turned ML9 off before the trip and its gate charge pulled the floating VRL down (late trip)} 900 925 0 0 0.2 0.2 {}
C {devices/ipin.sym} -900 -1100 0 0 {name=p1 lab=VCTRL}
C {devices/ipin.sym} -900 -1060 0 0 {name=p2 lab=IB_MON}
C {devices/opin.sym} -900 -1020 0 0 {name=p3 lab=VC_LOW}
C {devices/opin.sym} -900 -980 0 0 {name=p4 lab=VC_HIGH}
C {devices/iopin.sym} -900 -940 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -900 -900 0 0 {name=p6 lab=VSS}
