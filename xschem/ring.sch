v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring.sch  four-stage differential ring with bands} -3000 -950 0 0 0.3 0.3 {}
C {devices/ipin.sym} -3000 -600 0 0 {name=p1 lab=VCTRL}
C {devices/ipin.sym} -3000 -560 0 0 {name=p2 lab=B0}
C {devices/ipin.sym} -3000 -520 0 0 {name=p3 lab=B1}
C {devices/ipin.sym} -3000 -480 0 0 {name=p4 lab=B2}
C {devices/ipin.sym} -3000 -440 0 0 {name=p5 lab=B3}
C {devices/ipin.sym} -3000 -400 0 0 {name=p6 lab=IB_RING}
C {devices/opin.sym} -3000 -360 0 0 {name=p7 lab=O0P}
C {devices/opin.sym} -3000 -320 0 0 {name=p8 lab=O0N}
C {devices/opin.sym} -3000 -280 0 0 {name=p9 lab=O1P}
C {devices/opin.sym} -3000 -240 0 0 {name=p10 lab=O1N}
C {devices/opin.sym} -3000 -200 0 0 {name=p11 lab=O2P}
C {devices/opin.sym} -3000 -160 0 0 {name=p12 lab=O2N}
C {devices/opin.sym} -3000 -120 0 0 {name=p13 lab=O3P}
C {devices/opin.sym} -3000 -80 0 0 {name=p14 lab=O3N}
C {devices/iopin.sym} -3000 -40 0 0 {name=p15 lab=VDD}
C {devices/iopin.sym} -3000 0 0 0 {name=p16 lab=VSS}
T {ring: four differential stages with symmetric loads (diode PMOS || PMOS at VBP), replica bias,
light starving (IB_RING sets ~82 % of each tail at VCTRL = 0.85 V, VCTRL the rest; f falls as VCTRL rises)
and a 4-bit binary MIM band bank on every ring node (BAND = 0 fastest).} -3000 -900 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} -2500 0 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2480 -30 0 1 {name=l17 lab=IB_RING}
C {devices/lab_pin.sym} -2480 30 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -2480 0 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -2520 0 0 0 {name=l20 lab=IB_RING}
T {MB1: diode for IB_RING (20 uA);
unit 2/1 of every tail mirror,
so tail = mult x 20 uA} -2560 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -2200 -100 0 0 {name=RF L=80 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -2200 -130 0 1 {name=l21 lab=IB_RING}
C {devices/lab_pin.sym} -2200 -70 0 1 {name=l22 lab=VBNF}
C {devices/lab_pin.sym} -2220 -100 0 0 {name=l23 lab=VSS}
T {RF: ~0.6 Mohm xhigh poly; with MCF and the
tail gates (~5.5 pF on VBNF) a pole of ~50 kHz
at tt (<= 80 kHz at every corner, R8): IB_RING
and MB1 noise reach the tails filtered} -2170 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -2200 200 0 0 {name=MCF L=10 W=10 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2180 170 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} -2180 230 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} -2180 200 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -2220 200 0 0 {name=l27 lab=VBNF}
T {MCF: ~4.2 pF MOS cap (inverted at VBNF ~0.87 V).
Without it the tails' Cgd (~4 % of the tail gates)
kick VBNF by ~5 mV when the ring starts (its mean
tail voltage rises ~0.13 V) and f sits 1.7 % high
for microseconds; with it ~1 mV (~0.4 %)} -2260 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1900 -400 0 0 {name=RV L=4.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1900 -430 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} -1900 -370 0 1 {name=l29 lab=VS}
C {devices/lab_pin.sym} -1920 -400 0 0 {name=l30 lab=VSS}
T {RV: ~4.6 kohm degeneration: linear V-to-I;
its slope sets Kvco (~0.3 f/V)} -1870 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1900 -200 0 0 {name=MV L=1 W=30 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1880 -170 0 1 {name=l31 lab=VBNV}
C {devices/lab_pin.sym} -1880 -230 0 1 {name=l32 lab=VS}
C {devices/lab_pin.sym} -1880 -200 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -1920 -200 0 0 {name=l34 lab=VCTRL}
T {MV: lvt so it conducts over the whole
window (0.55-1.15 V); current falls as VCTRL rises} -1860 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1900 100 0 0 {name=MDV L=0.5 W=1 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1880 70 0 1 {name=l35 lab=VBNV}
C {devices/lab_pin.sym} -1880 130 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} -1880 100 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} -1920 100 0 0 {name=l38 lab=VBNV}
T {MDV: 6 units of 1/0.5; each stage mirrors 16,
the replica 4. Small units keep VBNV fast
(~0.4 ns): VCTRL reaches f within a few cycles} -1860 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1300 -400 0 0 {name=MR2 L=0.35 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1280 -370 0 1 {name=l39 lab=VBP}
C {devices/lab_pin.sym} -1280 -430 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} -1280 -400 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -1320 -400 0 0 {name=l42 lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1100 -400 0 0 {name=MR3 L=0.35 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1080 -370 0 1 {name=l43 lab=VBP}
C {devices/lab_pin.sym} -1080 -430 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} -1080 -400 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} -1120 -400 0 0 {name=l46 lab=VBP}
T {MR2, MR3: the load pair at 1/4 width; both
diode-connected since the output sits at VBP:
VBP = low level of a fully switched stage,
so the swing VDD-VBP tracks the tail current} -1340 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -150 0 0 {name=MR1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1280 -180 0 1 {name=l47 lab=VBP}
C {devices/lab_pin.sym} -1280 -120 0 1 {name=l48 lab=TR}
C {devices/lab_pin.sym} -1280 -150 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} -1320 -150 0 0 {name=l50 lab=VDD}
T {MR1: the on side of the pair, 1/4 width} -1260 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 100 0 0 {name=MR4 L=1 W=2 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1280 70 0 1 {name=l51 lab=TR}
C {devices/lab_pin.sym} -1280 130 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} -1280 100 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} -1320 100 0 0 {name=l54 lab=VBNF}
C {sky130_fd_pr/nfet_01v8.sym} -1100 100 0 0 {name=MR5 L=0.5 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 70 0 1 {name=l55 lab=TR}
C {devices/lab_pin.sym} -1080 130 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} -1080 100 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} -1120 100 0 0 {name=l58 lab=VBNV}
T {MR4, MR5: 1/4 of a stage tail (6 + 4 units)} -1340 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M03 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l59 lab=O0N}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l62 lab=O0N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M04 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l63 lab=O0N}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l66 lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -400 0 0 {name=M05 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -370 0 1 {name=l67 lab=O0P}
C {devices/lab_pin.sym} 470 -430 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 470 -400 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l70 lab=O0P}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -400 0 0 {name=M06 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 670 -370 0 1 {name=l71 lab=O0P}
C {devices/lab_pin.sym} 670 -430 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 670 -400 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 630 -400 0 0 {name=l74 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=M01 L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l75 lab=O0N}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l76 lab=T0}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l78 lab=O3N}
C {sky130_fd_pr/nfet_01v8.sym} 550 -150 0 0 {name=M02 L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -180 0 1 {name=l79 lab=O0P}
C {devices/lab_pin.sym} 570 -120 0 1 {name=l80 lab=T0}
C {devices/lab_pin.sym} 570 -150 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 530 -150 0 0 {name=l82 lab=O3P}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M07 L=1 W=2 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l83 lab=T0}
C {devices/lab_pin.sym} 120 130 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 120 100 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 80 100 0 0 {name=l86 lab=VBNF}
C {sky130_fd_pr/nfet_01v8.sym} 550 100 0 0 {name=M08 L=0.5 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 70 0 1 {name=l87 lab=T0}
C {devices/lab_pin.sym} 570 130 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 570 100 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 530 100 0 0 {name=l90 lab=VBNV}
C {devices/capa.sym} 800 -150 0 0 {name=CWL0P m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l91 lab=O0P}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l92 lab=VSS}
C {devices/capa.sym} 880 -150 0 0 {name=CWL0N m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 880 -180 0 1 {name=l93 lab=O0N}
C {devices/lab_pin.sym} 880 -120 0 1 {name=l94 lab=VSS}
T {M03-M06: symmetric loads, lvt 20/0.35: swing
~0.63 V at ~0.6 mA (lvt Vt ~0.35 V; the 01v8
pfet is ~0.9 V at this L); L = 0.35 for flicker} -40 -560 0 0 0.15 0.15 {}
T {M01, M02: pair at Lmin: 2*Lmin
cut f by ~20 % at equal power} 140 -120 0 0 0.15 0.15 {}
T {M07: fixed tail, 24 units = 0.48 mA
from IB_RING (filtered, VBNF), ~82 % of
the tail at 0.85 V; L = 1: large-area
mirror (flicker)
M08: VCTRL part, 16 units of 1/0.5
(~0.11 mA at 0.85 V)} -40 160 0 0 0.15 0.15 {}
T {CWL: 10 fF wire loads
(removed when drawn)} 780 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=M13 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l95 lab=O1N}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l98 lab=O1N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=M14 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l99 lab=O1N}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l102 lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 -400 0 0 {name=M15 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 -370 0 1 {name=l103 lab=O1P}
C {devices/lab_pin.sym} 1470 -430 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 1470 -400 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1430 -400 0 0 {name=l106 lab=O1P}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 -400 0 0 {name=M16 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1670 -370 0 1 {name=l107 lab=O1P}
C {devices/lab_pin.sym} 1670 -430 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 1670 -400 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1630 -400 0 0 {name=l110 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -150 0 0 {name=M11 L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l111 lab=O1N}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l112 lab=T1}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l114 lab=O0P}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -150 0 0 {name=M12 L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -180 0 1 {name=l115 lab=O1P}
C {devices/lab_pin.sym} 1570 -120 0 1 {name=l116 lab=T1}
C {devices/lab_pin.sym} 1570 -150 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 1530 -150 0 0 {name=l118 lab=O0N}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M17 L=1 W=2 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l119 lab=T1}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l122 lab=VBNF}
C {sky130_fd_pr/nfet_01v8.sym} 1550 100 0 0 {name=M18 L=0.5 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 70 0 1 {name=l123 lab=T1}
C {devices/lab_pin.sym} 1570 130 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1570 100 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1530 100 0 0 {name=l126 lab=VBNV}
C {devices/capa.sym} 1800 -150 0 0 {name=CWL1P m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 -180 0 1 {name=l127 lab=O1P}
C {devices/lab_pin.sym} 1800 -120 0 1 {name=l128 lab=VSS}
C {devices/capa.sym} 1880 -150 0 0 {name=CWL1N m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 -180 0 1 {name=l129 lab=O1N}
C {devices/lab_pin.sym} 1880 -120 0 1 {name=l130 lab=VSS}
T {stage 1 as stage 0} 1000 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=M23 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l131 lab=O2N}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l134 lab=O2N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -400 0 0 {name=M24 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l135 lab=O2N}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l138 lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2450 -400 0 0 {name=M25 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2470 -370 0 1 {name=l139 lab=O2P}
C {devices/lab_pin.sym} 2470 -430 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 2470 -400 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 2430 -400 0 0 {name=l142 lab=O2P}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2650 -400 0 0 {name=M26 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2670 -370 0 1 {name=l143 lab=O2P}
C {devices/lab_pin.sym} 2670 -430 0 1 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 2670 -400 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 2630 -400 0 0 {name=l146 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -150 0 0 {name=M21 L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l147 lab=O2N}
C {devices/lab_pin.sym} 2120 -120 0 1 {name=l148 lab=T2}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l150 lab=O1P}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -150 0 0 {name=M22 L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 -180 0 1 {name=l151 lab=O2P}
C {devices/lab_pin.sym} 2570 -120 0 1 {name=l152 lab=T2}
C {devices/lab_pin.sym} 2570 -150 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 2530 -150 0 0 {name=l154 lab=O1N}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M27 L=1 W=2 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l155 lab=T2}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l158 lab=VBNF}
C {sky130_fd_pr/nfet_01v8.sym} 2550 100 0 0 {name=M28 L=0.5 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 70 0 1 {name=l159 lab=T2}
C {devices/lab_pin.sym} 2570 130 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 2570 100 0 1 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 2530 100 0 0 {name=l162 lab=VBNV}
C {devices/capa.sym} 2800 -150 0 0 {name=CWL2P m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 -180 0 1 {name=l163 lab=O2P}
C {devices/lab_pin.sym} 2800 -120 0 1 {name=l164 lab=VSS}
C {devices/capa.sym} 2880 -150 0 0 {name=CWL2N m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2880 -180 0 1 {name=l165 lab=O2N}
C {devices/lab_pin.sym} 2880 -120 0 1 {name=l166 lab=VSS}
T {stage 2 as stage 0} 2000 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -400 0 0 {name=M33 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l167 lab=O3N}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l168 lab=VDD}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l170 lab=O3N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -400 0 0 {name=M34 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l171 lab=O3N}
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l172 lab=VDD}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l174 lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3450 -400 0 0 {name=M35 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3470 -370 0 1 {name=l175 lab=O3P}
C {devices/lab_pin.sym} 3470 -430 0 1 {name=l176 lab=VDD}
C {devices/lab_pin.sym} 3470 -400 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 3430 -400 0 0 {name=l178 lab=O3P}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3650 -400 0 0 {name=M36 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3670 -370 0 1 {name=l179 lab=O3P}
C {devices/lab_pin.sym} 3670 -430 0 1 {name=l180 lab=VDD}
C {devices/lab_pin.sym} 3670 -400 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 3630 -400 0 0 {name=l182 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -150 0 0 {name=M31 L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -180 0 1 {name=l183 lab=O3N}
C {devices/lab_pin.sym} 3120 -120 0 1 {name=l184 lab=T3}
C {devices/lab_pin.sym} 3120 -150 0 1 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 3080 -150 0 0 {name=l186 lab=O2P}
C {sky130_fd_pr/nfet_01v8.sym} 3550 -150 0 0 {name=M32 L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3570 -180 0 1 {name=l187 lab=O3P}
C {devices/lab_pin.sym} 3570 -120 0 1 {name=l188 lab=T3}
C {devices/lab_pin.sym} 3570 -150 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 3530 -150 0 0 {name=l190 lab=O2N}
C {sky130_fd_pr/nfet_01v8.sym} 3100 100 0 0 {name=M37 L=1 W=2 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 70 0 1 {name=l191 lab=T3}
C {devices/lab_pin.sym} 3120 130 0 1 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 3120 100 0 1 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 3080 100 0 0 {name=l194 lab=VBNF}
C {sky130_fd_pr/nfet_01v8.sym} 3550 100 0 0 {name=M38 L=0.5 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3570 70 0 1 {name=l195 lab=T3}
C {devices/lab_pin.sym} 3570 130 0 1 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 3570 100 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 3530 100 0 0 {name=l198 lab=VBNV}
C {devices/capa.sym} 3800 -150 0 0 {name=CWL3P m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3800 -180 0 1 {name=l199 lab=O3P}
C {devices/lab_pin.sym} 3800 -120 0 1 {name=l200 lab=VSS}
C {devices/capa.sym} 3880 -150 0 0 {name=CWL3N m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3880 -180 0 1 {name=l201 lab=O3N}
C {devices/lab_pin.sym} 3880 -120 0 1 {name=l202 lab=VSS}
T {stage 3 as stage 0} 3000 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2500 700 0 0 {name=CBO0P0 W=2.45 L=2.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -2500 670 0 1 {name=l203 lab=O0P}
C {devices/lab_pin.sym} -2500 730 0 1 {name=l204 lab=BBO0P_0}
C {sky130_fd_pr/nfet_01v8.sym} -2300 730 0 0 {name=MSO0P0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2280 700 0 1 {name=l205 lab=BBO0P_0}
C {devices/lab_pin.sym} -2280 760 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} -2280 730 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} -2320 730 0 0 {name=l208 lab=B0}
C {sky130_fd_pr/pfet_01v8.sym} -2100 700 0 0 {name=MPO0P0 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2080 730 0 1 {name=l209 lab=BBO0P_0}
C {devices/lab_pin.sym} -2080 670 0 1 {name=l210 lab=VDD}
C {devices/lab_pin.sym} -2080 700 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} -2120 700 0 0 {name=l212 lab=B0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2500 1030 0 0 {name=CBO0P1 W=2.45 L=2.45 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -2500 1000 0 1 {name=l213 lab=O0P}
C {devices/lab_pin.sym} -2500 1060 0 1 {name=l214 lab=BBO0P_1}
C {sky130_fd_pr/nfet_01v8.sym} -2300 1060 0 0 {name=MSO0P1 L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2280 1030 0 1 {name=l215 lab=BBO0P_1}
C {devices/lab_pin.sym} -2280 1090 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} -2280 1060 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} -2320 1060 0 0 {name=l218 lab=B1}
C {sky130_fd_pr/pfet_01v8.sym} -2100 1030 0 0 {name=MPO0P1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2080 1060 0 1 {name=l219 lab=BBO0P_1}
C {devices/lab_pin.sym} -2080 1000 0 1 {name=l220 lab=VDD}
C {devices/lab_pin.sym} -2080 1030 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} -2120 1030 0 0 {name=l222 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2500 1360 0 0 {name=CBO0P2 W=2.45 L=2.45 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -2500 1330 0 1 {name=l223 lab=O0P}
C {devices/lab_pin.sym} -2500 1390 0 1 {name=l224 lab=BBO0P_2}
C {sky130_fd_pr/nfet_01v8.sym} -2300 1390 0 0 {name=MSO0P2 L=0.15 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2280 1360 0 1 {name=l225 lab=BBO0P_2}
C {devices/lab_pin.sym} -2280 1420 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} -2280 1390 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} -2320 1390 0 0 {name=l228 lab=B2}
C {sky130_fd_pr/pfet_01v8.sym} -2100 1360 0 0 {name=MPO0P2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2080 1390 0 1 {name=l229 lab=BBO0P_2}
C {devices/lab_pin.sym} -2080 1330 0 1 {name=l230 lab=VDD}
C {devices/lab_pin.sym} -2080 1360 0 1 {name=l231 lab=VDD}
C {devices/lab_pin.sym} -2120 1360 0 0 {name=l232 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2500 1690 0 0 {name=CBO0P3 W=2.45 L=2.45 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -2500 1660 0 1 {name=l233 lab=O0P}
C {devices/lab_pin.sym} -2500 1720 0 1 {name=l234 lab=BBO0P_3}
C {sky130_fd_pr/nfet_01v8.sym} -2300 1720 0 0 {name=MSO0P3 L=0.15 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2280 1690 0 1 {name=l235 lab=BBO0P_3}
C {devices/lab_pin.sym} -2280 1750 0 1 {name=l236 lab=VSS}
C {devices/lab_pin.sym} -2280 1720 0 1 {name=l237 lab=VSS}
C {devices/lab_pin.sym} -2320 1720 0 0 {name=l238 lab=B3}
C {sky130_fd_pr/pfet_01v8.sym} -2100 1690 0 0 {name=MPO0P3 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2080 1720 0 1 {name=l239 lab=BBO0P_3}
C {devices/lab_pin.sym} -2080 1660 0 1 {name=l240 lab=VDD}
C {devices/lab_pin.sym} -2080 1690 0 1 {name=l241 lab=VDD}
C {devices/lab_pin.sym} -2120 1690 0 0 {name=l242 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1900 700 0 0 {name=CBO0N0 W=2.45 L=2.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -1900 670 0 1 {name=l243 lab=O0N}
C {devices/lab_pin.sym} -1900 730 0 1 {name=l244 lab=BBO0N_0}
C {sky130_fd_pr/nfet_01v8.sym} -1700 730 0 0 {name=MSO0N0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1680 700 0 1 {name=l245 lab=BBO0N_0}
C {devices/lab_pin.sym} -1680 760 0 1 {name=l246 lab=VSS}
C {devices/lab_pin.sym} -1680 730 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} -1720 730 0 0 {name=l248 lab=B0}
C {sky130_fd_pr/pfet_01v8.sym} -1500 700 0 0 {name=MPO0N0 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 730 0 1 {name=l249 lab=BBO0N_0}
C {devices/lab_pin.sym} -1480 670 0 1 {name=l250 lab=VDD}
C {devices/lab_pin.sym} -1480 700 0 1 {name=l251 lab=VDD}
C {devices/lab_pin.sym} -1520 700 0 0 {name=l252 lab=B0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1900 1030 0 0 {name=CBO0N1 W=2.45 L=2.45 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -1900 1000 0 1 {name=l253 lab=O0N}
C {devices/lab_pin.sym} -1900 1060 0 1 {name=l254 lab=BBO0N_1}
C {sky130_fd_pr/nfet_01v8.sym} -1700 1060 0 0 {name=MSO0N1 L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1680 1030 0 1 {name=l255 lab=BBO0N_1}
C {devices/lab_pin.sym} -1680 1090 0 1 {name=l256 lab=VSS}
C {devices/lab_pin.sym} -1680 1060 0 1 {name=l257 lab=VSS}
C {devices/lab_pin.sym} -1720 1060 0 0 {name=l258 lab=B1}
C {sky130_fd_pr/pfet_01v8.sym} -1500 1030 0 0 {name=MPO0N1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 1060 0 1 {name=l259 lab=BBO0N_1}
C {devices/lab_pin.sym} -1480 1000 0 1 {name=l260 lab=VDD}
C {devices/lab_pin.sym} -1480 1030 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} -1520 1030 0 0 {name=l262 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1900 1360 0 0 {name=CBO0N2 W=2.45 L=2.45 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -1900 1330 0 1 {name=l263 lab=O0N}
C {devices/lab_pin.sym} -1900 1390 0 1 {name=l264 lab=BBO0N_2}
C {sky130_fd_pr/nfet_01v8.sym} -1700 1390 0 0 {name=MSO0N2 L=0.15 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1680 1360 0 1 {name=l265 lab=BBO0N_2}
C {devices/lab_pin.sym} -1680 1420 0 1 {name=l266 lab=VSS}
C {devices/lab_pin.sym} -1680 1390 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} -1720 1390 0 0 {name=l268 lab=B2}
C {sky130_fd_pr/pfet_01v8.sym} -1500 1360 0 0 {name=MPO0N2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 1390 0 1 {name=l269 lab=BBO0N_2}
C {devices/lab_pin.sym} -1480 1330 0 1 {name=l270 lab=VDD}
C {devices/lab_pin.sym} -1480 1360 0 1 {name=l271 lab=VDD}
C {devices/lab_pin.sym} -1520 1360 0 0 {name=l272 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1900 1690 0 0 {name=CBO0N3 W=2.45 L=2.45 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -1900 1660 0 1 {name=l273 lab=O0N}
C {devices/lab_pin.sym} -1900 1720 0 1 {name=l274 lab=BBO0N_3}
C {sky130_fd_pr/nfet_01v8.sym} -1700 1720 0 0 {name=MSO0N3 L=0.15 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1680 1690 0 1 {name=l275 lab=BBO0N_3}
C {devices/lab_pin.sym} -1680 1750 0 1 {name=l276 lab=VSS}
C {devices/lab_pin.sym} -1680 1720 0 1 {name=l277 lab=VSS}
C {devices/lab_pin.sym} -1720 1720 0 0 {name=l278 lab=B3}
C {sky130_fd_pr/pfet_01v8.sym} -1500 1690 0 0 {name=MPO0N3 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 1720 0 1 {name=l279 lab=BBO0N_3}
C {devices/lab_pin.sym} -1480 1660 0 1 {name=l280 lab=VDD}
C {devices/lab_pin.sym} -1480 1690 0 1 {name=l281 lab=VDD}
C {devices/lab_pin.sym} -1520 1690 0 0 {name=l282 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1300 700 0 0 {name=CBO1P0 W=2.45 L=2.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -1300 670 0 1 {name=l283 lab=O1P}
C {devices/lab_pin.sym} -1300 730 0 1 {name=l284 lab=BBO1P_0}
C {sky130_fd_pr/nfet_01v8.sym} -1100 730 0 0 {name=MSO1P0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 700 0 1 {name=l285 lab=BBO1P_0}
C {devices/lab_pin.sym} -1080 760 0 1 {name=l286 lab=VSS}
C {devices/lab_pin.sym} -1080 730 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} -1120 730 0 0 {name=l288 lab=B0}
C {sky130_fd_pr/pfet_01v8.sym} -900 700 0 0 {name=MPO1P0 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 730 0 1 {name=l289 lab=BBO1P_0}
C {devices/lab_pin.sym} -880 670 0 1 {name=l290 lab=VDD}
C {devices/lab_pin.sym} -880 700 0 1 {name=l291 lab=VDD}
C {devices/lab_pin.sym} -920 700 0 0 {name=l292 lab=B0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1300 1030 0 0 {name=CBO1P1 W=2.45 L=2.45 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -1300 1000 0 1 {name=l293 lab=O1P}
C {devices/lab_pin.sym} -1300 1060 0 1 {name=l294 lab=BBO1P_1}
C {sky130_fd_pr/nfet_01v8.sym} -1100 1060 0 0 {name=MSO1P1 L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 1030 0 1 {name=l295 lab=BBO1P_1}
C {devices/lab_pin.sym} -1080 1090 0 1 {name=l296 lab=VSS}
C {devices/lab_pin.sym} -1080 1060 0 1 {name=l297 lab=VSS}
C {devices/lab_pin.sym} -1120 1060 0 0 {name=l298 lab=B1}
C {sky130_fd_pr/pfet_01v8.sym} -900 1030 0 0 {name=MPO1P1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 1060 0 1 {name=l299 lab=BBO1P_1}
C {devices/lab_pin.sym} -880 1000 0 1 {name=l300 lab=VDD}
C {devices/lab_pin.sym} -880 1030 0 1 {name=l301 lab=VDD}
C {devices/lab_pin.sym} -920 1030 0 0 {name=l302 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1300 1360 0 0 {name=CBO1P2 W=2.45 L=2.45 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -1300 1330 0 1 {name=l303 lab=O1P}
C {devices/lab_pin.sym} -1300 1390 0 1 {name=l304 lab=BBO1P_2}
C {sky130_fd_pr/nfet_01v8.sym} -1100 1390 0 0 {name=MSO1P2 L=0.15 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 1360 0 1 {name=l305 lab=BBO1P_2}
C {devices/lab_pin.sym} -1080 1420 0 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} -1080 1390 0 1 {name=l307 lab=VSS}
C {devices/lab_pin.sym} -1120 1390 0 0 {name=l308 lab=B2}
C {sky130_fd_pr/pfet_01v8.sym} -900 1360 0 0 {name=MPO1P2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 1390 0 1 {name=l309 lab=BBO1P_2}
C {devices/lab_pin.sym} -880 1330 0 1 {name=l310 lab=VDD}
C {devices/lab_pin.sym} -880 1360 0 1 {name=l311 lab=VDD}
C {devices/lab_pin.sym} -920 1360 0 0 {name=l312 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1300 1690 0 0 {name=CBO1P3 W=2.45 L=2.45 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -1300 1660 0 1 {name=l313 lab=O1P}
C {devices/lab_pin.sym} -1300 1720 0 1 {name=l314 lab=BBO1P_3}
C {sky130_fd_pr/nfet_01v8.sym} -1100 1720 0 0 {name=MSO1P3 L=0.15 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 1690 0 1 {name=l315 lab=BBO1P_3}
C {devices/lab_pin.sym} -1080 1750 0 1 {name=l316 lab=VSS}
C {devices/lab_pin.sym} -1080 1720 0 1 {name=l317 lab=VSS}
C {devices/lab_pin.sym} -1120 1720 0 0 {name=l318 lab=B3}
C {sky130_fd_pr/pfet_01v8.sym} -900 1690 0 0 {name=MPO1P3 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 1720 0 1 {name=l319 lab=BBO1P_3}
C {devices/lab_pin.sym} -880 1660 0 1 {name=l320 lab=VDD}
C {devices/lab_pin.sym} -880 1690 0 1 {name=l321 lab=VDD}
C {devices/lab_pin.sym} -920 1690 0 0 {name=l322 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 700 0 0 {name=CBO1N0 W=2.45 L=2.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -700 670 0 1 {name=l323 lab=O1N}
C {devices/lab_pin.sym} -700 730 0 1 {name=l324 lab=BBO1N_0}
C {sky130_fd_pr/nfet_01v8.sym} -500 730 0 0 {name=MSO1N0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 700 0 1 {name=l325 lab=BBO1N_0}
C {devices/lab_pin.sym} -480 760 0 1 {name=l326 lab=VSS}
C {devices/lab_pin.sym} -480 730 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} -520 730 0 0 {name=l328 lab=B0}
C {sky130_fd_pr/pfet_01v8.sym} -300 700 0 0 {name=MPO1N0 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 730 0 1 {name=l329 lab=BBO1N_0}
C {devices/lab_pin.sym} -280 670 0 1 {name=l330 lab=VDD}
C {devices/lab_pin.sym} -280 700 0 1 {name=l331 lab=VDD}
C {devices/lab_pin.sym} -320 700 0 0 {name=l332 lab=B0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 1030 0 0 {name=CBO1N1 W=2.45 L=2.45 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -700 1000 0 1 {name=l333 lab=O1N}
C {devices/lab_pin.sym} -700 1060 0 1 {name=l334 lab=BBO1N_1}
C {sky130_fd_pr/nfet_01v8.sym} -500 1060 0 0 {name=MSO1N1 L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 1030 0 1 {name=l335 lab=BBO1N_1}
C {devices/lab_pin.sym} -480 1090 0 1 {name=l336 lab=VSS}
C {devices/lab_pin.sym} -480 1060 0 1 {name=l337 lab=VSS}
C {devices/lab_pin.sym} -520 1060 0 0 {name=l338 lab=B1}
C {sky130_fd_pr/pfet_01v8.sym} -300 1030 0 0 {name=MPO1N1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1060 0 1 {name=l339 lab=BBO1N_1}
C {devices/lab_pin.sym} -280 1000 0 1 {name=l340 lab=VDD}
C {devices/lab_pin.sym} -280 1030 0 1 {name=l341 lab=VDD}
C {devices/lab_pin.sym} -320 1030 0 0 {name=l342 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 1360 0 0 {name=CBO1N2 W=2.45 L=2.45 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -700 1330 0 1 {name=l343 lab=O1N}
C {devices/lab_pin.sym} -700 1390 0 1 {name=l344 lab=BBO1N_2}
C {sky130_fd_pr/nfet_01v8.sym} -500 1390 0 0 {name=MSO1N2 L=0.15 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 1360 0 1 {name=l345 lab=BBO1N_2}
C {devices/lab_pin.sym} -480 1420 0 1 {name=l346 lab=VSS}
C {devices/lab_pin.sym} -480 1390 0 1 {name=l347 lab=VSS}
C {devices/lab_pin.sym} -520 1390 0 0 {name=l348 lab=B2}
C {sky130_fd_pr/pfet_01v8.sym} -300 1360 0 0 {name=MPO1N2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1390 0 1 {name=l349 lab=BBO1N_2}
C {devices/lab_pin.sym} -280 1330 0 1 {name=l350 lab=VDD}
C {devices/lab_pin.sym} -280 1360 0 1 {name=l351 lab=VDD}
C {devices/lab_pin.sym} -320 1360 0 0 {name=l352 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 1690 0 0 {name=CBO1N3 W=2.45 L=2.45 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -700 1660 0 1 {name=l353 lab=O1N}
C {devices/lab_pin.sym} -700 1720 0 1 {name=l354 lab=BBO1N_3}
C {sky130_fd_pr/nfet_01v8.sym} -500 1720 0 0 {name=MSO1N3 L=0.15 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 1690 0 1 {name=l355 lab=BBO1N_3}
C {devices/lab_pin.sym} -480 1750 0 1 {name=l356 lab=VSS}
C {devices/lab_pin.sym} -480 1720 0 1 {name=l357 lab=VSS}
C {devices/lab_pin.sym} -520 1720 0 0 {name=l358 lab=B3}
C {sky130_fd_pr/pfet_01v8.sym} -300 1690 0 0 {name=MPO1N3 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1720 0 1 {name=l359 lab=BBO1N_3}
C {devices/lab_pin.sym} -280 1660 0 1 {name=l360 lab=VDD}
C {devices/lab_pin.sym} -280 1690 0 1 {name=l361 lab=VDD}
C {devices/lab_pin.sym} -320 1690 0 0 {name=l362 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 700 0 0 {name=CBO2P0 W=2.45 L=2.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -100 670 0 1 {name=l363 lab=O2P}
C {devices/lab_pin.sym} -100 730 0 1 {name=l364 lab=BBO2P_0}
C {sky130_fd_pr/nfet_01v8.sym} 100 730 0 0 {name=MSO2P0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 700 0 1 {name=l365 lab=BBO2P_0}
C {devices/lab_pin.sym} 120 760 0 1 {name=l366 lab=VSS}
C {devices/lab_pin.sym} 120 730 0 1 {name=l367 lab=VSS}
C {devices/lab_pin.sym} 80 730 0 0 {name=l368 lab=B0}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MPO2P0 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 1 {name=l369 lab=BBO2P_0}
C {devices/lab_pin.sym} 320 670 0 1 {name=l370 lab=VDD}
C {devices/lab_pin.sym} 320 700 0 1 {name=l371 lab=VDD}
C {devices/lab_pin.sym} 280 700 0 0 {name=l372 lab=B0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 1030 0 0 {name=CBO2P1 W=2.45 L=2.45 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -100 1000 0 1 {name=l373 lab=O2P}
C {devices/lab_pin.sym} -100 1060 0 1 {name=l374 lab=BBO2P_1}
C {sky130_fd_pr/nfet_01v8.sym} 100 1060 0 0 {name=MSO2P1 L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l375 lab=BBO2P_1}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l376 lab=VSS}
C {devices/lab_pin.sym} 120 1060 0 1 {name=l377 lab=VSS}
C {devices/lab_pin.sym} 80 1060 0 0 {name=l378 lab=B1}
C {sky130_fd_pr/pfet_01v8.sym} 300 1030 0 0 {name=MPO2P1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1060 0 1 {name=l379 lab=BBO2P_1}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l380 lab=VDD}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l381 lab=VDD}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l382 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 1360 0 0 {name=CBO2P2 W=2.45 L=2.45 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -100 1330 0 1 {name=l383 lab=O2P}
C {devices/lab_pin.sym} -100 1390 0 1 {name=l384 lab=BBO2P_2}
C {sky130_fd_pr/nfet_01v8.sym} 100 1390 0 0 {name=MSO2P2 L=0.15 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1360 0 1 {name=l385 lab=BBO2P_2}
C {devices/lab_pin.sym} 120 1420 0 1 {name=l386 lab=VSS}
C {devices/lab_pin.sym} 120 1390 0 1 {name=l387 lab=VSS}
C {devices/lab_pin.sym} 80 1390 0 0 {name=l388 lab=B2}
C {sky130_fd_pr/pfet_01v8.sym} 300 1360 0 0 {name=MPO2P2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1390 0 1 {name=l389 lab=BBO2P_2}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l390 lab=VDD}
C {devices/lab_pin.sym} 320 1360 0 1 {name=l391 lab=VDD}
C {devices/lab_pin.sym} 280 1360 0 0 {name=l392 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 1690 0 0 {name=CBO2P3 W=2.45 L=2.45 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -100 1660 0 1 {name=l393 lab=O2P}
C {devices/lab_pin.sym} -100 1720 0 1 {name=l394 lab=BBO2P_3}
C {sky130_fd_pr/nfet_01v8.sym} 100 1720 0 0 {name=MSO2P3 L=0.15 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1690 0 1 {name=l395 lab=BBO2P_3}
C {devices/lab_pin.sym} 120 1750 0 1 {name=l396 lab=VSS}
C {devices/lab_pin.sym} 120 1720 0 1 {name=l397 lab=VSS}
C {devices/lab_pin.sym} 80 1720 0 0 {name=l398 lab=B3}
C {sky130_fd_pr/pfet_01v8.sym} 300 1690 0 0 {name=MPO2P3 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1720 0 1 {name=l399 lab=BBO2P_3}
C {devices/lab_pin.sym} 320 1660 0 1 {name=l400 lab=VDD}
C {devices/lab_pin.sym} 320 1690 0 1 {name=l401 lab=VDD}
C {devices/lab_pin.sym} 280 1690 0 0 {name=l402 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 700 0 0 {name=CBO2N0 W=2.45 L=2.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 670 0 1 {name=l403 lab=O2N}
C {devices/lab_pin.sym} 500 730 0 1 {name=l404 lab=BBO2N_0}
C {sky130_fd_pr/nfet_01v8.sym} 700 730 0 0 {name=MSO2N0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 700 0 1 {name=l405 lab=BBO2N_0}
C {devices/lab_pin.sym} 720 760 0 1 {name=l406 lab=VSS}
C {devices/lab_pin.sym} 720 730 0 1 {name=l407 lab=VSS}
C {devices/lab_pin.sym} 680 730 0 0 {name=l408 lab=B0}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MPO2N0 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 1 {name=l409 lab=BBO2N_0}
C {devices/lab_pin.sym} 920 670 0 1 {name=l410 lab=VDD}
C {devices/lab_pin.sym} 920 700 0 1 {name=l411 lab=VDD}
C {devices/lab_pin.sym} 880 700 0 0 {name=l412 lab=B0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1030 0 0 {name=CBO2N1 W=2.45 L=2.45 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l413 lab=O2N}
C {devices/lab_pin.sym} 500 1060 0 1 {name=l414 lab=BBO2N_1}
C {sky130_fd_pr/nfet_01v8.sym} 700 1060 0 0 {name=MSO2N1 L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l415 lab=BBO2N_1}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l416 lab=VSS}
C {devices/lab_pin.sym} 720 1060 0 1 {name=l417 lab=VSS}
C {devices/lab_pin.sym} 680 1060 0 0 {name=l418 lab=B1}
C {sky130_fd_pr/pfet_01v8.sym} 900 1030 0 0 {name=MPO2N1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1060 0 1 {name=l419 lab=BBO2N_1}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l420 lab=VDD}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l421 lab=VDD}
C {devices/lab_pin.sym} 880 1030 0 0 {name=l422 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1360 0 0 {name=CBO2N2 W=2.45 L=2.45 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1330 0 1 {name=l423 lab=O2N}
C {devices/lab_pin.sym} 500 1390 0 1 {name=l424 lab=BBO2N_2}
C {sky130_fd_pr/nfet_01v8.sym} 700 1390 0 0 {name=MSO2N2 L=0.15 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1360 0 1 {name=l425 lab=BBO2N_2}
C {devices/lab_pin.sym} 720 1420 0 1 {name=l426 lab=VSS}
C {devices/lab_pin.sym} 720 1390 0 1 {name=l427 lab=VSS}
C {devices/lab_pin.sym} 680 1390 0 0 {name=l428 lab=B2}
C {sky130_fd_pr/pfet_01v8.sym} 900 1360 0 0 {name=MPO2N2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1390 0 1 {name=l429 lab=BBO2N_2}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l430 lab=VDD}
C {devices/lab_pin.sym} 920 1360 0 1 {name=l431 lab=VDD}
C {devices/lab_pin.sym} 880 1360 0 0 {name=l432 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1690 0 0 {name=CBO2N3 W=2.45 L=2.45 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1660 0 1 {name=l433 lab=O2N}
C {devices/lab_pin.sym} 500 1720 0 1 {name=l434 lab=BBO2N_3}
C {sky130_fd_pr/nfet_01v8.sym} 700 1720 0 0 {name=MSO2N3 L=0.15 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1690 0 1 {name=l435 lab=BBO2N_3}
C {devices/lab_pin.sym} 720 1750 0 1 {name=l436 lab=VSS}
C {devices/lab_pin.sym} 720 1720 0 1 {name=l437 lab=VSS}
C {devices/lab_pin.sym} 680 1720 0 0 {name=l438 lab=B3}
C {sky130_fd_pr/pfet_01v8.sym} 900 1690 0 0 {name=MPO2N3 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1720 0 1 {name=l439 lab=BBO2N_3}
C {devices/lab_pin.sym} 920 1660 0 1 {name=l440 lab=VDD}
C {devices/lab_pin.sym} 920 1690 0 1 {name=l441 lab=VDD}
C {devices/lab_pin.sym} 880 1690 0 0 {name=l442 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 700 0 0 {name=CBO3P0 W=2.45 L=2.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l443 lab=O3P}
C {devices/lab_pin.sym} 1100 730 0 1 {name=l444 lab=BBO3P_0}
C {sky130_fd_pr/nfet_01v8.sym} 1300 730 0 0 {name=MSO3P0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l445 lab=BBO3P_0}
C {devices/lab_pin.sym} 1320 760 0 1 {name=l446 lab=VSS}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l447 lab=VSS}
C {devices/lab_pin.sym} 1280 730 0 0 {name=l448 lab=B0}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MPO3P0 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l449 lab=BBO3P_0}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l450 lab=VDD}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l451 lab=VDD}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l452 lab=B0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1030 0 0 {name=CBO3P1 W=2.45 L=2.45 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1000 0 1 {name=l453 lab=O3P}
C {devices/lab_pin.sym} 1100 1060 0 1 {name=l454 lab=BBO3P_1}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1060 0 0 {name=MSO3P1 L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l455 lab=BBO3P_1}
C {devices/lab_pin.sym} 1320 1090 0 1 {name=l456 lab=VSS}
C {devices/lab_pin.sym} 1320 1060 0 1 {name=l457 lab=VSS}
C {devices/lab_pin.sym} 1280 1060 0 0 {name=l458 lab=B1}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1030 0 0 {name=MPO3P1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1060 0 1 {name=l459 lab=BBO3P_1}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l460 lab=VDD}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l461 lab=VDD}
C {devices/lab_pin.sym} 1480 1030 0 0 {name=l462 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1360 0 0 {name=CBO3P2 W=2.45 L=2.45 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1330 0 1 {name=l463 lab=O3P}
C {devices/lab_pin.sym} 1100 1390 0 1 {name=l464 lab=BBO3P_2}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1390 0 0 {name=MSO3P2 L=0.15 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1360 0 1 {name=l465 lab=BBO3P_2}
C {devices/lab_pin.sym} 1320 1420 0 1 {name=l466 lab=VSS}
C {devices/lab_pin.sym} 1320 1390 0 1 {name=l467 lab=VSS}
C {devices/lab_pin.sym} 1280 1390 0 0 {name=l468 lab=B2}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1360 0 0 {name=MPO3P2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1390 0 1 {name=l469 lab=BBO3P_2}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l470 lab=VDD}
C {devices/lab_pin.sym} 1520 1360 0 1 {name=l471 lab=VDD}
C {devices/lab_pin.sym} 1480 1360 0 0 {name=l472 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1690 0 0 {name=CBO3P3 W=2.45 L=2.45 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1660 0 1 {name=l473 lab=O3P}
C {devices/lab_pin.sym} 1100 1720 0 1 {name=l474 lab=BBO3P_3}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1720 0 0 {name=MSO3P3 L=0.15 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1690 0 1 {name=l475 lab=BBO3P_3}
C {devices/lab_pin.sym} 1320 1750 0 1 {name=l476 lab=VSS}
C {devices/lab_pin.sym} 1320 1720 0 1 {name=l477 lab=VSS}
C {devices/lab_pin.sym} 1280 1720 0 0 {name=l478 lab=B3}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1690 0 0 {name=MPO3P3 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1720 0 1 {name=l479 lab=BBO3P_3}
C {devices/lab_pin.sym} 1520 1660 0 1 {name=l480 lab=VDD}
C {devices/lab_pin.sym} 1520 1690 0 1 {name=l481 lab=VDD}
C {devices/lab_pin.sym} 1480 1690 0 0 {name=l482 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 700 0 0 {name=CBO3N0 W=2.45 L=2.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l483 lab=O3N}
C {devices/lab_pin.sym} 1700 730 0 1 {name=l484 lab=BBO3N_0}
C {sky130_fd_pr/nfet_01v8.sym} 1900 730 0 0 {name=MSO3N0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 700 0 1 {name=l485 lab=BBO3N_0}
C {devices/lab_pin.sym} 1920 760 0 1 {name=l486 lab=VSS}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l487 lab=VSS}
C {devices/lab_pin.sym} 1880 730 0 0 {name=l488 lab=B0}
C {sky130_fd_pr/pfet_01v8.sym} 2100 700 0 0 {name=MPO3N0 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 730 0 1 {name=l489 lab=BBO3N_0}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l490 lab=VDD}
C {devices/lab_pin.sym} 2120 700 0 1 {name=l491 lab=VDD}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l492 lab=B0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1030 0 0 {name=CBO3N1 W=2.45 L=2.45 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1000 0 1 {name=l493 lab=O3N}
C {devices/lab_pin.sym} 1700 1060 0 1 {name=l494 lab=BBO3N_1}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1060 0 0 {name=MSO3N1 L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1030 0 1 {name=l495 lab=BBO3N_1}
C {devices/lab_pin.sym} 1920 1090 0 1 {name=l496 lab=VSS}
C {devices/lab_pin.sym} 1920 1060 0 1 {name=l497 lab=VSS}
C {devices/lab_pin.sym} 1880 1060 0 0 {name=l498 lab=B1}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1030 0 0 {name=MPO3N1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1060 0 1 {name=l499 lab=BBO3N_1}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l500 lab=VDD}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l501 lab=VDD}
C {devices/lab_pin.sym} 2080 1030 0 0 {name=l502 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1360 0 0 {name=CBO3N2 W=2.45 L=2.45 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1330 0 1 {name=l503 lab=O3N}
C {devices/lab_pin.sym} 1700 1390 0 1 {name=l504 lab=BBO3N_2}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1390 0 0 {name=MSO3N2 L=0.15 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1360 0 1 {name=l505 lab=BBO3N_2}
C {devices/lab_pin.sym} 1920 1420 0 1 {name=l506 lab=VSS}
C {devices/lab_pin.sym} 1920 1390 0 1 {name=l507 lab=VSS}
C {devices/lab_pin.sym} 1880 1390 0 0 {name=l508 lab=B2}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1360 0 0 {name=MPO3N2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1390 0 1 {name=l509 lab=BBO3N_2}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l510 lab=VDD}
C {devices/lab_pin.sym} 2120 1360 0 1 {name=l511 lab=VDD}
C {devices/lab_pin.sym} 2080 1360 0 0 {name=l512 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1690 0 0 {name=CBO3N3 W=2.45 L=2.45 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1660 0 1 {name=l513 lab=O3N}
C {devices/lab_pin.sym} 1700 1720 0 1 {name=l514 lab=BBO3N_3}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1720 0 0 {name=MSO3N3 L=0.15 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1690 0 1 {name=l515 lab=BBO3N_3}
C {devices/lab_pin.sym} 1920 1750 0 1 {name=l516 lab=VSS}
C {devices/lab_pin.sym} 1920 1720 0 1 {name=l517 lab=VSS}
C {devices/lab_pin.sym} 1880 1720 0 0 {name=l518 lab=B3}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1690 0 0 {name=MPO3N3 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1720 0 1 {name=l519 lab=BBO3N_3}
C {devices/lab_pin.sym} 2120 1660 0 1 {name=l520 lab=VDD}
C {devices/lab_pin.sym} 2120 1690 0 1 {name=l521 lab=VDD}
C {devices/lab_pin.sym} 2080 1690 0 0 {name=l522 lab=B3}
T {Band bank on every ring node, bit j: MIM 2.45 x 2.45 um (~13.5 fF) x 2^j, step ~7 % of f; bottom plate (c1) on the switch side.
MS: NMOS switch to VSS, 1/0.15 x 2^j (Ron x C the same for every bit, ~0.5 kohm x 12.5 fF << T/8).
MP: weak PMOS (0.42/2) holds the floating bottom plate at VDD when the bit is off, so the switch junction stays reverse biased.} -2500 580 0 0 0.20 0.20 {}
