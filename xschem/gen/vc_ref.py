#!/usr/bin/env python3
"""vc_ref: VCM reference: writes xschem/vc_ref.sch and .sym (python3 xschem/gen/vc_ref.py from the repository root)."""
import lib_bias
s = lib_bias.Sch(__file__, -400, -1300)
s.text("vc_ref: VCM = 8/17 of VDD (0.847 V at 1.8 V) from high-poly units, buffered by a class-AB diamond follower", -400, -1250, 0.4)
s.text("whose offset an OTA removes through a replica output stage (VR): the load never enters the loop", -400, -1210, 0.3)
# divider: 9 units over VT, 8 under; identical units so the ratio is the unit count
top = ['VDD'] + ['T%d' % i for i in range(1, 9)] + ['VT']
for i in range(9):
    s.dev('res_xhigh_po_0p35', 'RT%d' % (i + 1), -400, -1100 + 100 * i, {'P': top[i], 'M': top[i + 1], 'B': 'VSS'},
          "unit: 0.35 x 8 um xhigh-poly, ~56 kOhm; 17 units ~0.95 MOhm, 1.9 uA" if i == 0 else None, L=8)
bot = ['VT'] + ['U%d' % i for i in range(1, 8)] + ['VSS']
for i in range(8):
    s.dev('res_xhigh_po_0p35', 'RB%d' % (i + 1), -150, -1100 + 100 * i, {'P': bot[i], 'M': bot[i + 1], 'B': 'VSS'}, None, L=8)
s.dev('cap_mim_m3_1', 'CT', -150, -200, {'c0': 'VT', 'c1': 'VSS'}, "1.8 pF: filters the divider (240 kOhm), pole ~0.4 MHz", W=30, L=30)
# bias
s.dev('res_xhigh_po_0p35', 'RBI', 300, -1100, {'P': 'VDD', 'M': 'NBI', 'B': 'VSS'}, "~0.2 MOhm into MB: ~5 uA", L=35)
s.dev('nfet_01v8', 'MB', 300, -950, {'D': 'NBI', 'G': 'NBI', 'S': 'VSS', 'B': 'VSS'}, "bias diode, unit 2/2", W=2, L=2)
s.dev('nfet_01v8', 'MNS', 300, -800, {'D': 'LSB', 'G': 'NBI', 'S': 'VSS', 'B': 'VSS'}, "5 uA sink of N1", W=2, L=2)
s.dev('nfet_01v8', 'MND', 300, -650, {'D': 'PD', 'G': 'NBI', 'S': 'VSS', 'B': 'VSS'}, "5 uA into MPD", W=2, L=2)
s.dev('nfet_01v8', 'MT', 300, -500, {'D': 'NS', 'G': 'NBI', 'S': 'VSS', 'B': 'VSS'}, "OTA tail, L=8: ~1.2 uA, slow integrator", W=2, L=8)
s.dev('pfet_01v8', 'MPD', 900, -1100, {'S': 'VDD', 'G': 'PD', 'D': 'PD', 'B': 'VDD'}, "PMOS diode, 8/2", W=8, L=2)
s.dev('pfet_01v8', 'MPS', 900, -950, {'S': 'VDD', 'G': 'PD', 'D': 'LSA', 'B': 'VDD'}, "5 uA source of P1", W=8, L=2)
# OTA: + is VT (diode side), - is VR; output OX
s.dev('nfet_01v8', 'M1', 900, -500, {'D': 'OD', 'G': 'VT', 'S': 'NS', 'B': 'VSS'}, "input pair 4/1", W=4, L=1)
s.dev('nfet_01v8', 'M2', 1300, -500, {'D': 'OX', 'G': 'VR', 'S': 'NS', 'B': 'VSS'}, None, W=4, L=1)
s.dev('pfet_01v8_lvt', 'M3', 900, -700, {'S': 'VDD', 'G': 'OD', 'D': 'OD', 'B': 'VDD'}, "LVT load: headroom at 1.71 V", W=4, L=2)
s.dev('pfet_01v8_lvt', 'M4', 1300, -700, {'S': 'VDD', 'G': 'OD', 'D': 'OX', 'B': 'VDD'}, None, W=4, L=2)
s.dev('cap_mim_m3_1', 'CC', 1300, -300, {'c0': 'OX', 'c1': 'VSS'}, "1.8 pF: dominant pole, holds OX while the load is switched", W=30, L=30)
# diamond level shifts
s.dev('pfet_01v8_lvt', 'P1', 1900, -950, {'S': 'LSA', 'G': 'OX', 'D': 'VSS', 'B': 'LSA'}, "LSA = OX + Vsg: own well at its source", W=8, L=1)
s.dev('nfet_01v8', 'N1', 1900, -650, {'D': 'VDD', 'G': 'OX', 'S': 'LSB', 'B': 'VSS'}, "LSB = OX - Vgs", W=4, L=1)
# output stage and replica
s.dev('nfet_01v8', 'N2', 2500, -950, {'D': 'VDD', 'G': 'LSA', 'S': 'VCM', 'B': 'VSS'}, "sources the precharge: 4 x 8/1, ~9 uA quiescent", W=8, L=1, mult=4)
s.dev('pfet_01v8_lvt', 'P2', 2500, -650, {'S': 'VCM', 'G': 'LSB', 'D': 'VSS', 'B': 'VCM'}, "sinks it when VCTRL is above: 4 x 8/1", W=8, L=1, mult=4)
s.dev('nfet_01v8', 'N2R', 3100, -950, {'D': 'VDD', 'G': 'LSA', 'S': 'VR', 'B': 'VSS'}, "replica, 1/4 of N2", W=8, L=1)
s.dev('pfet_01v8_lvt', 'P2R', 3100, -650, {'S': 'VR', 'G': 'LSB', 'D': 'VSS', 'B': 'VR'}, "replica, 1/4 of P2", W=8, L=1)
s.dev('cap_mim_m3_1', 'CO', 2500, -300, {'c0': 'VCM', 'c1': 'VSS'}, "1.8 pF: local charge for the switch edges", W=30, L=30)
ports = [('VCM', 'out'), ('VDD', 'inout'), ('VSS', 'inout')]
s.ports(ports, -900, -1100)
lib_bias.write(__file__, 'vc_ref', s, ports)
