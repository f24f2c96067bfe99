v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pbuf_drv.sch  phase-buffer driver into one lane trunk} -400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {M1,M2: first stage, ~1.5x conv's
output inverter; N widened to 3.3
to set the lane duty to 50 % over
the corners} -30 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M2 L=0.15 W=5.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=PH}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {M3,M4: trunk driver, ~3.3x the
first stage, P = 2x N; drives the
120 fF trunk and four lane inputs} 570 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M4 L=0.15 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l13 lab=PH}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l16 lab=VDD}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=PH}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
T {pbuf_drv: tapered inverter pair from conv OUT into one lane trunk; two inversions, PH in phase with IN} -400 -650 0 0 0.2 0.2 {}
