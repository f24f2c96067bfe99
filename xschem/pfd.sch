v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch  tristate phase-frequency detector} -600 -850 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=REF_D}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=FB}
C {devices/opin.sym} -600 -520 0 0 {name=p3 lab=UP}
C {devices/opin.sym} -600 -480 0 0 {name=p4 lab=UPB}
C {devices/opin.sym} -600 -440 0 0 {name=p5 lab=DN}
C {devices/opin.sym} -600 -400 0 0 {name=p6 lab=DNB}
C {devices/iopin.sym} -600 -360 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -320 0 0 {name=p8 lab=VSS}
T {pfd: tristate phase-frequency detector. Each half arms X while its clock and RST are low; the clock edge then} -600 -800 0 0 0.2 0.2 {}
T {pulls Y low (UP/DN high). With both high, a starved NAND discharges n and RST clears both halves 150-185 ps later.} -600 -775 0 0 0.2 0.2 {}
T {The starving current follows (VDD - Vtn)/R1, so the reset pulse stays 336-477 ps over the corners (547 ps at ss, -40 C, 1.71 V).} -600 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l9 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l11 sig_type=std_logic lab=m1u}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l13 sig_type=std_logic lab=REF_D}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l14 sig_type=std_logic lab=m1u}
C {devices/lab_pin.sym} 20 10 0 1 {name=l15 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 130 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 130 0 0 {name=l17 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 20 100 0 1 {name=l18 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 20 160 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 130 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {UP half: xu arms (high) while REF_D and RST are low; RST clears it} -200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l21 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l23 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l25 sig_type=std_logic lab=REF_D}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l26 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 320 10 0 1 {name=l27 sig_type=std_logic lab=m2u}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 130 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 130 0 0 {name=l29 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 320 100 0 1 {name=l30 sig_type=std_logic lab=m2u}
C {devices/lab_pin.sym} 320 160 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 130 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {yu low on the REF_D edge while armed; high once xu is cleared} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l33 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l34 sig_type=std_logic lab=upi}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 60 0 0 {name=l37 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 620 30 0 1 {name=l38 sig_type=std_logic lab=upi}
C {devices/lab_pin.sym} 620 90 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 60 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {upi = not yu} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=M9 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l41 sig_type=std_logic lab=upi}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l43 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 60 0 0 {name=l45 sig_type=std_logic lab=upi}
C {devices/lab_pin.sym} 920 30 0 1 {name=l46 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 920 90 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 60 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {keeper on yu: L = 1 um, weak against the 1 um stacks} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -60 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l49 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l50 sig_type=std_logic lab=xbu}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l53 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l54 sig_type=std_logic lab=xbu}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -60 0 0 {name=M13 L=3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l57 sig_type=std_logic lab=xbu}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l59 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=M14 L=3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l61 sig_type=std_logic lab=xbu}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l62 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {keeper on xu: holds it static with a stopped clock; L = 3 um, at L = 1 it held xu at 0.65 V against M1, M2 (ss, -40 C, 1.71 V)} 1360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -60 0 0 {name=M15 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -60 0 0 {name=l65 sig_type=std_logic lab=upi}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l66 sig_type=std_logic lab=sui}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -60 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l69 sig_type=std_logic lab=upi}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l70 sig_type=std_logic lab=sui}
C {devices/lab_pin.sym} 2020 90 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 60 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l74 sig_type=std_logic lab=sut}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l75 sig_type=std_logic lab=upi}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l78 sig_type=std_logic lab=sut}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l79 sig_type=std_logic lab=upi}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -60 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -60 0 0 {name=l81 sig_type=std_logic lab=sui}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l82 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 2220 -90 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -60 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 60 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 60 0 0 {name=l85 sig_type=std_logic lab=sui}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l86 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 2220 90 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 60 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l89 sig_type=std_logic lab=sut}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l90 sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 320 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l93 sig_type=std_logic lab=sut}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l94 sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {UP/UPB: inverter 0.5/1.2 vs always-on TG 0.42/0.84 (crossings within 5 ps), drivers 1/2 um into the pump switch gates} 1980 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 750 0 0 {name=l97 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 20 720 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 780 0 1 {name=l99 sig_type=std_logic lab=m1d}
C {devices/lab_pin.sym} 20 750 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 880 0 0 {name=l101 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 20 850 0 1 {name=l102 sig_type=std_logic lab=m1d}
C {devices/lab_pin.sym} 20 910 0 1 {name=l103 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 20 880 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1030 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1030 0 0 {name=l105 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l106 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {DN half: xd arms (high) while FB and RST are low; RST clears it} -200 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 0 {name=l109 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 320 720 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 780 0 1 {name=l111 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 320 750 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 880 0 0 {name=l113 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 320 850 0 1 {name=l114 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 320 910 0 1 {name=l115 sig_type=std_logic lab=m2d}
C {devices/lab_pin.sym} 320 880 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1030 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l117 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l118 sig_type=std_logic lab=m2d}
C {devices/lab_pin.sym} 320 1060 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {yd low on the FB edge while armed; high once xd is cleared} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 840 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 840 0 0 {name=l121 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 620 870 0 1 {name=l122 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 620 810 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 840 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 960 0 0 {name=l125 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 620 930 0 1 {name=l126 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 620 990 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 960 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {dni = not yd} 660 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 840 0 0 {name=M31 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 840 0 0 {name=l129 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 920 810 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 870 0 1 {name=l131 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 920 840 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 960 0 0 {name=M32 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 960 0 0 {name=l133 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 920 930 0 1 {name=l134 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 920 990 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 960 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {keeper on yd: L = 1 um, weak against the 1 um stacks} 960 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 840 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 840 0 0 {name=l137 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l138 sig_type=std_logic lab=xbd}
C {devices/lab_pin.sym} 1320 810 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 840 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 960 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l141 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l142 sig_type=std_logic lab=xbd}
C {devices/lab_pin.sym} 1320 990 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 960 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 840 0 0 {name=M35 L=3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 840 0 0 {name=l145 sig_type=std_logic lab=xbd}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l147 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1620 840 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=M36 L=3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l149 sig_type=std_logic lab=xbd}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l150 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {keeper on xd: as on xu} 1360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 840 0 0 {name=M37 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 840 0 0 {name=l153 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l154 sig_type=std_logic lab=sdi}
C {devices/lab_pin.sym} 2020 810 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 840 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=M38 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l157 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l158 sig_type=std_logic lab=sdi}
C {devices/lab_pin.sym} 2020 990 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 960 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1100 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l162 sig_type=std_logic lab=sdt}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l163 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1220 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1220 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1190 0 1 {name=l166 sig_type=std_logic lab=sdt}
C {devices/lab_pin.sym} 2020 1250 0 1 {name=l167 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 2020 1220 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 840 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 840 0 0 {name=l169 sig_type=std_logic lab=sdi}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l170 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2220 810 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 840 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 960 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 960 0 0 {name=l173 sig_type=std_logic lab=sdi}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l174 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2220 990 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 960 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1100 0 0 {name=M43 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l177 sig_type=std_logic lab=sdt}
C {devices/lab_pin.sym} 2220 1130 0 1 {name=l178 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 2220 1070 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 1100 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1220 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1220 0 0 {name=l181 sig_type=std_logic lab=sdt}
C {devices/lab_pin.sym} 2220 1190 0 1 {name=l182 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 2220 1250 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1220 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {DN/DNB: inverter 0.5/1.2 vs always-on TG 0.42/0.84 (crossings within 5 ps), drivers 1/2 um into the pump switch gates} 1980 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l185 sig_type=std_logic lab=upi}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l187 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1750 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1750 0 0 {name=l189 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 220 1720 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1780 0 1 {name=l191 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 220 1750 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=M47 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l193 sig_type=std_logic lab=upi}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l194 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l195 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2050 0 0 {name=M48 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2050 0 0 {name=l197 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l198 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l199 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M49 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l201 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l202 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1950 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1920 0 1 {name=l205 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 300 1980 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {reset delay: NAND(upi, dni) whose pull-down is starved by a 8/0.5 um NMOS at vb;} -250 1610 0 0 0.2 0.2 {}
T {n carries a 1x1 um MIM (~3 fF), its devices and wire: 150-185 ps from upi to RST rising (the wire loads take the rest)} -250 1635 0 0 0.2 0.2 {}
T {starver: mirrors M52 x8} 60 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1840 0 0 {name=M50 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1840 0 0 {name=l207 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l208 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 620 1810 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1840 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1960 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1960 0 0 {name=l211 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l212 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 620 1990 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1960 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {RST to the four reset gates} 660 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1900 0 0 {name=M52 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l215 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1020 1870 0 1 {name=l216 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1020 1930 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1900 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1020 2100 0 0 {name=R1 L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 2070 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 2130 0 1 {name=l220 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1000 2100 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2000 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1970 0 1 {name=l222 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1300 2030 0 1 {name=l223 sig_type=std_logic lab=VSS}
T {bias: 8 um xhigh-poly (~60 kOhm, ~18 uA) into the NMOS diode M52 1/0.5; a PMOS diode over R1 left VDD - Vtn - |Vtp|,} 1060 1780 0 0 0.2 0.2 {}
T {near zero at ss, -40 C, 1.71 V (3.9 ns reset); 15x15 um MIM (~460 fF) holds vb against n kicks} 1060 1805 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 480 0 0 {name=CWLREFD m=1 value=2f}
C {devices/lab_pin.sym} 0 450 0 1 {name=l301 sig_type=std_logic lab=REF_D}
C {devices/lab_pin.sym} 0 510 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {wire load} -25 525 0 0 0.15 0.15 {}
C {devices/capa.sym} 100 480 0 0 {name=CWLXU m=1 value=2f}
C {devices/lab_pin.sym} 100 450 0 1 {name=l303 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 100 510 0 1 {name=l304 sig_type=std_logic lab=VSS}
T {wire load} 75 525 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 480 0 0 {name=CWLYU m=1 value=2f}
C {devices/lab_pin.sym} 200 450 0 1 {name=l305 sig_type=std_logic lab=yu}
C {devices/lab_pin.sym} 200 510 0 1 {name=l306 sig_type=std_logic lab=VSS}
T {wire load} 175 525 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 480 0 0 {name=CWLUPI m=1 value=3f}
C {devices/lab_pin.sym} 300 450 0 1 {name=l307 sig_type=std_logic lab=upi}
C {devices/lab_pin.sym} 300 510 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {wire load, to splitter and reset NAND} 275 525 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 480 0 0 {name=CWLXBU m=1 value=1f}
C {devices/lab_pin.sym} 500 450 0 1 {name=l309 sig_type=std_logic lab=xbu}
C {devices/lab_pin.sym} 500 510 0 1 {name=l310 sig_type=std_logic lab=VSS}
T {wire load} 475 525 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 480 0 0 {name=CWLSUI m=1 value=1f}
C {devices/lab_pin.sym} 600 450 0 1 {name=l311 sig_type=std_logic lab=sui}
C {devices/lab_pin.sym} 600 510 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {wire load} 575 525 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 480 0 0 {name=CWLSUT m=1 value=1f}
C {devices/lab_pin.sym} 700 450 0 1 {name=l313 sig_type=std_logic lab=sut}
C {devices/lab_pin.sym} 700 510 0 1 {name=l314 sig_type=std_logic lab=VSS}
T {wire load} 675 525 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 480 0 0 {name=CWLUP m=1 value=3f}
C {devices/lab_pin.sym} 800 450 0 1 {name=l315 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 800 510 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {wire load, to the pump} 775 525 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 480 0 0 {name=CWLUPB m=1 value=3f}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l317 sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 1000 510 0 1 {name=l318 sig_type=std_logic lab=VSS}
T {wire load, to the pump} 975 525 0 0 0.15 0.15 {}
T {CWL*: estimated wire loads of a first floorplan, about 0.1 fF per um of met1 (removed once drawn)} 0 575 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1380 0 0 {name=CWLFB m=1 value=2f}
C {devices/lab_pin.sym} 0 1350 0 1 {name=l319 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 0 1410 0 1 {name=l320 sig_type=std_logic lab=VSS}
T {wire load} -25 1425 0 0 0.15 0.15 {}
C {devices/capa.sym} 100 1380 0 0 {name=CWLXD m=1 value=2f}
C {devices/lab_pin.sym} 100 1350 0 1 {name=l321 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 100 1410 0 1 {name=l322 sig_type=std_logic lab=VSS}
T {wire load} 75 1425 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1380 0 0 {name=CWLYD m=1 value=2f}
C {devices/lab_pin.sym} 200 1350 0 1 {name=l323 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 200 1410 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {wire load} 175 1425 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 1380 0 0 {name=CWLDNI m=1 value=3f}
C {devices/lab_pin.sym} 300 1350 0 1 {name=l325 sig_type=std_logic lab=dni}
C {devices/lab_pin.sym} 300 1410 0 1 {name=l326 sig_type=std_logic lab=VSS}
T {wire load, to splitter and reset NAND} 275 1425 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 1380 0 0 {name=CWLXBD m=1 value=1f}
C {devices/lab_pin.sym} 500 1350 0 1 {name=l327 sig_type=std_logic lab=xbd}
C {devices/lab_pin.sym} 500 1410 0 1 {name=l328 sig_type=std_logic lab=VSS}
T {wire load} 475 1425 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1380 0 0 {name=CWLSDI m=1 value=1f}
C {devices/lab_pin.sym} 600 1350 0 1 {name=l329 sig_type=std_logic lab=sdi}
C {devices/lab_pin.sym} 600 1410 0 1 {name=l330 sig_type=std_logic lab=VSS}
T {wire load} 575 1425 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 1380 0 0 {name=CWLSDT m=1 value=1f}
C {devices/lab_pin.sym} 700 1350 0 1 {name=l331 sig_type=std_logic lab=sdt}
C {devices/lab_pin.sym} 700 1410 0 1 {name=l332 sig_type=std_logic lab=VSS}
T {wire load} 675 1425 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 1380 0 0 {name=CWLDN m=1 value=3f}
C {devices/lab_pin.sym} 800 1350 0 1 {name=l333 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 800 1410 0 1 {name=l334 sig_type=std_logic lab=VSS}
T {wire load, to the pump} 775 1425 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 1380 0 0 {name=CWLDNB m=1 value=3f}
C {devices/lab_pin.sym} 1000 1350 0 1 {name=l335 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 1000 1410 0 1 {name=l336 sig_type=std_logic lab=VSS}
T {wire load, to the pump} 975 1425 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 2400 0 0 {name=CWLN m=1 value=1f}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l337 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l338 sig_type=std_logic lab=VSS}
T {wire load} -25 2445 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 2400 0 0 {name=CWLRST m=1 value=5f}
C {devices/lab_pin.sym} 200 2370 0 1 {name=l339 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 200 2430 0 1 {name=l340 sig_type=std_logic lab=VSS}
T {wire load, RST across both halves} 175 2445 0 0 0.15 0.15 {}
