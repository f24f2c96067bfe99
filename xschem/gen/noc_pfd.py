#!/usr/bin/env python3
"""noc and pfd: writes xschem/noc.sch, pfd.sch and their .sym
(python3 xschem/gen/noc_pfd.py from the repository root)."""
import xsch

# tuned sizes (um): splitter inverter n/p (spn, spp); lead RC of the early phases (rlead um of
# high-poly, cwlead um square MIM); phase drivers n/p (wdrn, wdrp); REF_D delay RC (rld, cwd); reset
# starver width (wst), reset-node MIM side (cnw), bias diode width (wd), bias resistor length (rb)
P = dict(spn=0.5, spp=1.2, rlead=30, cwlead=4, wdrn=2, wdrp=4, rld=31, cwd=5, wst=8, cnw=2, wd=4, rb=200)
SPL = [P['spn'], P['spp']]

PINS = {'nfet': xsch.PINS['nfet'], 'pfet': xsch.PINS['pfet'], 'mim': xsch.PINS['mim'], 'res': xsch.PINS['res'],
        'nor2': xsch.PINS['gate2'], 'nand2': xsch.PINS['gate2']}
SYM = {'nfet': 'sky130_fd_pr/nfet_01v8.sym', 'pfet': 'sky130_fd_pr/pfet_01v8.sym',
       'mim': 'sky130_fd_pr/cap_mim_m3_1.sym', 'nor2': 'sky130_stdcells/nor2_1.sym',
       'nand2': 'sky130_stdcells/nand2_1.sym'}


class Sch:
    def __init__(s, bx, by):
        s.out = xsch.SCH_HEAD + [xsch.banner(__file__, bx, by)]
        s.nl = 0
        s.cnt = {}
    def lab(s, x, y, net, right):
        s.nl += 1
        s.out.append(xsch.lab_pin(x, y, net, s.nl, not right, 'sig_type=std_logic '))
    def name(s, p):
        s.cnt[p] = s.cnt.get(p, 0) + 1
        return "%s%d" % (p, s.cnt[p])
    def dev(s, kind, x, y, nets, attrs):
        if kind in ('nfet', 'pfet'):
            n = s.name('M')
            a = xsch.mos_attr(n, attrs['L'], attrs['W'], attrs.get('m', 1), kind + '_01v8')
            sym = SYM[kind]
        elif kind == 'mim':
            n = s.name('C')
            a = xsch.mim_attr(n, attrs['W'], attrs['L'])
            sym = SYM[kind]
        elif kind == 'res':
            n = s.name('R')
            a = xsch.res_attr(n, attrs['L'], attrs['model'])
            sym = 'sky130_fd_pr/%s.sym' % attrs['model']
        else:
            n = s.name('x')
            a = 'name=%s %s' % (n, xsch.STDCELL)
            sym = SYM[kind]
        s.out.append("C {%s} %d %d 0 0 {%s}" % (sym, x, y, a))
        for p, net in nets.items():
            dx, dy = PINS[kind][p]
            s.lab(x + dx, y + dy, net, dx >= 0)
        return n
    def text(s, x, y, t):
        s.out.append(xsch.text(t, x, y, 0.2))
    def port(s, kind, x, y, net):
        s.nl += 1
        s.out.append(xsch.port(kind, x, y, s.nl, net))
    # composite helpers ------------------------------------------------------
    def inv(s, x, y, a, yn, wn, wp, l=0.15, why=None):
        s.dev('pfet', x, y - 60, {'G': a, 'D': yn, 'S': 'VDD', 'B': 'VDD'}, {'W': wp, 'L': l})
        s.dev('nfet', x, y + 60, {'G': a, 'D': yn, 'S': 'VSS', 'B': 'VSS'}, {'W': wn, 'L': l})
        if why: s.text(x + 60, y - 10, why)
    def tg(s, x, y, a, yn, wn, wp, why=None):
        # always-on transmission gate, a delay match for an inverter
        s.dev('pfet', x, y - 60, {'G': 'VSS', 'D': yn, 'S': a, 'B': 'VDD'}, {'W': wp, 'L': 0.15})
        s.dev('nfet', x, y + 60, {'G': 'VDD', 'D': yn, 'S': a, 'B': 'VSS'}, {'W': wn, 'L': 0.15})
        if why: s.text(x + 60, y - 10, why)
    def split(s, x, y, a, yt, yb, pre, wdn, wdp, why):
        # a -> inverter -> driver -> yt (= a); a -> TG -> driver -> yb (= not a)
        s.inv(x, y, a, pre + 'i', SPL[0], SPL[1])
        s.tg(x, y + 260, a, pre + 't', 0.42, 0.84)
        s.inv(x + 200, y, pre + 'i', yt, wdn, wdp)
        s.inv(x + 200, y + 260, pre + 't', yb, wdn, wdp)
        s.text(x - 20, y - 150, why)
    def write(s, name):
        xsch.write(name, "\n".join(s.out) + "\n")

def sym(name, pins):
    # pins: list of (name, dir); inputs on the left, outputs/inouts on the right, in port order
    h = 20 * max(len(pins), 4) + 20
    out = list(xsch.SYM_HEAD)
    top, bot = -h // 2, h // 2
    out += ["L 4 -80 %d 80 %d {}" % (top, top), "L 4 -80 %d 80 %d {}" % (bot, bot),
            "L 4 -80 %d -80 %d {}" % (top, bot), "L 4 80 %d 80 %d {}" % (top, bot)]
    yl = yr = top + 20
    for n, d in pins:
        if d == 'in':
            out.append("B 5 -82.5 %.1f -77.5 %.1f {name=%s dir=in}" % (yl - 2.5, yl + 2.5, n))
            out.append("T {%s} -75 %d 0 0 0.2 0.2 {}" % (n, yl - 7)); yl += 20
        else:
            out.append("B 5 77.5 %.1f 82.5 %.1f {name=%s dir=%s}" % (yr - 2.5, yr + 2.5, n, d))
            out.append("T {%s} 75 %d 0 1 0.2 0.2 {}" % (n, yr - 7)); yr += 20
    out += ["T {@symname} -40 %d 0 0 0.2 0.2 {}" % (bot + 5), "T {@name} -40 %d 0 0 0.2 0.2 {}" % (top - 25)]
    out.append(xsch.sym_banner(__file__, -80, bot + 30))
    xsch.write(name, "\n".join(out) + "\n")

def g(v):
    return ('%g' % v)

def noc():
    s = Sch(-600, -1050)
    ports = [('ipin', 'REF'), ('opin', 'REF_D'), ('opin', 'PH1'), ('opin', 'PH1B'), ('opin', 'PH2'), ('opin', 'PH2B'),
             ('opin', 'PH1E'), ('opin', 'PH1EB'), ('opin', 'PH2E'), ('opin', 'PH2EB'), ('iopin', 'VDD'), ('iopin', 'VSS')]
    for i, (k, n) in enumerate(ports):
        s.port(k, -600, -800 + 40 * i, n)
    s.text(-600, -1000, 'noc: two-phase non-overlapping clocks from REF (phi1 = PH1 while REF low, phi2 = PH2 while REF high),')
    s.text(-600, -975, 'early copies PH1E/PH2E that rise with PH1/PH2 and fall one lead delay before them (bottom-plate switches),')
    s.text(-600, -950, 'and REF_D = PH2 delayed past phi2 fully on, so that pump pulses lie inside phi2 at every corner.')
    s.inv(0, -800, 'REF', 'refb', 0.84, 1.68, why='REF buffer: refb asks for phi2')
    s.inv(400, -800, 'refb', 'refp', 0.84, 1.68, why='refp asks for phi1')
    for k, Y in ((1, 0), (2, 900)):
        o = 3 - k
        req = 'refp' if k == 1 else 'refb'
        s.dev('nor2', 0, Y, {'A': req, 'B': 'PH%d' % o, 'Y': 'r%d' % k}, {})
        s.text(-60, Y - 110, 'phi%d asked while REF is %s, granted only once PH%d (the loaded' % (k, 'low' if k == 1 else 'high', o))
        s.text(-60, Y - 85, 'output) is below this NOR threshold: cross-coupled non-overlap (Martin)')
        s.inv(300, Y, 'r%d' % k, 'a%db' % k, 0.42, 0.84)
        s.inv(500, Y, 'a%db' % k, 'a%d' % k, 0.42, 0.84, why='a%d: early edge' % k)
        s.inv(800, Y, 'a%d' % k, 'x%d' % k, 0.84, 1.68)
        s.dev('res', 1000, Y, {'P': 'x%d' % k, 'M': 'c%d' % k, 'B': 'VSS'}, {'L': g(P['rlead']), 'model': 'res_high_po_0p35'})
        s.dev('mim', 1100, Y + 150, {'c0': 'c%d' % k, 'c1': 'VSS'}, {'W': g(P['cwlead']), 'L': g(P['cwlead'])})
        s.inv(1300, Y, 'c%d' % k, 'b%d' % k, 0.84, 1.68)
        s.text(780, Y + 200, 'lead: %g um high-poly (~%d kOhm) into a %gx%g um MIM (~%d fF):' % (P['rlead'], round(P['rlead'] * 1.04), P['cwlead'], P['cwlead'], round(2.05 * P['cwlead'] ** 2)))
        s.text(780, Y + 225, 'b%d = a%d delayed 0.7 ns at ff_cold (>= 0.5 ns lead), most of the phi gap' % (k, k))
        s.dev('nand2', 1700, Y, {'A': 'a%d' % k, 'B': 'b%d' % k, 'Y': 'e%dn' % k}, {})
        s.dev('nand2', 1700, Y + 350, {'A': 'b%d' % k, 'B': 'VDD', 'Y': 'p%dn' % k}, {})
        s.text(1620, Y - 90, 'early = a AND b: rises with b, falls with a')
        s.text(1620, Y + 260, 'late = b through a NAND with B high: same delay as the AND')
        s.inv(2000, Y, 'e%dn' % k, 'e%d' % k, 0.42, 0.84)
        s.inv(2000, Y + 350, 'p%dn' % k, 'p%d' % k, 0.42, 0.84)
        s.split(2400, Y, 'p%d' % k, 'PH%d' % k, 'PH%dB' % k, 'sp%d' % k, g(P['wdrn']), g(P['wdrp']),
                'PH%d/PH%dB: inverter %s/%s vs always-on TG 0.42/0.84, equal delays keep the complements aligned; drivers %s/%s um: 85-195 ps edges into 40 fF' % (k, k, g(P['spn']), g(P['spp']), g(P['wdrn']), g(P['wdrp'])))
        s.split(3200, Y, 'e%d' % k, 'PH%dE' % k, 'PH%dEB' % k, 'se%d' % k, g(P['wdrn']), g(P['wdrp']), 'PH%dE/PH%dEB: same splitter and drivers' % (k, k))
    Y = 2000
    s.inv(0, Y, 'PH2', 'd0', 0.42, 0.84, why='REF_D taps PH2 itself')
    s.inv(200, Y, 'd0', 'dx', 0.42, 0.84)
    s.inv(400, Y, 'dx', 'xd', 0.84, 1.68)
    s.dev('res', 600, Y, {'P': 'xd', 'M': 'cd', 'B': 'VSS'}, {'L': g(P['rld']), 'model': 'res_high_po_0p35'})
    s.dev('mim', 700, Y + 150, {'c0': 'cd', 'c1': 'VSS'}, {'W': g(P['cwd']), 'L': g(P['cwd'])})
    s.inv(900, Y, 'cd', 'rd0', 0.84, 1.68)
    s.inv(1100, Y, 'rd0', 'rd1', 0.84, 1.68)
    s.inv(1300, Y, 'rd1', 'REF_D', 1.68, 3.36, why='REF_D driver')
    s.text(380, Y + 200, 'REF_D = PH2 + %g um high-poly (~%d kOhm) into a %gx%g um MIM (~%d fF):' % (P['rld'], round(P['rld'] * 1.05), P['cwd'], P['cwd'], round(2.05 * P['cwd'] ** 2)))
    s.text(380, Y + 225, '>= 1.1 ns after PH2 is fully on at ff_cold; follows the noc delay at every corner (t_d 4.8 ns at tt)')
    s.write('noc.sch')
    sym('noc.sym', [('REF', 'in'), ('REF_D', 'out'), ('PH1', 'out'), ('PH1B', 'out'), ('PH2', 'out'), ('PH2B', 'out'),
                                   ('PH1E', 'out'), ('PH1EB', 'out'), ('PH2E', 'out'), ('PH2EB', 'out'), ('VDD', 'inout'), ('VSS', 'inout')])

def pfd():
    s = Sch(-600, -850)
    ports = [('ipin', 'REF_D'), ('ipin', 'FB'), ('opin', 'UP'), ('opin', 'UPB'), ('opin', 'DN'), ('opin', 'DNB'), ('iopin', 'VDD'), ('iopin', 'VSS')]
    for i, (k, n) in enumerate(ports):
        s.port(k, -600, -600 + 40 * i, n)
    s.text(-600, -800, 'pfd: tristate phase-frequency detector. Each half arms X while its clock and RST are low; the clock edge then')
    s.text(-600, -775, 'pulls Y low (UP/DN high). With both high, a starved NAND discharges n after 100-140 ps and RST clears both halves.')
    s.text(-600, -750, 'The starving current rises at ss_hot (PMOS-diode bias over xhigh-poly), so the reset pulse stays 345-430 ps over the corners.')
    for h, (ck, o, Y) in enumerate((('REF_D', 'upi', 0), ('FB', 'dni', 900))):
        t = 'u' if h == 0 else 'd'
        x, m1, y, m2, xb = 'x' + t, 'm1' + t, 'y' + t, 'm2' + t, 'xb' + t
        s.dev('pfet', 0, Y - 150, {'G': 'RST', 'S': 'VDD', 'D': m1, 'B': 'VDD'}, {'W': 1, 'L': 0.15})
        s.dev('pfet', 0, Y - 20, {'G': ck, 'S': m1, 'D': x, 'B': 'VDD'}, {'W': 1, 'L': 0.15})
        s.dev('nfet', 0, Y + 130, {'G': 'RST', 'D': x, 'S': 'VSS', 'B': 'VSS'}, {'W': 1, 'L': 0.15})
        s.text(-200, Y - 260, '%s half: %s arms (high) while %s and RST are low; RST clears it' % ('UP' if h == 0 else 'DN', x, ck))
        s.dev('pfet', 300, Y - 150, {'G': x, 'S': 'VDD', 'D': y, 'B': 'VDD'}, {'W': 1, 'L': 0.15})
        s.dev('nfet', 300, Y - 20, {'G': ck, 'D': y, 'S': m2, 'B': 'VSS'}, {'W': 1, 'L': 0.15})
        s.dev('nfet', 300, Y + 130, {'G': x, 'D': m2, 'S': 'VSS', 'B': 'VSS'}, {'W': 1, 'L': 0.15})
        s.text(360, Y - 260, '%s low on the %s edge while armed; high once %s is cleared' % (y, ck, x))
        s.inv(600, Y, y, o, 1, 2, why='%s = not %s' % (o, y))
        s.dev('pfet', 900, Y - 60, {'G': o, 'S': 'VDD', 'D': y, 'B': 'VDD'}, {'W': 0.42, 'L': 1})
        s.dev('nfet', 900, Y + 60, {'G': o, 'D': y, 'S': 'VSS', 'B': 'VSS'}, {'W': 0.42, 'L': 1})
        s.text(960, Y - 10, 'keeper on %s: L = 1 um, weak against the 1 um stacks' % y)
        s.inv(1300, Y, x, xb, 0.42, 0.42)
        s.dev('pfet', 1600, Y - 60, {'G': xb, 'S': 'VDD', 'D': x, 'B': 'VDD'}, {'W': 0.42, 'L': 1})
        s.dev('nfet', 1600, Y + 60, {'G': xb, 'D': x, 'S': 'VSS', 'B': 'VSS'}, {'W': 0.42, 'L': 1})
        s.text(1360, Y + 150, 'keeper on %s: holds it static with a stopped clock' % x)
        s.split(2000, Y, o, 'UP' if h == 0 else 'DN', 'UPB' if h == 0 else 'DNB', 's' + t, '1', '2',
                '%s: inverter %s/%s vs always-on TG 0.42/0.84 (crossings within 5 ps), drivers 1/2 um into the pump switch gates' % ('UP/UPB' if h == 0 else 'DN/DNB', g(P['spn']), g(P['spp'])))
    Y = 1900
    s.dev('pfet', 0, Y - 150, {'G': 'upi', 'S': 'VDD', 'D': 'n', 'B': 'VDD'}, {'W': 1, 'L': 0.15})
    s.dev('pfet', 200, Y - 150, {'G': 'dni', 'S': 'VDD', 'D': 'n', 'B': 'VDD'}, {'W': 1, 'L': 0.15})
    s.dev('nfet', 0, Y, {'G': 'upi', 'D': 'n', 'S': 's1', 'B': 'VSS'}, {'W': 2, 'L': 0.15})
    s.dev('nfet', 0, Y + 150, {'G': 'dni', 'D': 's1', 'S': 's2', 'B': 'VSS'}, {'W': 2, 'L': 0.15})
    s.dev('nfet', 0, Y + 300, {'G': 'vb', 'D': 's2', 'S': 'VSS', 'B': 'VSS'}, {'W': g(P['wst']), 'L': 0.5})
    s.dev('mim', 300, Y + 50, {'c0': 'n', 'c1': 'VSS'}, {'W': g(P['cnw']), 'L': g(P['cnw'])})
    s.text(-250, Y - 290, 'reset delay: NAND(upi, dni) whose pull-down is starved by a %g/0.5 um NMOS at vb;' % P['wst'])
    s.text(-250, Y - 265, 'n carries a %gx%g um MIM (~%d fF) and its devices: 100-140 ps to the RST inverter threshold' % (P['cnw'], P['cnw'], round(2.05 * P['cnw'] ** 2)))
    s.text(60, Y + 380, 'starver: vb sits near the zero-TC gate bias; vb rises at ss_hot, so its current is larger there')
    s.inv(600, Y, 'n', 'RST', 1, 2, why='RST to the four reset gates')
    s.dev('pfet', 1000, Y, {'G': 'vb', 'S': 'VDD', 'D': 'vb', 'B': 'VDD'}, {'W': g(P['wd']), 'L': 0.5})
    s.dev('res', 1020, Y + 200, {'P': 'vb', 'M': 'VSS', 'B': 'VSS'}, {'L': g(P['rb']), 'model': 'res_xhigh_po_0p35'})
    s.dev('mim', 1300, Y + 100, {'c0': 'vb', 'c1': 'VSS'}, {'W': 15, 'L': 15})
    s.text(1060, Y - 120, 'bias: PMOS diode %g/0.5 over %g um xhigh-poly (~1.5 MOhm, ~0.6 uA): vb ~0.87 V at tt,' % (P['wd'], P['rb']))
    s.text(1060, Y - 95, '0.95 V at ss_hot (Vsg falls when hot), 0.83 V at ff_cold; 15x15 um MIM (~460 fF) holds vb against n kicks')
    s.write('pfd.sch')
    sym('pfd.sym', [('REF_D', 'in'), ('FB', 'in'), ('UP', 'out'), ('UPB', 'out'), ('DN', 'out'), ('DNB', 'out'), ('VDD', 'inout'), ('VSS', 'inout')])

noc(); pfd()
