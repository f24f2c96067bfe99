v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc_filter.sch  loop filter with switched-capacitor resistor} -1400 -1100 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1400 -900 0 0 {name=p1 lab=VCTRL}
C {devices/iopin.sym} -1400 -870 0 0 {name=p2 lab=VC1}
C {devices/ipin.sym} -1400 -840 0 0 {name=p3 lab=PH1}
C {devices/ipin.sym} -1400 -810 0 0 {name=p4 lab=PH1B}
C {devices/ipin.sym} -1400 -780 0 0 {name=p5 lab=PH2}
C {devices/ipin.sym} -1400 -750 0 0 {name=p6 lab=PH2B}
C {devices/ipin.sym} -1400 -720 0 0 {name=p7 lab=PH1E}
C {devices/ipin.sym} -1400 -690 0 0 {name=p8 lab=PH1EB}
C {devices/ipin.sym} -1400 -660 0 0 {name=p9 lab=PH2E}
C {devices/ipin.sym} -1400 -630 0 0 {name=p10 lab=PH2EB}
C {devices/ipin.sym} -1400 -600 0 0 {name=p11 lab=VC_FORCE}
C {devices/ipin.sym} -1400 -570 0 0 {name=p12 lab=TRIM_SHORT}
C {devices/iopin.sym} -1400 -540 0 0 {name=p13 lab=VCM}
C {devices/iopin.sym} -1400 -510 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -1400 -480 0 0 {name=p15 lab=VSS}
T {sc_filter: C2 on VCTRL; Csc moves C(VCTRL-VC1) each REF period, Req = T/Csc = 40 kOhm at 25 MHz; C1 on VC1. C1 and C2 sit on VDD, the rail the ring's V-to-I (MV through RV) refers VCTRL to, so the held VCTRL moves with VDD (W2).} -1400 -1050 0 0 0.3 0.3 {}
T {Csc top plate (CT) to VCTRL in phi1, to VC1 in phi2; its bottom plate (CB, c1) to VSS on the early phases,} -1400 -1020 0 0 0.3 0.3 {}
T {which open >= 0.5 ns first, so the top switch opens on a floating plate.} -1400 -990 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -700 0 0 {name=C2 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -900 -730 0 1 {name=l16 lab=VCTRL}
C {devices/lab_pin.sym} -900 -670 0 1 {name=l17 lab=VDD}
T {C2 0.90 pF drawn, bottom plate on VDD; wiring, switches and the pump bring VCTRL to ~1.0 pF} -790 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -700 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} -200 -730 0 1 {name=l18 lab=VC1}
C {devices/lab_pin.sym} -200 -670 0 1 {name=l19 lab=VDD}
T {C1 20.0 pF: 11 plates of 30 x 30, bottom plate on VDD} -90 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -700 0 0 {name=CSC model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -730 0 1 {name=l20 lab=CT}
C {devices/lab_pin.sym} 500 -670 0 1 {name=l21 lab=CB}
T {Csc 1.0 pF; bottom plate (c1, the larger parasitic) on the switched CB node. CB stays switched to VSS: Csc moves C(V(CT) in phi1 - V(CT) in phi2) against one rail in both phases, so the rail drops out of Req; on VDD it would need PMOS switches and new dummies (row vc1_charge); Csc's 1 pF stays VSS-referred, under 5 % of the filter's 22 pF} 610 -720 0 0 0.2 0.2 {}
T {Top-plate transmission gates: lvt NMOS for the low half of the window, PMOS for the high half;} -960 -450 0 0 0.25 0.25 {}
T {Ron <= 1.6 kOhm over 0.3-1.4 V at ss_hot, so with CB switch ~2 kOhm x 1 pF: 7.5 tau in a 15 ns phase} -960 -425 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -350 0 0 {name=MN1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -880 -380 0 1 {name=l22 lab=VCTRL}
C {devices/lab_pin.sym} -920 -350 0 0 {name=l23 lab=PH1}
C {devices/lab_pin.sym} -880 -320 0 1 {name=l24 lab=CT}
C {devices/lab_pin.sym} -880 -350 0 1 {name=l25 lab=VSS}
T {phi1: CT to VCTRL} -790 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -350 0 0 {name=MP1 L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -380 0 1 {name=l26 lab=CT}
C {devices/lab_pin.sym} -220 -350 0 0 {name=l27 lab=PH1B}
C {devices/lab_pin.sym} -180 -320 0 1 {name=l28 lab=VCTRL}
C {devices/lab_pin.sym} -180 -350 0 1 {name=l29 lab=VDD}
T {std-Vt PMOS: off at mid-rail, so its feedthrough partly cancels MN1 charge} -90 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -550 0 0 {name=MND1 L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -880 -580 0 1 {name=l30 lab=VCTRL}
C {devices/lab_pin.sym} -920 -550 0 0 {name=l31 lab=PH1B}
C {devices/lab_pin.sym} -880 -520 0 1 {name=l32 lab=VCTRL}
C {devices/lab_pin.sym} -880 -550 0 1 {name=l33 lab=VSS}
T {dummy of MN1 on VCTRL, opposite phase: takes back the part of MN1 channel charge and feedthrough that lands on VCTRL; 0.55 x MN1 by simulation} -790 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -550 0 0 {name=MPD1 L=0.15 W=6.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -580 0 1 {name=l34 lab=VCTRL}
C {devices/lab_pin.sym} -220 -550 0 0 {name=l35 lab=PH1}
C {devices/lab_pin.sym} -180 -520 0 1 {name=l36 lab=VCTRL}
C {devices/lab_pin.sym} -180 -550 0 1 {name=l37 lab=VDD}
T {dummy of MP1, 0.68 x: with MND1 the VCTRL step from phi1 to phi2 stays <= 0.6 mV over 0.55-1.15 V and corners} -90 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -150 0 0 {name=MN2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -880 -180 0 1 {name=l38 lab=VC1}
C {devices/lab_pin.sym} -920 -150 0 0 {name=l39 lab=PH2}
C {devices/lab_pin.sym} -880 -120 0 1 {name=l40 lab=CT}
C {devices/lab_pin.sym} -880 -150 0 1 {name=l41 lab=VSS}
T {phi2: CT to VC1} -790 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -150 0 0 {name=MP2 L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l42 lab=CT}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l43 lab=PH2B}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l44 lab=VC1}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l45 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -350 0 0 {name=MB1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l46 lab=CB}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l47 lab=PH1E}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l49 lab=VSS}
T {bottom plate to VSS in phi1 (early)} 610 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=MB2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l50 lab=CB}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l51 lab=PH2E}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l53 lab=VSS}
T {bottom plate to VSS in phi2 (early); ~300 Ohm} 610 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -350 0 0 {name=MD1 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l54 lab=CB}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l55 lab=PH1EB}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l56 lab=CB}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l57 lab=VSS}
T {half-size dummy on PH1EB: takes back the channel charge MB1 leaves on CB} 1310 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MD2 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l58 lab=CB}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l59 lab=PH2EB}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l60 lab=CB}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l61 lab=VSS}
T {the same for MB2} 1310 -190 0 0 0.2 0.2 {}
T {Mode switches (static; standard Vt for low leakage): VC_FORCE ties VCTRL and VC1 to VCM, TRIM_SHORT ties VCTRL to VC1} -960 150 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} -1100 250 0 0 {name=xi1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -1140 250 0 0 {name=l62 lab=VC_FORCE}
C {devices/lab_pin.sym} -1060 250 0 1 {name=l63 lab=VCFB}
C {sky130_stdcells/inv_1.sym} -1100 650 0 0 {name=xi2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -1140 650 0 0 {name=l64 lab=TRIM_SHORT}
C {devices/lab_pin.sym} -1060 650 0 1 {name=l65 lab=TSB}
C {sky130_fd_pr/nfet_01v8.sym} -900 250 0 0 {name=MNF1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 220 0 1 {name=l66 lab=VCTRL}
C {devices/lab_pin.sym} -920 250 0 0 {name=l67 lab=VC_FORCE}
C {devices/lab_pin.sym} -880 280 0 1 {name=l68 lab=VCM}
C {devices/lab_pin.sym} -880 250 0 1 {name=l69 lab=VSS}
T {VCTRL to VCM} -790 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 250 0 0 {name=MPF1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 220 0 1 {name=l70 lab=VCM}
C {devices/lab_pin.sym} -220 250 0 0 {name=l71 lab=VCFB}
C {devices/lab_pin.sym} -180 280 0 1 {name=l72 lab=VCTRL}
C {devices/lab_pin.sym} -180 250 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -900 450 0 0 {name=MNF2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 420 0 1 {name=l74 lab=VC1}
C {devices/lab_pin.sym} -920 450 0 0 {name=l75 lab=VC_FORCE}
C {devices/lab_pin.sym} -880 480 0 1 {name=l76 lab=VCM}
C {devices/lab_pin.sym} -880 450 0 1 {name=l77 lab=VSS}
T {VC1 to VCM: 20 pF in < 100 ns} -790 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 450 0 0 {name=MPF2 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 420 0 1 {name=l78 lab=VCM}
C {devices/lab_pin.sym} -220 450 0 0 {name=l79 lab=VCFB}
C {devices/lab_pin.sym} -180 480 0 1 {name=l80 lab=VC1}
C {devices/lab_pin.sym} -180 450 0 1 {name=l81 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -900 650 0 0 {name=MNT L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 620 0 1 {name=l82 lab=VCTRL}
C {devices/lab_pin.sym} -920 650 0 0 {name=l83 lab=TRIM_SHORT}
C {devices/lab_pin.sym} -880 680 0 1 {name=l84 lab=VC1}
C {devices/lab_pin.sym} -880 650 0 1 {name=l85 lab=VSS}
T {VCTRL to VC1: 32 uA makes < 20 mV across it} -790 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 650 0 0 {name=MPT L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 620 0 1 {name=l86 lab=VC1}
C {devices/lab_pin.sym} -220 650 0 0 {name=l87 lab=TSB}
C {devices/lab_pin.sym} -180 680 0 1 {name=l88 lab=VCTRL}
C {devices/lab_pin.sym} -180 650 0 1 {name=l89 lab=VDD}
