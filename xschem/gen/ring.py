#!/usr/bin/env python3
"""ring: four-stage differential VCO: writes xschem/ring.sch and .sym (python3 xschem/gen/ring.py from the repository root)."""
import xsch
L = [xsch.banner(__file__, -3000, -950)]
n = [0]
def lab(x, y, net, left=False):
    n[0] += 1
    L.append(xsch.lab_pin(x, y, net, n[0], left))
def text(s, x, y, sz=0.15):
    L.append(xsch.text(s, x, y, '%.2f' % sz))
def fet(kind, name, x, y, D, G, S, B, W, Lg, nf=1, mult=1, model=None):
    model = model or ('nfet_01v8' if kind == 'n' else 'pfet_01v8')
    sym = 'sky130_fd_pr/%s.sym' % ('nfet_01v8' if kind == 'n' else ('pfet_01v8_lvt' if 'lvt' in model else 'pfet_01v8'))
    L.append('C {%s} %d %d 0 0 {%s}' % (sym, x, y, xsch.mos_attr(name, '%g' % Lg, '%g' % W, '%d' % mult, model, '%d' % nf)))
    dy = -30 if kind == 'n' else 30
    lab(x + 20, y + dy, D)
    lab(x + 20, y - dy, S)
    lab(x + 20, y, B)
    lab(x - 20, y, G, left=True)
def res(name, x, y, P, M, B, Lr, model):
    L.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {%s}' % (model, x, y, xsch.res_attr(name, '%g' % Lr, model)))
    lab(x, y - 30, P); lab(x, y + 30, M); lab(x - 20, y, B, left=True)
def mim(name, x, y, top, bot, W, Lc, mf):
    L.append('C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s W=%g L=%g MF=%d model=cap_mim_m3_1 spiceprefix=X}' % (x, y, name, W, Lc, mf))
    lab(x, y - 30, top); lab(x, y + 30, bot)
def cap(name, x, y, p, m, value):
    L.append('C {devices/capa.sym} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device="ceramic capacitor"}' % (x, y, name, value))
    lab(x, y - 30, p); lab(x, y + 30, m)

# ---------------- ports (order is fixed by ring.sym) ----------------
ports = [('ipin', 'VCTRL'), ('ipin', 'B0'), ('ipin', 'B1'), ('ipin', 'B2'), ('ipin', 'B3'), ('ipin', 'IB_RING')] + \
        [('opin', 'O%d%s' % (k, s)) for k in range(4) for s in 'PN'] + [('iopin', 'VDD'), ('iopin', 'VSS')]
for i, (t, p) in enumerate(ports):
    n[0] += 1
    L.append(xsch.port(t, -3000, -600 + 40 * i, i + 1, p))
text('ring: four differential stages with symmetric loads (diode PMOS || PMOS at VBP), replica bias,\n'
     'light starving (IB_RING sets ~82 % of each tail at VCTRL = 0.85 V, VCTRL the rest; f falls as VCTRL rises)\n'
     'and a 4-bit binary MIM band bank on every ring node (BAND = 0 fastest).', -3000, -900, 0.3)

# ---------------- IB_RING: diode, low-pass, fixed tail gate VBNF ----------------
x0 = -2500
fet('n', 'MB1', x0, 0, 'IB_RING', 'IB_RING', 'VSS', 'VSS', 2, 1)
text('MB1: diode for IB_RING (20 uA);\nunit 2/1 of every tail mirror,\nso tail = mult x 20 uA', x0 - 60, 60)
res('RF', x0 + 300, -100, 'IB_RING', 'VBNF', 'VSS', 80, 'res_xhigh_po_0p35')
text('RF: ~0.6 Mohm xhigh poly; with MCF and the\ntail gates (~5.5 pF on VBNF) a pole of ~50 kHz\nat tt (<= 80 kHz at every corner, R8): IB_RING\nand MB1 noise reach the tails filtered', x0 + 330, -200)
fet('n', 'MCF', x0 + 300, 200, 'VSS', 'VBNF', 'VSS', 'VSS', 10, 10, mult=5)
text('MCF: ~4.2 pF MOS cap (inverted at VBNF ~0.87 V).\nWithout it the tails\' Cgd (~4 % of the tail gates)\nkick VBNF by ~5 mV when the ring starts (its mean\ntail voltage rises ~0.13 V) and f sits 1.7 % high\nfor microseconds; with it ~1 mV (~0.4 %)', x0 + 240, 260)

# ---------------- VCTRL to current: degenerated PMOS into diode VBNV ----------------
x1 = -1900
res('RV', x1, -400, 'VDD', 'VS', 'VSS', 4.2, 'res_high_po_0p35')
text('RV: ~4.6 kohm degeneration: linear V-to-I;\nits slope sets Kvco (~0.3 f/V)', x1 + 30, -440)
fet('p', 'MV', x1, -200, 'VBNV', 'VCTRL', 'VS', 'VDD', 30, 1, nf=6, model='pfet_01v8_lvt')
text('MV: lvt so it conducts over the whole\nwindow (0.55-1.15 V); current falls as VCTRL rises', x1 + 40, -230)
fet('n', 'MDV', x1, 100, 'VBNV', 'VBNV', 'VSS', 'VSS', 1, 0.5, mult=6)
text('MDV: 6 units of 1/0.5; each stage mirrors 16,\nthe replica 4. Small units keep VBNV fast\n(~0.4 ns): VCTRL reaches f within a few cycles', x1 + 40, 150)

# ---------------- replica: one half-stage at 1/4 width, full tail current in its load ----------------
x2 = -1300
fet('p', 'MR2', x2, -400, 'VBP', 'VBP', 'VDD', 'VDD', 5, 0.35, model='pfet_01v8_lvt')
fet('p', 'MR3', x2 + 200, -400, 'VBP', 'VBP', 'VDD', 'VDD', 5, 0.35, model='pfet_01v8_lvt')
text('MR2, MR3: the load pair at 1/4 width; both\ndiode-connected since the output sits at VBP:\nVBP = low level of a fully switched stage,\nso the swing VDD-VBP tracks the tail current', x2 - 40, -520)
fet('n', 'MR1', x2, -150, 'VBP', 'VDD', 'TR', 'VSS', 3, 0.15)
text('MR1: the on side of the pair, 1/4 width', x2 + 40, -180)
fet('n', 'MR4', x2, 100, 'TR', 'VBNF', 'VSS', 'VSS', 2, 1, mult=6)
fet('n', 'MR5', x2 + 200, 100, 'TR', 'VBNV', 'VSS', 'VSS', 1, 0.5, mult=4)
text('MR4, MR5: 1/4 of a stage tail (6 + 4 units)', x2 - 40, 160)

# ---------------- four stages ----------------
for k in range(4):
    xs = k * 1000
    inp, inn = ('O3N', 'O3P') if k == 0 else ('O%dP' % (k - 1), 'O%dN' % (k - 1))
    op, on, t = 'O%dP' % k, 'O%dN' % k, 'T%d' % k
    fet('p', 'M%d3' % k, xs, -400, on, on, 'VDD', 'VDD', 20, 0.35, nf=4, model='pfet_01v8_lvt')
    fet('p', 'M%d4' % k, xs + 200, -400, on, 'VBP', 'VDD', 'VDD', 20, 0.35, nf=4, model='pfet_01v8_lvt')
    fet('p', 'M%d5' % k, xs + 450, -400, op, op, 'VDD', 'VDD', 20, 0.35, nf=4, model='pfet_01v8_lvt')
    fet('p', 'M%d6' % k, xs + 650, -400, op, 'VBP', 'VDD', 'VDD', 20, 0.35, nf=4, model='pfet_01v8_lvt')
    fet('n', 'M%d1' % k, xs + 100, -150, on, inp, t, 'VSS', 12, 0.15, nf=2)
    fet('n', 'M%d2' % k, xs + 550, -150, op, inn, t, 'VSS', 12, 0.15, nf=2)
    fet('n', 'M%d7' % k, xs + 100, 100, t, 'VBNF', 'VSS', 'VSS', 2, 1, mult=24)
    fet('n', 'M%d8' % k, xs + 550, 100, t, 'VBNV', 'VSS', 'VSS', 1, 0.5, mult=16)
    cap('CWL%dP' % k, xs + 800, -150, op, 'VSS', '10f')
    cap('CWL%dN' % k, xs + 880, -150, on, 'VSS', '10f')
    if k == 0:
        text('M03-M06: symmetric loads, lvt 20/0.35: swing\n~0.63 V at ~0.6 mA (lvt Vt ~0.35 V; the 01v8\npfet is ~0.9 V at this L); L = 0.35 for flicker', xs - 40, -560)
        text('M01, M02: pair at Lmin: 2*Lmin\ncut f by ~20 % at equal power', xs + 140, -120)
        text('M07: fixed tail, 24 units = 0.48 mA\nfrom IB_RING (filtered, VBNF), ~82 % of\nthe tail at 0.85 V; L = 1: large-area\nmirror (flicker)\nM08: VCTRL part, 16 units of 1/0.5\n(~0.11 mA at 0.85 V)', xs - 40, 160)
        text('CWL: 10 fF wire loads\n(removed when drawn)', xs + 780, -90)
    else:
        text('stage %d as stage 0' % k, xs, -470)

# ---------------- band bank: 8 nodes x 4 bits ----------------
nodes = ['O%d%s' % (k, s) for k in range(4) for s in 'PN']
for i, nd in enumerate(nodes):
    xb = -2500 + i * 600
    for j in range(4):
        yb = 700 + j * 330
        bot = 'BB%s_%d' % (nd, j)
        mim('CB%s%d' % (nd, j), xb, yb, nd, bot, 2.45, 2.45, 2 ** j)
        fet('n', 'MS%s%d' % (nd, j), xb + 200, yb + 30, bot, 'B%d' % j, 'VSS', 'VSS', 1, 0.15, mult=2 ** j)
        fet('p', 'MP%s%d' % (nd, j), xb + 400, yb, bot, 'B%d' % j, 'VDD', 'VDD', 0.42, 2)
text('Band bank on every ring node, bit j: MIM 2.45 x 2.45 um (~13.5 fF) x 2^j, step ~7 % of f; bottom plate (c1) on the switch side.\n'
     'MS: NMOS switch to VSS, 1/0.15 x 2^j (Ron x C the same for every bit, ~0.5 kohm x 12.5 fF << T/8).\n'
     'MP: weak PMOS (0.42/2) holds the floating bottom plate at VDD when the bit is off, so the switch junction stays reverse biased.',
     -2500, 580, 0.2)

xsch.write('ring.sch', '\n'.join(xsch.SCH_HEAD + L) + '\n')

sym = xsch.SYM_HEAD + [
       'L 4 -80 -200 80 -200 {}', 'L 4 -80 200 80 200 {}', 'L 4 -80 -200 -80 200 {}', 'L 4 80 -200 80 200 {}']
left = ['VCTRL', 'B0', 'B1', 'B2', 'B3', 'IB_RING']
right = ['O%d%s' % (k, s) for k in range(4) for s in 'PN']
for i, p in enumerate(left):
    y = -180 + 30 * i
    sym.append('B 5 -82.5 %g -77.5 %g {name=%s dir=in}' % (y - 2.5, y + 2.5, p))
    sym.append('T {%s} -75 %d 0 0 0.15 0.15 {}' % (p, y - 4))
for i, p in enumerate(right):
    y = -180 + 30 * i
    sym.append('B 5 77.5 %g 82.5 %g {name=%s dir=out}' % (y - 2.5, y + 2.5, p))
    sym.append('T {%s} 75 %d 0 1 0.15 0.15 {}' % (p, y - 4))
for i, p in enumerate(['VDD', 'VSS']):
    y = 150 + 30 * i
    sym.append('B 5 -82.5 %g -77.5 %g {name=%s dir=inout}' % (y - 2.5, y + 2.5, p))
    sym.append('T {%s} -75 %d 0 0 0.15 0.15 {}' % (p, y - 4))
sym += ['T {@symname} -30 -5 0 0 0.2 0.2 {}', 'T {@name} -30 -225 0 0 0.2 0.2 {}', xsch.sym_banner(__file__, -80, 210)]
xsch.write('ring.sym', '\n'.join(sym) + '\n')
