#!/usr/bin/env python3
"""conv: differential-to-CMOS converter: writes xschem/conv.sch and .sym (python3 xschem/gen/conv.py from the repository root)."""
import xsch
from lib_pbuf import sch, sym
LVT = 'pfet_01v8_lvt'
ports = [('INP', 'in'), ('INN', 'in'), ('OUT', 'out'), ('VDD', 'inout'), ('VSS', 'inout')]
devs = [
 ('res', 'R1', dict(L=20), dict(P='VDD', M='NB', B='VSS'), 0, -900,
  'R1: ~150 kohm sets the bias leg, ~7 uA at tt; no bias pin'),
 ('nfet', 'M1', dict(W=2, L=2), dict(D='NB', G='NB', S='VSS', B='VSS'), 0, -500,
  'M1: bias diode, long L for matching to the tail'),
 ('nfet', 'M2', dict(W=2, L=2, mult=10), dict(D='S', G='NB', S='VSS', B='VSS'), 0, -100,
  'M2: tail, 10x the leg (~70 uA)'),
 ('nfet', 'M3', dict(W=6, L=0.75, nf=2), dict(D='D1', G='INP', S='S', B='VSS'), 500, -100,
  'M3,M4: input pair, 4.5 um2 each: the pair alone gives sigma(Vos) ~2.4 mV (R9)'),
 ('nfet', 'M4', dict(W=6, L=0.75, nf=2), dict(D='D2', G='INN', S='S', B='VSS'), 1000, -100, ''),
 ('pfet', 'M5', dict(W=3, L=0.35, model=LVT), dict(D='D1', G='D1', S='VDD', B='VDD'), 500, -500,
  'M5,M6: diode loads, equal both sides (symmetric OTA); LVT keeps D1,D2 above the pair source'),
 ('pfet', 'M6', dict(W=3, L=0.35, model=LVT), dict(D='D2', G='D2', S='VDD', B='VDD'), 1000, -500, ''),
 ('nfet', 'M11', dict(W=2, L=2), dict(D='D1', G='NB', S='VSS', B='VSS'), 500, 300,
  'M11,M12: bleeders (~7 uA) keep the diodes on: no turn-off delay; equal on both sides'),
 ('nfet', 'M12', dict(W=2, L=2), dict(D='D2', G='NB', S='VSS', B='VSS'), 1000, 300, ''),
 ('pfet', 'M7', dict(W=4.5, L=0.35, model=LVT), dict(D='X', G='D1', S='VDD', B='VDD'), 1600, -500,
  'M7: pulls X up with 1.5x the INP-side current'),
 ('pfet', 'M8', dict(W=4.5, L=0.35, model=LVT), dict(D='E', G='D2', S='VDD', B='VDD'), 2200, -500,
  'M8: 1.5x the INN-side current into the NMOS mirror'),
 ('nfet', 'M9', dict(W=3, L=0.3), dict(D='E', G='E', S='VSS', B='VSS'), 2200, -100,
  'M9,M10: NMOS mirror, pulls X down; both X edges pass one PMOS mirror: duty stays near 50 % at all corners'),
 ('nfet', 'M10', dict(W=3, L=0.3), dict(D='X', G='E', S='VSS', B='VSS'), 1600, -100, ''),
 ('nfet', 'M13', dict(W=1, L=0.15), dict(D='Y', G='X', S='VSS', B='VSS'), 2800, -100,
  'M13,M14: first inverter; P/N ratio sets the output duty to 50 % (trims the mirror skew)'),
 ('pfet', 'M14', dict(W=3.2, L=0.15), dict(D='Y', G='X', S='VDD', B='VDD'), 2800, -500, ''),
 ('nfet', 'M15', dict(W=2, L=0.15), dict(D='OUT', G='Y', S='VSS', B='VSS'), 3400, -100,
  'M15,M16: output inverter, drives the driver chain; OUT in phase with INP'),
 ('pfet', 'M16', dict(W=4, L=0.15), dict(D='OUT', G='Y', S='VDD', B='VDD'), 3400, -500, ''),
 ('capa', 'CWL1', dict(value='5f'), dict(p='OUT', m='VSS'), 4000, -100,
  'CWL1: wire load on OUT, 5 fF (removed once drawn)'),
]
notes = [('conv: differential to CMOS. NMOS pair with equal diode loads, each mirrored once to X (symmetric OTA), self-biased by R1.', -400, -1150)]
if __name__ == '__main__':
    xsch.write('conv.sch', sch(__file__, devs, ports, notes, banner=(-400, -1200)))
    xsch.write('conv.sym', sym(__file__, ports))
