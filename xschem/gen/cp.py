#!/usr/bin/env python3
"""cp: current-steering charge pump: writes xschem/cp.sch and .sym (python3 xschem/gen/cp.py from the repository root)."""
from lib_cp import Sch, sym

PORTS = [('UP', 'in'), ('UPB', 'in'), ('DN', 'in'), ('DNB', 'in'), ('CP_EN', 'in'), ('FORCE_UP', 'in'),
         ('FORCE_DN', 'in')] + [('ICP%d' % k, 'in') for k in range(7)] + [
         ('IB_CP', 'inout'), ('IB_UGB', 'inout'), ('VCTRL', 'inout'), ('VDD', 'inout'), ('VSS', 'inout')]
sym(__file__, 'cp.sym', PORTS, 240, right=('VCTRL',))

s = Sch(__file__, -1600, -1550)
# ports
y = -1400
for p, d in PORTS:
    s.port({'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}[d], -1600, y, p)
    y += 30
s.text(-1600, -1500, 'cp: current-steering charge pump. UP sinks Icp from VCTRL, DN sources it; each leg flows all the time,', 0.3)
s.text(-1600, -1470, 'steered to VCTRL or to DUM, which the unity-gain buffer holds at VCTRL. Icp = code x IB_CP/40 (0.25 uA at 10 uA).', 0.3)

# --- gating: effective up = (UP & CP_EN) | FORCE_UP, its complement from UPB; DN the same cells ---
X0, Y0 = -1200, -1400
s.dev('xi1', 'inv_1', X0, Y0, {'A': 'CP_EN', 'Y': 'ENB'})
s.dev('xi2', 'inv_1', X0, Y0 + 100, {'A': 'FORCE_UP', 'Y': 'FUB'})
s.dev('xi3', 'inv_1', X0, Y0 + 200, {'A': 'FORCE_DN', 'Y': 'FDB'})
s.text(X0 - 60, Y0 - 60, 'static complements of the mode bits')
s.dev('xg1', 'a21o_1', X0 + 400, Y0, {'A1': 'UP', 'A2': 'CP_EN', 'B1': 'FORCE_UP', 'X': 'UPE'},
      'UPE = UP.CP_EN + FORCE_UP')
s.dev('xg2', 'o21a_1', X0 + 400, Y0 + 150, {'A1': 'UPB', 'A2': 'ENB', 'B1': 'FUB', 'X': 'UPEB'},
      'UPEB = (UPB + ENB).FUB: same two-stage depth as xg1, fed by the PFD complement, so no inverter skew')
s.dev('xg3', 'a21o_1', X0 + 400, Y0 + 300, {'A1': 'DN', 'A2': 'CP_EN', 'B1': 'FORCE_DN', 'X': 'DNE'},
      'DNE, DNEB: the same two cells as UP, so UP and DN gating delays match')
s.dev('xg4', 'o21a_1', X0 + 400, Y0 + 450, {'A1': 'DNB', 'A2': 'ENB', 'B1': 'FDB', 'X': 'DNEB'})

# --- reference and cascode biases ---
X1, Y1 = -1200, -600
s.text(X1 - 60, Y1 - 110, 'Reference: IB_CP (10 uA) into 40 unit cells, wide-swing (cascode drain = gate): unit cell = 0.25 uA', 0.25)
s.dev('MRC', 'nfet_01v8', X1, Y1, {'D': 'IB_CP', 'G': 'VCN', 'S': 'RN2', 'B': 'VSS'},
      'cascode unit W/L=1, as in the DAC cells', W=1, L=1, m=40)
s.dev('MRB', 'nfet_01v8', X1, Y1 + 120, {'D': 'RN2', 'G': 'VDD', 'S': 'RN1', 'B': 'VSS'},
      'always-on copy of the bit switch, same drop as in the DAC', W=0.5, L=0.15, m=40)
s.dev('MRS', 'nfet_01v8', X1, Y1 + 240, {'D': 'RN1', 'G': 'IB_CP', 'S': 'VSS', 'B': 'VSS'},
      'unit source W/L=1/4, long for match and ro; 40 units = 10 uA', W=1, L=4, m=40)
# VCN: PMOS 2.5 uA into a diode over a triode device (self-biased wide-swing cascode bias)
s.dev('MB2', 'nfet_01v8', X1 + 700, Y1, {'D': 'VCN', 'G': 'VCN', 'S': 'MM', 'B': 'VSS'},
      'cascode replica, 2.5 uA at the cells density (10 x W/L 1)', W=1, L=1, m=10)
s.dev('MB1', 'nfet_01v8', X1 + 700, Y1 + 120, {'D': 'MM', 'G': 'VCN', 'S': 'VSS', 'B': 'VSS'},
      'triode: its VDS (~0.2 V) is the unit sources VDS', W=1, L=3, m=1)
s.dev('MB6', 'pfet_01v8', X1 + 700, Y1 - 180, {'S': 'VDD', 'G': 'VBPB', 'D': 'VCN', 'B': 'VDD'},
      '2.5 uA into the VCN stack', W=4, L=2, m=1)
s.dev('MB8', 'pfet_01v8', X1 + 1400, Y1 - 180, {'S': 'VDD', 'G': 'VBPB', 'D': 'VBPB', 'B': 'VDD'},
      'PMOS diode for MB6', W=4, L=2, m=1)
s.dev('MB7', 'nfet_01v8', X1 + 1400, Y1, {'D': 'VBPB', 'G': 'IB_CP', 'S': 'VSS', 'B': 'VSS'},
      '10 units: 2.5 uA', W=1, L=4, m=10)
# VCP: 2.5 uA sunk from a PMOS diode over a triode device
s.dev('MB3', 'pfet_01v8', X1 + 2100, Y1 - 180, {'S': 'VDD', 'G': 'VCP', 'D': 'PM', 'B': 'VDD'},
      'triode: sets the PMOS sources VSD (~0.25 V)', W=1, L=2, m=1)
s.dev('MB4', 'pfet_01v8', X1 + 2100, Y1 - 60, {'S': 'PM', 'G': 'VCP', 'D': 'VCP', 'B': 'VDD'},
      'PMOS cascode replica at 2.5 uA', W=4, L=1, m=1)
s.dev('MB5', 'nfet_01v8', X1 + 2100, Y1 + 120, {'D': 'VCP', 'G': 'IB_CP', 'S': 'VSS', 'B': 'VSS'},
      '10 units: 2.5 uA', W=1, L=4, m=10)

# --- DACs: UP (into NXU) and replica (into VBP), binary unit cells source + bit switch + cascode ---
X2, Y2 = -1200, 0
s.text(X2 - 60, Y2 - 80, 'UP DAC (sinks at NXU) and its replica (sinks from the PMOS reference at VBP): bit k = 2^k unit cells, identical in both', 0.25)
for k in range(7):
    m = 2 ** k
    x = X2 + k * 450
    for tag, out, yo in (('U', 'NXU', 0), ('R', 'VBP', 420)):
        s.dev('M%sC%d' % (tag, k), 'nfet_01v8', x, Y2 + yo, {'D': out, 'G': 'VCN', 'S': '%s2_%d' % (tag, k), 'B': 'VSS'},
              'cascode' if k == 0 else None, W=1, L=1, m=m)
        s.dev('M%sB%d' % (tag, k), 'nfet_01v8', x, Y2 + yo + 120, {'D': '%s2_%d' % (tag, k), 'G': 'ICP%d' % k,
              'S': '%s1_%d' % (tag, k), 'B': 'VSS'}, 'bit switch' if k == 0 else None, W=0.5, L=0.15, m=m)
        s.dev('M%sS%d' % (tag, k), 'nfet_01v8', x, Y2 + yo + 240, {'D': '%s1_%d' % (tag, k), 'G': 'IB_CP',
              'S': 'VSS', 'B': 'VSS'}, 'source' if k == 0 else None, W=1, L=4, m=m)

# --- PMOS mirror of the replica: DN = replica current, both cascoded at the same VCP ---
X3, Y3 = -1200, 1000
s.text(X3 - 60, Y3 - 110, 'DN leg: PMOS wide-swing mirror of the replica DAC, 1:1; W/L 20 (x10 fingers) stays saturated at 32 uA with VCTRL 1.15 V at 1.71 V', 0.25)
s.dev('MPR', 'pfet_01v8', X3, Y3, {'S': 'VDD', 'G': 'VBP', 'D': 'PY', 'B': 'VDD'}, 'reference source', W=4, L=2, m=10)
s.dev('MPRC', 'pfet_01v8', X3, Y3 + 120, {'S': 'PY', 'G': 'VCP', 'D': 'VBP', 'B': 'VDD'}, 'reference cascode', W=4, L=1, m=10)
s.dev('MPO', 'pfet_01v8', X3 + 700, Y3, {'S': 'VDD', 'G': 'VBP', 'D': 'PZ', 'B': 'VDD'}, 'DN source = MPR', W=4, L=2, m=10)
s.dev('MPOC', 'pfet_01v8', X3 + 700, Y3 + 120, {'S': 'PZ', 'G': 'VCP', 'D': 'PXD', 'B': 'VDD'}, 'DN cascode = MPRC', W=4, L=1, m=10)

# --- steering switches ---
X4, Y4 = 400, 1000
s.text(X4 - 60, Y4 - 110, 'Steering: each leg goes to VCTRL or to DUM; small switches for little feedthrough; in saturation they also cascode NXU and PXD', 0.25)
s.dev('MSD', 'pfet_01v8', X4, Y4, {'S': 'PXD', 'G': 'DNEB', 'D': 'VCTRL', 'B': 'VDD'}, 'DN to VCTRL', W=2, L=0.15)
s.dev('MSDD', 'pfet_01v8', X4 + 600, Y4, {'S': 'PXD', 'G': 'DNE', 'D': 'DUM', 'B': 'VDD'}, 'DN to DUM', W=2, L=0.15)
s.dev('MSU', 'nfet_01v8', X4, Y4 + 200, {'D': 'VCTRL', 'G': 'UPE', 'S': 'NXU', 'B': 'VSS'}, 'UP from VCTRL', W=1, L=0.15)
s.dev('MSUD', 'nfet_01v8', X4 + 600, Y4 + 200, {'D': 'DUM', 'G': 'UPEB', 'S': 'NXU', 'B': 'VSS'}, 'UP from DUM', W=1, L=0.15)

# --- unity-gain buffer: DUM follows VCTRL ---
X5, Y5 = -1200, 1600
s.text(X5 - 60, Y5 - 110, 'UGB: two stages, NMOS-lvt input (VCTRL 0.55-1.15 V at 1.71 V), PMOS-lvt output 50 uA against a 50 uA sink: sinks or sources 32 uA', 0.25)
s.dev('MU0', 'nfet_01v8', X5, Y5 + 240, {'D': 'IB_UGB', 'G': 'IB_UGB', 'S': 'VSS', 'B': 'VSS'}, 'IB_UGB diode, 10 uA', W=2, L=2, m=4)
s.dev('MU1', 'nfet_01v8', X5 + 600, Y5 + 240, {'D': 'TAIL', 'G': 'IB_UGB', 'S': 'VSS', 'B': 'VSS'}, 'tail 10 uA', W=2, L=2, m=4)
s.dev('MU2', 'nfet_01v8_lvt', X5 + 400, Y5 + 100, {'D': 'O1D', 'G': 'DUM', 'S': 'TAIL', 'B': 'VSS'},
      None, W=10, L=2, m=4)
s.dev('MU3', 'nfet_01v8_lvt', X5 + 900, Y5 + 100, {'D': 'O1', 'G': 'VCTRL', 'S': 'TAIL', 'B': 'VSS'},
      'input pair: lvt, weak inversion, so CM reaches 0.55 V over a 10 uA tail', W=10, L=2, m=4)
s.dev('MU4', 'pfet_01v8_lvt', X5 + 400, Y5 - 40, {'S': 'VDD', 'G': 'O1D', 'D': 'O1D', 'B': 'VDD'}, None, W=2, L=2, m=4)
s.dev('MU5', 'pfet_01v8_lvt', X5 + 900, Y5 - 40, {'S': 'VDD', 'G': 'O1D', 'D': 'O1', 'B': 'VDD'},
      'mirror load; lvt keeps O1D high for CM up to 1.2 V', W=2, L=2, m=4)
s.dev('MU6', 'pfet_01v8_lvt', X5 + 1600, Y5 - 40, {'S': 'VDD', 'G': 'O1', 'D': 'DUM', 'B': 'VDD'},
      'output: 10 x MU5 density at 50 uA, so no systematic offset', W=2, L=2, m=40)
s.dev('MU7', 'nfet_01v8', X5 + 1600, Y5 + 240, {'D': 'DUM', 'G': 'IB_UGB', 'S': 'VSS', 'B': 'VSS'},
      'output sink 50 uA (5 x MU0)', W=2, L=2, m=20)
s.dev('CC', 'cap_mim_m3_1', X5 + 2300, Y5 + 60, {'c0': 'O1', 'c1': 'DUM'}, 'Miller 0.5 pF: gm1/Cc ~ 2pi 45 MHz (hand estimate), output pole ~4x higher', W=15.7, L=15.7)
s.dev('CDUM', 'cap_mim_m3_1', X5 + 2800, Y5 + 60, {'c0': 'DUM', 'c1': 'VSS'},
      'holds DUM through the switching transients', W=15.7, L=15.7)
s.write('cp.sch')
