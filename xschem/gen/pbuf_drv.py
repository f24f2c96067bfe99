#!/usr/bin/env python3
"""pbuf_drv: lane trunk driver: writes xschem/pbuf_drv.sch and .sym (python3 xschem/gen/pbuf_drv.py from the repository root)."""
import xsch
from lib_pbuf import sch, sym
# widths (um): first stage n1/p1 (set by the lane-duty trim), trunk driver n2/p2
P = dict(n1=3.3, p1=5.7, n2=10, p2=20)
ports = [('IN', 'in'), ('PH', 'out'), ('VDD', 'inout'), ('VSS', 'inout')]
def devs(P):
    return [
 ('nfet', 'M1', dict(W=P['n1'], L=0.15), dict(D='A', G='IN', S='VSS', B='VSS'), 0, 0,
  "M1,M2: first stage, ~1.5x conv's output inverter; N widened to 3.3 to set the lane duty to 50 % over the corners"),
 ('pfet', 'M2', dict(W=P['p1'], L=0.15), dict(D='A', G='IN', S='VDD', B='VDD'), 0, -400, ''),
 ('nfet', 'M3', dict(W=P['n2'], L=0.15, nf=2), dict(D='PH', G='A', S='VSS', B='VSS'), 600, 0,
  "M3,M4: trunk driver, ~3.3x the first stage, P = 2x N; drives the 120 fF trunk and four lane inputs"),
 ('pfet', 'M4', dict(W=P['p2'], L=0.15, nf=4), dict(D='PH', G='A', S='VDD', B='VDD'), 600, -400, ''),
]
if __name__ == '__main__':
    xsch.write('pbuf_drv.sch', sch(__file__, devs(P), ports, [('pbuf_drv: tapered inverter pair from conv OUT into one lane trunk; two inversions, PH in phase with IN', -400, -650)], banner=(-400, -700)))
    xsch.write('pbuf_drv.sym', sym(__file__, ports))
