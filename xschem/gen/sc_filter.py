#!/usr/bin/env python3
"""sc_filter: switched-capacitor loop filter: writes xschem/sc_filter.sch and .sym (python3 xschem/gen/sc_filter.py from the repository root)."""
from lib_cp import Sch, sym

WD = 2.0    # MD1, MD2 width (um), the bottom-plate switch dummies: half of MB1, MB2
FN = 0.55   # MND1 width as a fraction of MN1's, found by simulation
FP = 0.68   # MPD1 width as a fraction of MP1's, found by simulation

PORTS = [('VCTRL', 'inout'), ('VC1', 'inout'), ('PH1', 'in'), ('PH1B', 'in'), ('PH2', 'in'), ('PH2B', 'in'),
         ('PH1E', 'in'), ('PH1EB', 'in'), ('PH2E', 'in'), ('PH2EB', 'in'), ('VC_FORCE', 'in'),
         ('TRIM_SHORT', 'in'), ('VCM', 'inout'), ('VDD', 'inout'), ('VSS', 'inout')]
sym(__file__, 'sc_filter.sym', PORTS, 240, right=('VCTRL', 'VC1'))

s = Sch(__file__, -1400, -1100)
y = -900
for p, d in PORTS:
    s.port({'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}[d], -1400, y, p)
    y += 30
s.text(-1400, -1050, 'sc_filter: C2 on VCTRL; Csc moves C(VCTRL-VC1) each REF period, Req = T/Csc = 40 kOhm at 25 MHz; C1 on VC1.', 0.3)
s.text(-1400, -1020, 'Csc top plate (CT) to VCTRL in phi1, to VC1 in phi2; its bottom plate (CB, c1) to VSS on the early phases,', 0.3)
s.text(-1400, -990, 'which open >= 0.5 ns first, so the top switch opens on a floating plate.', 0.3)

X, Y = -900, -700
s.dev('C2', 'cap_mim_m3_1', X, Y, {'c0': 'VCTRL', 'c1': 'VSS'},
      'C2 0.90 pF drawn; wiring, switches and the pump bring VCTRL to ~1.0 pF', W=21, L=21)
s.dev('C1', 'cap_mim_m3_1', X + 700, Y, {'c0': 'VC1', 'c1': 'VSS'},
      'C1 20.0 pF: 11 plates of 30 x 30', W=30, L=30, MF=11)
s.dev('CSC', 'cap_mim_m3_1', X + 1400, Y, {'c0': 'CT', 'c1': 'CB'},
      'Csc 1.0 pF; bottom plate (c1, the larger parasitic) on the switched CB node', W=22.2, L=22.2)

X, Y = -900, -350
s.text(X - 60, Y - 100, 'Top-plate transmission gates: lvt NMOS for the low half of the window, PMOS for the high half;', 0.25)
s.text(X - 60, Y - 75, 'Ron <= 1.6 kOhm over 0.3-1.4 V at ss_hot, so with CB switch ~2 kOhm x 1 pF: 7.5 tau in a 15 ns phase', 0.25)
s.dev('MN1', 'nfet_01v8_lvt', X, Y, {'D': 'VCTRL', 'G': 'PH1', 'S': 'CT', 'B': 'VSS'}, 'phi1: CT to VCTRL', W=4, L=0.15)
s.dev('MP1', 'pfet_01v8', X + 700, Y, {'S': 'CT', 'G': 'PH1B', 'D': 'VCTRL', 'B': 'VDD'},
      'std-Vt PMOS: off at mid-rail, so its feedthrough partly cancels MN1 charge', W=10, L=0.15)
s.dev('MND1', 'nfet_01v8_lvt', X, Y - 200, {'D': 'VCTRL', 'G': 'PH1B', 'S': 'VCTRL', 'B': 'VSS'},
      'dummy of MN1 on VCTRL, opposite phase: takes back the part of MN1 channel charge and feedthrough that lands on VCTRL; 0.55 x MN1 by simulation', W=round(4*FN,2), L=0.15)
s.dev('MPD1', 'pfet_01v8', X + 700, Y - 200, {'S': 'VCTRL', 'G': 'PH1', 'D': 'VCTRL', 'B': 'VDD'},
      'dummy of MP1, 0.68 x: with MND1 the VCTRL step from phi1 to phi2 stays <= 0.6 mV over 0.55-1.15 V and corners', W=round(10*FP,2), L=0.15)
s.dev('MN2', 'nfet_01v8_lvt', X, Y + 200, {'D': 'VC1', 'G': 'PH2', 'S': 'CT', 'B': 'VSS'}, 'phi2: CT to VC1', W=4, L=0.15)
s.dev('MP2', 'pfet_01v8', X + 700, Y + 200, {'S': 'CT', 'G': 'PH2B', 'D': 'VC1', 'B': 'VDD'}, None, W=10, L=0.15)
s.dev('MB1', 'nfet_01v8', X + 1400, Y, {'D': 'CB', 'G': 'PH1E', 'S': 'VSS', 'B': 'VSS'},
      'bottom plate to VSS in phi1 (early)', W=4, L=0.15)
s.dev('MB2', 'nfet_01v8', X + 1400, Y + 200, {'D': 'CB', 'G': 'PH2E', 'S': 'VSS', 'B': 'VSS'},
      'bottom plate to VSS in phi2 (early); ~300 Ohm', W=4, L=0.15)
s.dev('MD1', 'nfet_01v8', X + 2100, Y, {'D': 'CB', 'G': 'PH1EB', 'S': 'CB', 'B': 'VSS'},
      'half-size dummy on PH1EB: takes back the channel charge MB1 leaves on CB', W=WD, L=0.15)
s.dev('MD2', 'nfet_01v8', X + 2100, Y + 200, {'D': 'CB', 'G': 'PH2EB', 'S': 'CB', 'B': 'VSS'},
      'the same for MB2', W=WD, L=0.15)

X, Y = -900, 250
s.text(X - 60, Y - 100, 'Mode switches (static; standard Vt for low leakage): VC_FORCE ties VCTRL and VC1 to VCM, TRIM_SHORT ties VCTRL to VC1', 0.25)
s.dev('xi1', 'inv_1', X - 200, Y, {'A': 'VC_FORCE', 'Y': 'VCFB'})
s.dev('xi2', 'inv_1', X - 200, Y + 400, {'A': 'TRIM_SHORT', 'Y': 'TSB'})
s.dev('MNF1', 'nfet_01v8', X, Y, {'D': 'VCTRL', 'G': 'VC_FORCE', 'S': 'VCM', 'B': 'VSS'}, 'VCTRL to VCM', W=2, L=0.15)
s.dev('MPF1', 'pfet_01v8', X + 700, Y, {'S': 'VCM', 'G': 'VCFB', 'D': 'VCTRL', 'B': 'VDD'}, None, W=4, L=0.15)
s.dev('MNF2', 'nfet_01v8', X, Y + 200, {'D': 'VC1', 'G': 'VC_FORCE', 'S': 'VCM', 'B': 'VSS'},
      'VC1 to VCM: 20 pF in < 100 ns', W=4, L=0.15)
s.dev('MPF2', 'pfet_01v8', X + 700, Y + 200, {'S': 'VCM', 'G': 'VCFB', 'D': 'VC1', 'B': 'VDD'}, None, W=8, L=0.15)
s.dev('MNT', 'nfet_01v8', X, Y + 400, {'D': 'VCTRL', 'G': 'TRIM_SHORT', 'S': 'VC1', 'B': 'VSS'},
      'VCTRL to VC1: 32 uA makes < 20 mV across it', W=4, L=0.15)
s.dev('MPT', 'pfet_01v8', X + 700, Y + 400, {'S': 'VC1', 'G': 'TSB', 'D': 'VCTRL', 'B': 'VDD'}, None, W=8, L=0.15)
s.write('sc_filter.sch')
