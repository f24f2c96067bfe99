v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vc_ref.sch  VC_MID reference} -400 -1300 0 0 0.3 0.3 {}
T {vc_ref: VCM = 8/17 of VDD (0.847 V at 1.8 V) from high-poly units, buffered by a class-AB diamond follower} -400 -1250 0 0 0.4 0.4 {}
T {whose offset an OTA removes through a replica output stage (VR): the load never enters the loop} -400 -1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -1100 0 0 {name=RT1 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -1130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -400 -1070 0 1 {name=l2 lab=T1}
C {devices/lab_pin.sym} -420 -1100 0 0 {name=l3 lab=VSS}
T {unit: 0.35 x 8 um xhigh-poly, ~56 kOhm; 17 units ~0.95 MOhm, 1.9 uA} -330 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -1000 0 0 {name=RT2 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -1030 0 1 {name=l4 lab=T1}
C {devices/lab_pin.sym} -400 -970 0 1 {name=l5 lab=T2}
C {devices/lab_pin.sym} -420 -1000 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -900 0 0 {name=RT3 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -930 0 1 {name=l7 lab=T2}
C {devices/lab_pin.sym} -400 -870 0 1 {name=l8 lab=T3}
C {devices/lab_pin.sym} -420 -900 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -800 0 0 {name=RT4 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -830 0 1 {name=l10 lab=T3}
C {devices/lab_pin.sym} -400 -770 0 1 {name=l11 lab=T4}
C {devices/lab_pin.sym} -420 -800 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -700 0 0 {name=RT5 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -730 0 1 {name=l13 lab=T4}
C {devices/lab_pin.sym} -400 -670 0 1 {name=l14 lab=T5}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -600 0 0 {name=RT6 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -630 0 1 {name=l16 lab=T5}
C {devices/lab_pin.sym} -400 -570 0 1 {name=l17 lab=T6}
C {devices/lab_pin.sym} -420 -600 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -500 0 0 {name=RT7 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -530 0 1 {name=l19 lab=T6}
C {devices/lab_pin.sym} -400 -470 0 1 {name=l20 lab=T7}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -400 0 0 {name=RT8 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -430 0 1 {name=l22 lab=T7}
C {devices/lab_pin.sym} -400 -370 0 1 {name=l23 lab=T8}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -300 0 0 {name=RT9 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -330 0 1 {name=l25 lab=T8}
C {devices/lab_pin.sym} -400 -270 0 1 {name=l26 lab=VT}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -150 -1100 0 0 {name=RB1 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 -1130 0 1 {name=l28 lab=VT}
C {devices/lab_pin.sym} -150 -1070 0 1 {name=l29 lab=U1}
C {devices/lab_pin.sym} -170 -1100 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -150 -1000 0 0 {name=RB2 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 -1030 0 1 {name=l31 lab=U1}
C {devices/lab_pin.sym} -150 -970 0 1 {name=l32 lab=U2}
C {devices/lab_pin.sym} -170 -1000 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -150 -900 0 0 {name=RB3 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 -930 0 1 {name=l34 lab=U2}
C {devices/lab_pin.sym} -150 -870 0 1 {name=l35 lab=U3}
C {devices/lab_pin.sym} -170 -900 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -150 -800 0 0 {name=RB4 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 -830 0 1 {name=l37 lab=U3}
C {devices/lab_pin.sym} -150 -770 0 1 {name=l38 lab=U4}
C {devices/lab_pin.sym} -170 -800 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -150 -700 0 0 {name=RB5 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 -730 0 1 {name=l40 lab=U4}
C {devices/lab_pin.sym} -150 -670 0 1 {name=l41 lab=U5}
C {devices/lab_pin.sym} -170 -700 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -150 -600 0 0 {name=RB6 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 -630 0 1 {name=l43 lab=U5}
C {devices/lab_pin.sym} -150 -570 0 1 {name=l44 lab=U6}
C {devices/lab_pin.sym} -170 -600 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -150 -500 0 0 {name=RB7 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 -530 0 1 {name=l46 lab=U6}
C {devices/lab_pin.sym} -150 -470 0 1 {name=l47 lab=U7}
C {devices/lab_pin.sym} -170 -500 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -150 -400 0 0 {name=RB8 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 -430 0 1 {name=l49 lab=U7}
C {devices/lab_pin.sym} -150 -370 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -170 -400 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -200 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 -230 0 1 {name=l52 lab=VT}
C {devices/lab_pin.sym} -150 -170 0 1 {name=l53 lab=VSS}
T {1.8 pF: filters the divider (240 kOhm), pole ~0.4 MHz} -80 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -1100 0 0 {name=RBI L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -1130 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 300 -1070 0 1 {name=l55 lab=NBI}
C {devices/lab_pin.sym} 280 -1100 0 0 {name=l56 lab=VSS}
T {~0.2 MOhm into MB: ~5 uA} 370 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -950 0 0 {name=MB L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -980 0 1 {name=l57 lab=NBI}
C {devices/lab_pin.sym} 280 -950 0 0 {name=l58 lab=NBI}
C {devices/lab_pin.sym} 320 -920 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 320 -950 0 1 {name=l60 lab=VSS}
T {bias diode, unit 2/2} 370 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=MNS L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l61 lab=LSB}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l62 lab=NBI}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l64 lab=VSS}
T {5 uA sink of N1} 370 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -650 0 0 {name=MND L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l65 lab=PD}
C {devices/lab_pin.sym} 280 -650 0 0 {name=l66 lab=NBI}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l68 lab=VSS}
T {5 uA into MPD} 370 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=MT L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l69 lab=NS}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l70 lab=NBI}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l72 lab=VSS}
T {OTA tail, L=8: ~1.2 uA, slow integrator} 370 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1100 0 0 {name=MPD L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -1130 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 880 -1100 0 0 {name=l74 lab=PD}
C {devices/lab_pin.sym} 920 -1070 0 1 {name=l75 lab=PD}
C {devices/lab_pin.sym} 920 -1100 0 1 {name=l76 lab=VDD}
T {PMOS diode, 8/2} 970 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -950 0 0 {name=MPS L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -980 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 880 -950 0 0 {name=l78 lab=PD}
C {devices/lab_pin.sym} 920 -920 0 1 {name=l79 lab=LSA}
C {devices/lab_pin.sym} 920 -950 0 1 {name=l80 lab=VDD}
T {5 uA source of P1} 970 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l81 lab=OD}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l82 lab=VT}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l83 lab=NS}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l84 lab=VSS}
T {input pair 4/1} 970 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -500 0 0 {name=M2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l85 lab=OX}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l86 lab=VR}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l87 lab=NS}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -700 0 0 {name=M3 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l90 lab=OD}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l91 lab=OD}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l92 lab=VDD}
T {LVT load: headroom at 1.71 V} 970 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -700 0 0 {name=M4 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l94 lab=OD}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l95 lab=OX}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l97 lab=OX}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l98 lab=VSS}
T {1.8 pF: dominant pole, holds OX while the load is switched} 1370 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -950 0 0 {name=P1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -980 0 1 {name=l99 lab=LSA}
C {devices/lab_pin.sym} 1880 -950 0 0 {name=l100 lab=OX}
C {devices/lab_pin.sym} 1920 -920 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1920 -950 0 1 {name=l102 lab=LSA}
T {LSA = OX + Vsg: own well at its source} 1970 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -650 0 0 {name=N1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -680 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1880 -650 0 0 {name=l104 lab=OX}
C {devices/lab_pin.sym} 1920 -620 0 1 {name=l105 lab=LSB}
C {devices/lab_pin.sym} 1920 -650 0 1 {name=l106 lab=VSS}
T {LSB = OX - Vgs} 1970 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -950 0 0 {name=N2 L=1 W=8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -980 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 2480 -950 0 0 {name=l108 lab=LSA}
C {devices/lab_pin.sym} 2520 -920 0 1 {name=l109 lab=VCM}
C {devices/lab_pin.sym} 2520 -950 0 1 {name=l110 lab=VSS}
T {sources the precharge: 4 x 8/1, ~9 uA quiescent} 2570 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -650 0 0 {name=P2 L=1 W=8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -680 0 1 {name=l111 lab=VCM}
C {devices/lab_pin.sym} 2480 -650 0 0 {name=l112 lab=LSB}
C {devices/lab_pin.sym} 2520 -620 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 2520 -650 0 1 {name=l114 lab=VCM}
T {sinks it when VCTRL is above: 4 x 8/1} 2570 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -950 0 0 {name=N2R L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -980 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 3080 -950 0 0 {name=l116 lab=LSA}
C {devices/lab_pin.sym} 3120 -920 0 1 {name=l117 lab=VR}
C {devices/lab_pin.sym} 3120 -950 0 1 {name=l118 lab=VSS}
T {replica, 1/4 of N2} 3170 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -650 0 0 {name=P2R L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 -680 0 1 {name=l119 lab=VR}
C {devices/lab_pin.sym} 3080 -650 0 0 {name=l120 lab=LSB}
C {devices/lab_pin.sym} 3120 -620 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 3120 -650 0 1 {name=l122 lab=VR}
T {replica, 1/4 of P2} 3170 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -300 0 0 {name=CO model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -330 0 1 {name=l123 lab=VCM}
C {devices/lab_pin.sym} 2500 -270 0 1 {name=l124 lab=VSS}
T {1.8 pF: local charge for the switch edges} 2570 -325 0 0 0.2 0.2 {}
C {devices/opin.sym} -900 -1100 0 0 {name=p1 lab=VCM}
C {devices/iopin.sym} -900 -1060 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -900 -1020 0 0 {name=p3 lab=VSS}
