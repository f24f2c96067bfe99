#!/usr/bin/env python3
"""bias_cgm: constant-gm bias: writes xschem/bias_cgm.sch and .sym (python3 xschem/gen/bias_cgm.py from the repository root)."""
import lib_bias
s = lib_bias.Sch(__file__, -200, -1150)
s.text("bias_cgm: constant-gm (beta-multiplier) bias with start-up and cascoded PMOS outputs", -200, -1100, 0.4)
s.text("I = 2/(un Cox (W/L)1 RS^2) (1 - 1/sqrt(K))^2, K = 4: 10 uA a core branch; unit PMOS = 5 uA", -200, -1060, 0.3)
# core
s.dev('pfet_01v8', 'MP1', 0, -800, {'S': 'VDD', 'G': 'PB', 'D': 'P1', 'B': 'VDD'}, "2 units (10 uA); W/L 16/4 each: large area for flicker, Vov ~0.15 V", W=16, L=4, mult=2)
s.dev('pfet_01v8', 'MP1C', 0, -650, {'S': 'P1', 'G': 'PC', 'D': 'NB', 'B': 'VDD'}, "cascode, L=1: MP1's Vsd equal to the outputs'", W=16, L=1, mult=2)
s.dev('pfet_01v8', 'MP2', 600, -800, {'S': 'VDD', 'G': 'PB', 'D': 'P2', 'B': 'VDD'}, "reference side of the PMOS mirror, = MP1", W=16, L=4, mult=2)
s.dev('pfet_01v8', 'MP2C', 600, -650, {'S': 'P2', 'G': 'PC', 'D': 'PB', 'B': 'VDD'}, "wide-swing cascode: PB taken at its drain", W=16, L=1, mult=2)
s.dev('nfet_01v8', 'MN1', 0, -450, {'D': 'NB', 'G': 'NB', 'S': 'VSS', 'B': 'VSS'}, "diode, (W/L)1 = 2 x 4/4; L=4 for ro and matching", W=4, L=4, mult=2)
s.dev('nfet_01v8', 'MN2', 600, -450, {'D': 'PB', 'G': 'NB', 'S': 'NR', 'B': 'VSS'}, "K = 4: 8 x 4/4", W=4, L=4, mult=8)
s.dev('res_high_po_1p41', 'RS', 600, -300, {'P': 'NR', 'M': 'VSS', 'B': 'VSS'}, "RS ~8.3 kOhm (1.41 um wide high-poly): sets 10 uA at tt", L=36.8)
# cascode bias
s.dev('pfet_01v8', 'MPB', 1200, -800, {'S': 'VDD', 'G': 'PC', 'D': 'PC', 'B': 'VDD'}, "1/4 of a unit's W/L at a unit's current: PC one Vov below the mirror", W=4, L=4)
s.dev('nfet_01v8', 'MNB', 1200, -450, {'D': 'PC', 'G': 'NB', 'S': 'VSS', 'B': 'VSS'}, "5 uA from MN1 (half its width)", W=4, L=4)
# start-up
s.text("start-up: MS1 always on (~0.1 uA); at zero current NB is low, ST high, MS3 pulls PB down and NB up;", -200, -150, 0.25)
s.text("once running, MS2 holds ST near 0 and MS3, MS4 are off (Vgs = ST - NB < 0)", -200, -125, 0.25)
s.dev('pfet_01v8', 'MS1', 0, 0, {'S': 'VDD', 'G': 'VSS', 'D': 'ST', 'B': 'VDD'}, "weak pull-up: W/L 0.42/20", W=0.42, L=20)
s.dev('nfet_01v8', 'MS2', 0, 200, {'D': 'ST', 'G': 'NB', 'S': 'VSS', 'B': 'VSS'}, "sense: far stronger than MS1", W=2, L=1)
s.dev('nfet_01v8', 'MS3', 600, 100, {'D': 'PB', 'G': 'ST', 'S': 'NB', 'B': 'VSS'}, "kick: PB to NB while ST is high", W=1, L=1)
s.dev('nfet_01v8', 'MS4', 1200, 100, {'D': 'PC', 'G': 'ST', 'S': 'NB', 'B': 'VSS'}, "kick PC too: with MNB off, PC floats high and the cascodes block", W=1, L=1)
# outputs
outs = [('MON', 'IB_MON', 1, '5 uA: 1 unit'), ('CP', 'IB_CP', 2, '10 uA: 2 units'), ('UGB', 'IB_UGB', 2, '10 uA: 2 units'),
        ('RING', 'IB_RING', 4, '20 uA: 4 units, 256 um2 of gate against flicker (R8)')]
x = 1800
for nm, net, m, note in outs:
    s.dev('pfet_01v8', 'MO' + nm, x, -800, {'S': 'VDD', 'G': 'PB', 'D': 'Q' + nm, 'B': 'VDD'}, note, W=16, L=4, mult=m)
    s.dev('pfet_01v8', 'MO' + nm + 'C', x, -650, {'S': 'Q' + nm, 'G': 'PC', 'D': net, 'B': 'VDD'}, "cascode", W=16, L=1, mult=m)
    x += 600
ports = [('IB_CP', 'out'), ('IB_UGB', 'out'), ('IB_RING', 'out'), ('IB_MON', 'out'), ('VDD', 'inout'), ('VSS', 'inout')]
s.ports(ports, -600, -800)
lib_bias.write(__file__, 'bias_cgm', s, ports)
