v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noc.sch  non-overlap clocks and REF delay} -600 -1050 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=REF}
C {devices/opin.sym} -600 -760 0 0 {name=p2 lab=REF_D}
C {devices/opin.sym} -600 -720 0 0 {name=p3 lab=PH1}
C {devices/opin.sym} -600 -680 0 0 {name=p4 lab=PH1B}
C {devices/opin.sym} -600 -640 0 0 {name=p5 lab=PH2}
C {devices/opin.sym} -600 -600 0 0 {name=p6 lab=PH2B}
C {devices/opin.sym} -600 -560 0 0 {name=p7 lab=PH1E}
C {devices/opin.sym} -600 -520 0 0 {name=p8 lab=PH1EB}
C {devices/opin.sym} -600 -480 0 0 {name=p9 lab=PH2E}
C {devices/opin.sym} -600 -440 0 0 {name=p10 lab=PH2EB}
C {devices/iopin.sym} -600 -400 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -600 -360 0 0 {name=p12 lab=VSS}
T {noc: two-phase non-overlapping clocks from REF (phi1 = PH1 while REF low, phi2 = PH2 while REF high),} -600 -1000 0 0 0.2 0.2 {}
T {early copies PH1E/PH2E that rise with PH1/PH2 and fall one lead delay before them (bottom-plate switches),} -600 -975 0 0 0.2 0.2 {}
T {and REF_D = PH2 delayed past phi2 fully on, so that pump pulses lie inside phi2 at every corner.} -600 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -860 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -860 0 0 {name=l13 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l14 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 20 -890 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -860 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -740 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -740 0 0 {name=l17 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l18 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -740 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {REF buffer: refb asks for phi2} 60 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -860 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -860 0 0 {name=l21 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l22 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 420 -890 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -860 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -740 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -740 0 0 {name=l25 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l26 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 420 -710 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -740 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {refp asks for phi1} 460 -810 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l29 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} -60 20 0 0 {name=l30 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 60 0 0 1 {name=l31 sig_type=std_logic lab=r1}
T {phi1 asked while REF is low, granted only once PH2 (the loaded} -60 -110 0 0 0.2 0.2 {}
T {output) is below this NOR threshold: cross-coupled non-overlap (Martin)} -60 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l32 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l33 sig_type=std_logic lab=a1b}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 60 0 0 {name=l36 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l37 sig_type=std_logic lab=a1b}
C {devices/lab_pin.sym} 320 90 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 60 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l40 sig_type=std_logic lab=a1b}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l41 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 60 0 0 {name=l44 sig_type=std_logic lab=a1b}
C {devices/lab_pin.sym} 520 30 0 1 {name=l45 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 520 90 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 60 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {a1: early edge} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=M9 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l48 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l49 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 60 0 0 {name=l52 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l53 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 820 90 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 60 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R1 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l56 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l57 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 150 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 120 0 1 {name=l59 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -60 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l61 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l62 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l65 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l66 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {lead: 30 um high-poly (~31 kOhm) into a 4x4 um MIM (~33 fF):} 780 200 0 0 0.2 0.2 {}
T {b1 = a1 delayed 0.7 ns at ff_cold (>= 0.5 ns lead), most of the phi gap} 780 225 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1700 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 -20 0 0 {name=l69 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1640 20 0 0 {name=l70 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1760 0 0 1 {name=l71 sig_type=std_logic lab=e1n}
C {sky130_stdcells/nand2_1.sym} 1700 350 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 330 0 0 {name=l72 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1640 370 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 350 0 1 {name=l74 sig_type=std_logic lab=p1n}
T {early = a AND b: rises with b, falls with a} 1620 -90 0 0 0.2 0.2 {}
T {late = b through a NAND with B high: same delay as the AND} 1620 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -60 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -60 0 0 {name=l75 sig_type=std_logic lab=e1n}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l76 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -60 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l79 sig_type=std_logic lab=e1n}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l80 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 2020 90 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 60 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 290 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 290 0 0 {name=l83 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l84 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 410 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 410 0 0 {name=l87 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} 2020 380 0 1 {name=l88 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2020 440 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 410 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -60 0 0 {name=M17 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -60 0 0 {name=l91 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l92 sig_type=std_logic lab=sp1i}
C {devices/lab_pin.sym} 2420 -90 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -60 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 60 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 60 0 0 {name=l95 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l96 sig_type=std_logic lab=sp1i}
C {devices/lab_pin.sym} 2420 90 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 60 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l100 sig_type=std_logic lab=sp1t}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l101 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 320 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 320 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l104 sig_type=std_logic lab=sp1t}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l105 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2420 320 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -60 0 0 {name=M21 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -60 0 0 {name=l107 sig_type=std_logic lab=sp1i}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l108 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 2620 -90 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 -60 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 60 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 60 0 0 {name=l111 sig_type=std_logic lab=sp1i}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l112 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 2620 90 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 60 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=M23 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l115 sig_type=std_logic lab=sp1t}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l116 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 320 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 320 0 0 {name=l119 sig_type=std_logic lab=sp1t}
C {devices/lab_pin.sym} 2620 290 0 1 {name=l120 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 2620 350 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 320 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {PH1/PH1B: inverter 0.5/1.2 vs always-on TG 0.42/0.84, equal delays keep the complements aligned; drivers 2/4 um: 85-195 ps edges into 40 fF} 2380 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -60 0 0 {name=M25 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 -60 0 0 {name=l123 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l124 sig_type=std_logic lab=se1i}
C {devices/lab_pin.sym} 3220 -90 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 -60 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 60 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 60 0 0 {name=l127 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l128 sig_type=std_logic lab=se1i}
C {devices/lab_pin.sym} 3220 90 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 60 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l132 sig_type=std_logic lab=se1t}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l133 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 320 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 320 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 290 0 1 {name=l136 sig_type=std_logic lab=se1t}
C {devices/lab_pin.sym} 3220 350 0 1 {name=l137 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 3220 320 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -60 0 0 {name=M29 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -60 0 0 {name=l139 sig_type=std_logic lab=se1i}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l140 sig_type=std_logic lab=PH1E}
C {devices/lab_pin.sym} 3420 -90 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 -60 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 60 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 60 0 0 {name=l143 sig_type=std_logic lab=se1i}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l144 sig_type=std_logic lab=PH1E}
C {devices/lab_pin.sym} 3420 90 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 60 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 200 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l147 sig_type=std_logic lab=se1t}
C {devices/lab_pin.sym} 3420 230 0 1 {name=l148 sig_type=std_logic lab=PH1EB}
C {devices/lab_pin.sym} 3420 170 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 200 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 320 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 320 0 0 {name=l151 sig_type=std_logic lab=se1t}
C {devices/lab_pin.sym} 3420 290 0 1 {name=l152 sig_type=std_logic lab=PH1EB}
C {devices/lab_pin.sym} 3420 350 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 320 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {PH1E/PH1EB: same splitter and drivers} 3180 -150 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 900 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 880 0 0 {name=l155 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} -60 920 0 0 {name=l156 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 60 900 0 1 {name=l157 sig_type=std_logic lab=r2}
T {phi2 asked while REF is high, granted only once PH1 (the loaded} -60 790 0 0 0.2 0.2 {}
T {output) is below this NOR threshold: cross-coupled non-overlap (Martin)} -60 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 840 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 840 0 0 {name=l158 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 320 870 0 1 {name=l159 sig_type=std_logic lab=a2b}
C {devices/lab_pin.sym} 320 810 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 840 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 960 0 0 {name=l162 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 320 930 0 1 {name=l163 sig_type=std_logic lab=a2b}
C {devices/lab_pin.sym} 320 990 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 960 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 840 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 840 0 0 {name=l166 sig_type=std_logic lab=a2b}
C {devices/lab_pin.sym} 520 870 0 1 {name=l167 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 520 810 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 840 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 960 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 960 0 0 {name=l170 sig_type=std_logic lab=a2b}
C {devices/lab_pin.sym} 520 930 0 1 {name=l171 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 520 990 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 960 0 1 {name=l173 sig_type=std_logic lab=VSS}
T {a2: early edge} 560 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 840 0 0 {name=M37 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 840 0 0 {name=l174 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 820 870 0 1 {name=l175 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 820 810 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 840 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 960 0 0 {name=l178 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 820 930 0 1 {name=l179 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 820 990 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 960 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 900 0 0 {name=R2 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 870 0 1 {name=l182 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l183 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 980 900 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1050 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1020 0 1 {name=l185 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1100 1080 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 840 0 0 {name=M39 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 840 0 0 {name=l187 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l188 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1320 810 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 840 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 960 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l191 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l192 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1320 990 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 960 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {lead: 30 um high-poly (~31 kOhm) into a 4x4 um MIM (~33 fF):} 780 1100 0 0 0.2 0.2 {}
T {b2 = a2 delayed 0.7 ns at ff_cold (>= 0.5 ns lead), most of the phi gap} 780 1125 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1700 900 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 880 0 0 {name=l195 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1640 920 0 0 {name=l196 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1760 900 0 1 {name=l197 sig_type=std_logic lab=e2n}
C {sky130_stdcells/nand2_1.sym} 1700 1250 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 1230 0 0 {name=l198 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1640 1270 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 1250 0 1 {name=l200 sig_type=std_logic lab=p2n}
T {early = a AND b: rises with b, falls with a} 1620 810 0 0 0.2 0.2 {}
T {late = b through a NAND with B high: same delay as the AND} 1620 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 840 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 840 0 0 {name=l201 sig_type=std_logic lab=e2n}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l202 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2020 810 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 840 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l205 sig_type=std_logic lab=e2n}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l206 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 2020 990 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 960 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1190 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1190 0 0 {name=l209 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} 2020 1220 0 1 {name=l210 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2020 1160 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1190 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1310 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1310 0 0 {name=l213 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} 2020 1280 0 1 {name=l214 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2020 1340 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 1310 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 840 0 0 {name=M45 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 840 0 0 {name=l217 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l218 sig_type=std_logic lab=sp2i}
C {devices/lab_pin.sym} 2420 810 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 840 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 960 0 0 {name=M46 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 960 0 0 {name=l221 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l222 sig_type=std_logic lab=sp2i}
C {devices/lab_pin.sym} 2420 990 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 960 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1100 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1130 0 1 {name=l226 sig_type=std_logic lab=sp2t}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l227 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1220 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1220 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 1190 0 1 {name=l230 sig_type=std_logic lab=sp2t}
C {devices/lab_pin.sym} 2420 1250 0 1 {name=l231 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2420 1220 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 840 0 0 {name=M49 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 840 0 0 {name=l233 sig_type=std_logic lab=sp2i}
C {devices/lab_pin.sym} 2620 870 0 1 {name=l234 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 2620 810 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 840 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 960 0 0 {name=M50 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 960 0 0 {name=l237 sig_type=std_logic lab=sp2i}
C {devices/lab_pin.sym} 2620 930 0 1 {name=l238 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 2620 990 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 960 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1100 0 0 {name=M51 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l241 sig_type=std_logic lab=sp2t}
C {devices/lab_pin.sym} 2620 1130 0 1 {name=l242 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 2620 1070 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 1100 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1220 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1220 0 0 {name=l245 sig_type=std_logic lab=sp2t}
C {devices/lab_pin.sym} 2620 1190 0 1 {name=l246 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 2620 1250 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 1220 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {PH2/PH2B: inverter 0.5/1.2 vs always-on TG 0.42/0.84, equal delays keep the complements aligned; drivers 2/4 um: 85-195 ps edges into 40 fF} 2380 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 840 0 0 {name=M53 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 840 0 0 {name=l249 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3220 870 0 1 {name=l250 sig_type=std_logic lab=se2i}
C {devices/lab_pin.sym} 3220 810 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 840 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 960 0 0 {name=M54 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 960 0 0 {name=l253 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3220 930 0 1 {name=l254 sig_type=std_logic lab=se2i}
C {devices/lab_pin.sym} 3220 990 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 960 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1100 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 1100 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 1130 0 1 {name=l258 sig_type=std_logic lab=se2t}
C {devices/lab_pin.sym} 3220 1070 0 1 {name=l259 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3220 1100 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1220 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 1220 0 0 {name=l261 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 1190 0 1 {name=l262 sig_type=std_logic lab=se2t}
C {devices/lab_pin.sym} 3220 1250 0 1 {name=l263 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3220 1220 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 840 0 0 {name=M57 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 840 0 0 {name=l265 sig_type=std_logic lab=se2i}
C {devices/lab_pin.sym} 3420 870 0 1 {name=l266 sig_type=std_logic lab=PH2E}
C {devices/lab_pin.sym} 3420 810 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 840 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 960 0 0 {name=M58 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 960 0 0 {name=l269 sig_type=std_logic lab=se2i}
C {devices/lab_pin.sym} 3420 930 0 1 {name=l270 sig_type=std_logic lab=PH2E}
C {devices/lab_pin.sym} 3420 990 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 960 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1100 0 0 {name=M59 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 1100 0 0 {name=l273 sig_type=std_logic lab=se2t}
C {devices/lab_pin.sym} 3420 1130 0 1 {name=l274 sig_type=std_logic lab=PH2EB}
C {devices/lab_pin.sym} 3420 1070 0 1 {name=l275 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 1100 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1220 0 0 {name=M60 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 1220 0 0 {name=l277 sig_type=std_logic lab=se2t}
C {devices/lab_pin.sym} 3420 1190 0 1 {name=l278 sig_type=std_logic lab=PH2EB}
C {devices/lab_pin.sym} 3420 1250 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 1220 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {PH2E/PH2EB: same splitter and drivers} 3180 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1940 0 0 {name=M61 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1940 0 0 {name=l281 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l282 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 20 1910 0 1 {name=l283 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1940 0 1 {name=l284 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2060 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2060 0 0 {name=l285 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l286 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2060 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {REF_D taps PH2 itself} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1940 0 0 {name=M63 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1940 0 0 {name=l289 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l290 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 220 1910 0 1 {name=l291 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1940 0 1 {name=l292 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 2060 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 2060 0 0 {name=l293 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l294 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 220 2090 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2060 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1940 0 0 {name=M65 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1940 0 0 {name=l297 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l298 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 420 1910 0 1 {name=l299 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1940 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2060 0 0 {name=M66 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2060 0 0 {name=l301 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l302 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 420 2090 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 2060 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 2000 0 0 {name=R3 L=31 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1970 0 1 {name=l305 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 600 2030 0 1 {name=l306 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l307 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2150 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2120 0 1 {name=l308 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 700 2180 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1940 0 0 {name=M67 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1940 0 0 {name=l310 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 920 1970 0 1 {name=l311 sig_type=std_logic lab=rd0}
C {devices/lab_pin.sym} 920 1910 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1940 0 1 {name=l313 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 2060 0 0 {name=M68 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2060 0 0 {name=l314 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l315 sig_type=std_logic lab=rd0}
C {devices/lab_pin.sym} 920 2090 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2060 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1940 0 0 {name=M69 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1940 0 0 {name=l318 sig_type=std_logic lab=rd0}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l319 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 1120 1910 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 1940 0 1 {name=l321 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2060 0 0 {name=M70 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 2060 0 0 {name=l322 sig_type=std_logic lab=rd0}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=l323 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 1120 2090 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 2060 0 1 {name=l325 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1940 0 0 {name=M71 L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1940 0 0 {name=l326 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 1320 1970 0 1 {name=l327 sig_type=std_logic lab=REF_D}
C {devices/lab_pin.sym} 1320 1910 0 1 {name=l328 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 1940 0 1 {name=l329 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2060 0 0 {name=M72 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2060 0 0 {name=l330 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 1320 2030 0 1 {name=l331 sig_type=std_logic lab=REF_D}
C {devices/lab_pin.sym} 1320 2090 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 2060 0 1 {name=l333 sig_type=std_logic lab=VSS}
T {REF_D driver} 1360 1990 0 0 0.2 0.2 {}
T {REF_D = PH2 + 31 um high-poly (~33 kOhm) into a 5x5 um MIM (~51 fF):} 380 2200 0 0 0.2 0.2 {}
T {>= 1.1 ns after PH2 is fully on at ff_cold; follows the noc delay at every corner (t_d 4.8 ns at tt)} 380 2225 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 -600 0 0 {name=CWLREF m=1 value=2f}
C {devices/lab_pin.sym} 100 -630 0 1 {name=l401 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 100 -570 0 1 {name=l402 sig_type=std_logic lab=VSS}
T {wire load} 75 -555 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 -600 0 0 {name=CWLREFB m=1 value=3f}
C {devices/lab_pin.sym} 200 -630 0 1 {name=l403 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 200 -570 0 1 {name=l404 sig_type=std_logic lab=VSS}
T {wire load, to both NORs} 175 -555 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 -600 0 0 {name=CWLREFP m=1 value=2f}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l405 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 400 -570 0 1 {name=l406 sig_type=std_logic lab=VSS}
T {wire load} 375 -555 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 520 0 0 {name=CWLR1 m=1 value=1f}
C {devices/lab_pin.sym} 0 490 0 1 {name=l407 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 0 550 0 1 {name=l408 sig_type=std_logic lab=VSS}
T {wire load} -25 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 100 520 0 0 {name=CWLA1B m=1 value=1f}
C {devices/lab_pin.sym} 100 490 0 1 {name=l409 sig_type=std_logic lab=a1b}
C {devices/lab_pin.sym} 100 550 0 1 {name=l410 sig_type=std_logic lab=VSS}
T {wire load} 75 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 520 0 0 {name=CWLA1 m=1 value=2f}
C {devices/lab_pin.sym} 200 490 0 1 {name=l411 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 200 550 0 1 {name=l412 sig_type=std_logic lab=VSS}
T {wire load} 175 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 520 0 0 {name=CWLX1 m=1 value=1f}
C {devices/lab_pin.sym} 300 490 0 1 {name=l413 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 300 550 0 1 {name=l414 sig_type=std_logic lab=VSS}
T {wire load} 275 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 520 0 0 {name=CWLB1 m=1 value=2f}
C {devices/lab_pin.sym} 400 490 0 1 {name=l415 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 400 550 0 1 {name=l416 sig_type=std_logic lab=VSS}
T {wire load} 375 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 520 0 0 {name=CWLE1N m=1 value=1f}
C {devices/lab_pin.sym} 500 490 0 1 {name=l417 sig_type=std_logic lab=e1n}
C {devices/lab_pin.sym} 500 550 0 1 {name=l418 sig_type=std_logic lab=VSS}
T {wire load} 475 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 520 0 0 {name=CWLP1N m=1 value=1f}
C {devices/lab_pin.sym} 600 490 0 1 {name=l419 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} 600 550 0 1 {name=l420 sig_type=std_logic lab=VSS}
T {wire load} 575 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 520 0 0 {name=CWLE1 m=1 value=3f}
C {devices/lab_pin.sym} 700 490 0 1 {name=l421 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 700 550 0 1 {name=l422 sig_type=std_logic lab=VSS}
T {wire load, to the far splitter} 675 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 520 0 0 {name=CWLP1 m=1 value=2f}
C {devices/lab_pin.sym} 900 490 0 1 {name=l423 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 900 550 0 1 {name=l424 sig_type=std_logic lab=VSS}
T {wire load} 875 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 520 0 0 {name=CWLSP1I m=1 value=1f}
C {devices/lab_pin.sym} 1000 490 0 1 {name=l425 sig_type=std_logic lab=sp1i}
C {devices/lab_pin.sym} 1000 550 0 1 {name=l426 sig_type=std_logic lab=VSS}
T {wire load} 975 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 1100 520 0 0 {name=CWLSP1T m=1 value=1f}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l427 sig_type=std_logic lab=sp1t}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l428 sig_type=std_logic lab=VSS}
T {wire load} 1075 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 520 0 0 {name=CWLSE1I m=1 value=1f}
C {devices/lab_pin.sym} 1200 490 0 1 {name=l429 sig_type=std_logic lab=se1i}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l430 sig_type=std_logic lab=VSS}
T {wire load} 1175 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 520 0 0 {name=CWLSE1T m=1 value=1f}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l431 sig_type=std_logic lab=se1t}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l432 sig_type=std_logic lab=VSS}
T {wire load} 1275 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 520 0 0 {name=CWLPH1 m=1 value=4f}
C {devices/lab_pin.sym} 1400 490 0 1 {name=l433 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1400 550 0 1 {name=l434 sig_type=std_logic lab=VSS}
T {wire load, also to the phi2 NOR} 1375 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 520 0 0 {name=CWLPH1B m=1 value=4f}
C {devices/lab_pin.sym} 1600 490 0 1 {name=l435 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 1600 550 0 1 {name=l436 sig_type=std_logic lab=VSS}
T {wire load} 1575 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 520 0 0 {name=CWLPH1E m=1 value=4f}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l437 sig_type=std_logic lab=PH1E}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l438 sig_type=std_logic lab=VSS}
T {wire load} 1675 565 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 520 0 0 {name=CWLPH1EB m=1 value=4f}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l439 sig_type=std_logic lab=PH1EB}
C {devices/lab_pin.sym} 1800 550 0 1 {name=l440 sig_type=std_logic lab=VSS}
T {wire load} 1775 565 0 0 0.15 0.15 {}
T {CWL*: estimated wire loads of a first floorplan, about 0.1 fF per um of met1 (removed once drawn)} 0 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1420 0 0 {name=CWLR2 m=1 value=1f}
C {devices/lab_pin.sym} 0 1390 0 1 {name=l441 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 0 1450 0 1 {name=l442 sig_type=std_logic lab=VSS}
T {wire load} -25 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 100 1420 0 0 {name=CWLA2B m=1 value=1f}
C {devices/lab_pin.sym} 100 1390 0 1 {name=l443 sig_type=std_logic lab=a2b}
C {devices/lab_pin.sym} 100 1450 0 1 {name=l444 sig_type=std_logic lab=VSS}
T {wire load} 75 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1420 0 0 {name=CWLA2 m=1 value=2f}
C {devices/lab_pin.sym} 200 1390 0 1 {name=l445 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 200 1450 0 1 {name=l446 sig_type=std_logic lab=VSS}
T {wire load} 175 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 1420 0 0 {name=CWLX2 m=1 value=1f}
C {devices/lab_pin.sym} 300 1390 0 1 {name=l447 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 300 1450 0 1 {name=l448 sig_type=std_logic lab=VSS}
T {wire load} 275 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 1420 0 0 {name=CWLB2 m=1 value=2f}
C {devices/lab_pin.sym} 400 1390 0 1 {name=l449 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 400 1450 0 1 {name=l450 sig_type=std_logic lab=VSS}
T {wire load} 375 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 1420 0 0 {name=CWLE2N m=1 value=1f}
C {devices/lab_pin.sym} 500 1390 0 1 {name=l451 sig_type=std_logic lab=e2n}
C {devices/lab_pin.sym} 500 1450 0 1 {name=l452 sig_type=std_logic lab=VSS}
T {wire load} 475 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1420 0 0 {name=CWLP2N m=1 value=1f}
C {devices/lab_pin.sym} 600 1390 0 1 {name=l453 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} 600 1450 0 1 {name=l454 sig_type=std_logic lab=VSS}
T {wire load} 575 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 1420 0 0 {name=CWLE2 m=1 value=3f}
C {devices/lab_pin.sym} 700 1390 0 1 {name=l455 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 700 1450 0 1 {name=l456 sig_type=std_logic lab=VSS}
T {wire load, to the far splitter} 675 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 1420 0 0 {name=CWLP2 m=1 value=2f}
C {devices/lab_pin.sym} 900 1390 0 1 {name=l457 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 900 1450 0 1 {name=l458 sig_type=std_logic lab=VSS}
T {wire load} 875 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 1420 0 0 {name=CWLSP2I m=1 value=1f}
C {devices/lab_pin.sym} 1000 1390 0 1 {name=l459 sig_type=std_logic lab=sp2i}
C {devices/lab_pin.sym} 1000 1450 0 1 {name=l460 sig_type=std_logic lab=VSS}
T {wire load} 975 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 1100 1420 0 0 {name=CWLSP2T m=1 value=1f}
C {devices/lab_pin.sym} 1100 1390 0 1 {name=l461 sig_type=std_logic lab=sp2t}
C {devices/lab_pin.sym} 1100 1450 0 1 {name=l462 sig_type=std_logic lab=VSS}
T {wire load} 1075 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1420 0 0 {name=CWLSE2I m=1 value=1f}
C {devices/lab_pin.sym} 1200 1390 0 1 {name=l463 sig_type=std_logic lab=se2i}
C {devices/lab_pin.sym} 1200 1450 0 1 {name=l464 sig_type=std_logic lab=VSS}
T {wire load} 1175 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 1420 0 0 {name=CWLSE2T m=1 value=1f}
C {devices/lab_pin.sym} 1300 1390 0 1 {name=l465 sig_type=std_logic lab=se2t}
C {devices/lab_pin.sym} 1300 1450 0 1 {name=l466 sig_type=std_logic lab=VSS}
T {wire load} 1275 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 1420 0 0 {name=CWLPH2 m=1 value=4f}
C {devices/lab_pin.sym} 1400 1390 0 1 {name=l467 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1400 1450 0 1 {name=l468 sig_type=std_logic lab=VSS}
T {wire load, also to the phi1 NOR} 1375 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 1420 0 0 {name=CWLPH2B m=1 value=4f}
C {devices/lab_pin.sym} 1600 1390 0 1 {name=l469 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 1600 1450 0 1 {name=l470 sig_type=std_logic lab=VSS}
T {wire load} 1575 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 1420 0 0 {name=CWLPH2E m=1 value=4f}
C {devices/lab_pin.sym} 1700 1390 0 1 {name=l471 sig_type=std_logic lab=PH2E}
C {devices/lab_pin.sym} 1700 1450 0 1 {name=l472 sig_type=std_logic lab=VSS}
T {wire load} 1675 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 1420 0 0 {name=CWLPH2EB m=1 value=4f}
C {devices/lab_pin.sym} 1800 1390 0 1 {name=l473 sig_type=std_logic lab=PH2EB}
C {devices/lab_pin.sym} 1800 1450 0 1 {name=l474 sig_type=std_logic lab=VSS}
T {wire load} 1775 1465 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 2350 0 0 {name=CWLD0 m=1 value=3f}
C {devices/lab_pin.sym} 0 2320 0 1 {name=l475 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 0 2380 0 1 {name=l476 sig_type=std_logic lab=VSS}
T {wire load, tap from PH2} -25 2395 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 2350 0 0 {name=CWLDX m=1 value=1f}
C {devices/lab_pin.sym} 200 2320 0 1 {name=l477 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 200 2380 0 1 {name=l478 sig_type=std_logic lab=VSS}
T {wire load} 175 2395 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 2350 0 0 {name=CWLXD m=1 value=1f}
C {devices/lab_pin.sym} 300 2320 0 1 {name=l479 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 300 2380 0 1 {name=l480 sig_type=std_logic lab=VSS}
T {wire load} 275 2395 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 2350 0 0 {name=CWLRD0 m=1 value=1f}
C {devices/lab_pin.sym} 400 2320 0 1 {name=l481 sig_type=std_logic lab=rd0}
C {devices/lab_pin.sym} 400 2380 0 1 {name=l482 sig_type=std_logic lab=VSS}
T {wire load} 375 2395 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 2350 0 0 {name=CWLRD1 m=1 value=2f}
C {devices/lab_pin.sym} 500 2320 0 1 {name=l483 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 500 2380 0 1 {name=l484 sig_type=std_logic lab=VSS}
T {wire load} 475 2395 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 2350 0 0 {name=CWLREFD m=1 value=4f}
C {devices/lab_pin.sym} 600 2320 0 1 {name=l485 sig_type=std_logic lab=REF_D}
C {devices/lab_pin.sym} 600 2380 0 1 {name=l486 sig_type=std_logic lab=VSS}
T {wire load, to the PFD} 575 2395 0 0 0.15 0.15 {}
