v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div678.sch  divide by 6, 7 or 8} -620 -610 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -600 -270 0 0 {name=p2 lab=HOLD}
C {devices/ipin.sym} -600 -240 0 0 {name=p3 lab=NSEL0}
C {devices/ipin.sym} -600 -210 0 0 {name=p4 lab=NSEL1}
C {devices/opin.sym} -600 -180 0 0 {name=p5 lab=FB}
C {devices/iopin.sym} -600 -130 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -100 0 0 {name=p7 lab=VSS}
T {div678: 3-bit down counter Q2 Q1 Q0 that reloads L = N-1 at terminal count (Q = 0): L = 5, 6, 7 for NSEL = 0, 1, 2 (3 reads as 2)} -620 -560 0 0 0.3 0.3 {}
T {Every one of the 8 states counts down to 0, so it starts itself from any state; NSEL is read only by the load at Q = 0 (K1, K0 gate it).} -620 -520 0 0 0.25 0.25 {}
T {FB is a copy of Q2 in a flip-flop of its own (same D): high for states 7..4, so the duty is 4/8, 3/7, 2/6; it rises once per N, on the 0 -> L edge.} -620 -490 0 0 0.25 0.25 {}
T {Period at 450 MHz input is 2.2 ns: clock to Q, two gates and set-up fit with room at ss_hot.} -620 -460 0 0 0.25 0.25 {}
T {Hold (W5). HOLD (high) resets Q2 Q1 Q0 and FB at once: the terminal count, a state that needs no NSEL.} -40 700 0 0 0.25 0.25 {}
T {The first clock after HOLD falls loads L from NSEL and raises FB, so FB rises at once and then every N/4.} -40 730 0 0 0.25 0.25 {}
T {Asynchronous, because tspc_div4 stops the clock while held; it releases its clock later than HOLDN rises (recovery).} -40 760 0 0 0.25 0.25 {}
T {FB low while held: its rise just after the release clears the UP that the releasing REF_D edge set in the PFD.} -40 790 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 0 -300 0 0 {name=XG1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -320 0 0 {name=l7 lab=Q1}
C {devices/lab_pin.sym} -60 -280 0 0 {name=l8 lab=Q0}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l9 lab=Z10}
T {Z10: Q1 = Q0 = 0, the borrow into Q2} -40 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 300 -300 0 0 {name=XG2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -320 0 0 {name=l10 lab=Q2}
C {devices/lab_pin.sym} 240 -280 0 0 {name=l11 lab=Z10}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l12 lab=D2}
T {D2 = Q2 xor borrow (1 at Q = 0)} 260 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 0 -100 0 0 {name=XG3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -120 0 0 {name=l13 lab=Q1}
C {devices/lab_pin.sym} -60 -80 0 0 {name=l14 lab=Q0}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l15 lab=X10}
C {sky130_stdcells/nor2_1.sym} 300 -100 0 0 {name=XG8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -120 0 0 {name=l16 lab=X10}
C {devices/lab_pin.sym} 240 -80 0 0 {name=l17 lab=K1}
C {devices/lab_pin.sym} 360 -100 0 1 {name=l18 lab=D1}
T {D1 = xnor(Q1,Q0), or L1 at Q = 0} 240 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 0 100 0 0 {name=XG4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 80 0 0 {name=l19 lab=NSEL0}
C {devices/lab_pin.sym} -60 120 0 0 {name=l20 lab=NSEL1}
C {devices/lab_pin.sym} 60 100 0 1 {name=l21 lab=L1}
T {L1 = NSEL0 | NSEL1} -40 50 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2b_1.sym} 0 260 0 0 {name=XG5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 240 0 0 {name=l22 lab=NSEL1}
C {devices/lab_pin.sym} -60 280 0 0 {name=l23 lab=NSEL0}
C {devices/lab_pin.sym} 60 260 0 1 {name=l24 lab=L0}
T {L0 = NSEL1 | not NSEL0 (A_N = NSEL1)} -40 210 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4_1.sym} 300 120 0 0 {name=XG6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 60 0 0 {name=l25 lab=Q2}
C {devices/lab_pin.sym} 240 100 0 0 {name=l26 lab=Q1}
C {devices/lab_pin.sym} 240 140 0 0 {name=l27 lab=Q0}
C {devices/lab_pin.sym} 240 180 0 0 {name=l28 lab=L1}
C {devices/lab_pin.sym} 360 120 0 1 {name=l29 lab=K1}
T {K1 = (Q = 0) and not L1} 380 90 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4_1.sym} 300 360 0 0 {name=XG7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 300 0 0 {name=l30 lab=Q2}
C {devices/lab_pin.sym} 240 340 0 0 {name=l31 lab=Q1}
C {devices/lab_pin.sym} 240 380 0 0 {name=l32 lab=Q0}
C {devices/lab_pin.sym} 240 420 0 0 {name=l33 lab=L0}
C {devices/lab_pin.sym} 360 360 0 1 {name=l34 lab=K0}
T {K0 = (Q = 0) and not L0} 380 330 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 600 300 0 0 {name=XG9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 280 0 0 {name=l35 lab=Q0}
C {devices/lab_pin.sym} 540 320 0 0 {name=l36 lab=K0}
C {devices/lab_pin.sym} 660 300 0 1 {name=l37 lab=D0}
T {D0 = not Q0, or L0 at Q = 0} 560 240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1400 -300 0 0 {name=XGH VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1360 -300 0 0 {name=l78 lab=HOLD}
C {devices/lab_pin.sym} 1440 -300 0 1 {name=l79 lab=HOLDN}
T {HOLDN to the four set/reset pins (~10 fF): _2 for a fast release edge} 1320 -350 0 0 0.2 0.2 {}
T {Minimum-drive cells (_1): the busiest net, Q0, has five gate inputs (~10 fF), well inside 2.2 ns.} -40 460 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 900 -300 0 0 {name=XF2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 -320 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 810 -300 0 0 {name=l39 lab=D2}
C {devices/lab_pin.sym} 810 -280 0 0 {name=l74 lab=HOLDN}
C {devices/lab_pin.sym} 990 -320 0 1 {name=l40 lab=Q2}
C {sky130_stdcells/dfrtp_1.sym} 900 -100 0 0 {name=XF1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 -120 0 0 {name=l41 lab=CLK}
C {devices/lab_pin.sym} 810 -100 0 0 {name=l42 lab=D1}
C {devices/lab_pin.sym} 810 -80 0 0 {name=l75 lab=HOLDN}
C {devices/lab_pin.sym} 990 -120 0 1 {name=l43 lab=Q1}
C {sky130_stdcells/dfrtp_1.sym} 900 100 0 0 {name=XF0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 80 0 0 {name=l44 lab=CLK}
C {devices/lab_pin.sym} 810 100 0 0 {name=l45 lab=D0}
C {devices/lab_pin.sym} 810 120 0 0 {name=l76 lab=HOLDN}
C {devices/lab_pin.sym} 990 80 0 1 {name=l46 lab=Q0}
C {sky130_stdcells/dfrtp_2.sym} 900 300 0 0 {name=XFB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 280 0 0 {name=l47 lab=CLK}
C {devices/lab_pin.sym} 810 300 0 0 {name=l48 lab=D2}
C {devices/lab_pin.sym} 810 320 0 0 {name=l77 lab=HOLDN}
C {devices/lab_pin.sym} 990 280 0 1 {name=l49 lab=FB}
T {state flip-flops, kit cells with reset; Q2 Q1 Q0 drive only the logic} 820 -380 0 0 0.2 0.2 {}
T {FB: _2 drive for the PFD and the logic's FB-domain flip-flops} 1000 280 0 0 0.2 0.2 {}
C {devices/capa.sym} -40 560 0 0 {name=CWLCLK m=1 value=4f}
C {devices/lab_pin.sym} -40 530 0 1 {name=l50 lab=CLK}
C {devices/lab_pin.sym} -40 590 0 1 {name=l51 lab=VSS}
T {wire load, to the four flip-flops} -65 605 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 560 0 0 {name=CWLQ0 m=1 value=3f}
C {devices/lab_pin.sym} 200 530 0 1 {name=l52 lab=Q0}
C {devices/lab_pin.sym} 200 590 0 1 {name=l53 lab=VSS}
T {wire load, five gate inputs} 175 605 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 560 0 0 {name=CWLQ1 m=1 value=3f}
C {devices/lab_pin.sym} 400 530 0 1 {name=l54 lab=Q1}
C {devices/lab_pin.sym} 400 590 0 1 {name=l55 lab=VSS}
T {wire load, four gate inputs} 375 605 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 560 0 0 {name=CWLQ2 m=1 value=2f}
C {devices/lab_pin.sym} 600 530 0 1 {name=l56 lab=Q2}
C {devices/lab_pin.sym} 600 590 0 1 {name=l57 lab=VSS}
T {wire load} 575 605 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 560 0 0 {name=CWLD2 m=1 value=2f}
C {devices/lab_pin.sym} 700 530 0 1 {name=l58 lab=D2}
C {devices/lab_pin.sym} 700 590 0 1 {name=l59 lab=VSS}
T {wire load, to two flip-flops} 675 605 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 560 0 0 {name=CWLD1 m=1 value=1f}
C {devices/lab_pin.sym} 900 530 0 1 {name=l60 lab=D1}
C {devices/lab_pin.sym} 900 590 0 1 {name=l61 lab=VSS}
T {wire load} 875 605 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 560 0 0 {name=CWLD0 m=1 value=1f}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l62 lab=D0}
C {devices/lab_pin.sym} 1000 590 0 1 {name=l63 lab=VSS}
T {wire load} 975 605 0 0 0.15 0.15 {}
C {devices/capa.sym} 1100 560 0 0 {name=CWLZ10 m=1 value=1f}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l64 lab=Z10}
C {devices/lab_pin.sym} 1100 590 0 1 {name=l65 lab=VSS}
T {wire load} 1075 605 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 560 0 0 {name=CWLX10 m=1 value=1f}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l66 lab=X10}
C {devices/lab_pin.sym} 1200 590 0 1 {name=l67 lab=VSS}
T {wire load} 1175 605 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 560 0 0 {name=CWLK1 m=1 value=1f}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l68 lab=K1}
C {devices/lab_pin.sym} 1300 590 0 1 {name=l69 lab=VSS}
T {wire load} 1275 605 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 560 0 0 {name=CWLK0 m=1 value=1f}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l70 lab=K0}
C {devices/lab_pin.sym} 1400 590 0 1 {name=l71 lab=VSS}
T {wire load} 1375 605 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 560 0 0 {name=CWLFB m=1 value=2f}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l72 lab=FB}
C {devices/lab_pin.sym} 1500 590 0 1 {name=l73 lab=VSS}
T {wire load, to the port} 1475 605 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 560 0 0 {name=CWLHOLDN m=1 value=2f}
C {devices/lab_pin.sym} 1600 530 0 1 {name=l80 lab=HOLDN}
C {devices/lab_pin.sym} 1600 590 0 1 {name=l81 lab=VSS}
T {wire load, to four flip-flops} 1575 605 0 0 0.15 0.15 {}
T {CWL*: estimated wire loads of a first floorplan, about 0.1 fF per um of met1 (removed once drawn)} -40 650 0 0 0.2 0.2 {}
