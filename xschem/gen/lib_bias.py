"""Writer shared by the bias leaves (bias_cgm, vc_mon, vc_ref): one call a device; its pins are
labelled with their nets and its note is written beside it."""
import xsch

KIND = {'nfet_01v8': 'nfet', 'pfet_01v8': 'pfet', 'pfet_01v8_lvt': 'pfet',
        'res_high_po_1p41': 'res', 'res_xhigh_po_0p35': 'res', 'cap_mim_m3_1': 'mim'}


class Sch:
    def __init__(s, script, bx, by):
        s.lines = [xsch.banner(script, bx, by)]; s.nl = 0

    def lab(s, x, y, net, left):
        s.nl += 1
        s.lines.append(xsch.lab_pin(x, y, net, s.nl, left))

    def dev(s, model, name, x, y, pins, note=None, **p):
        kind = KIND[model]
        if kind in ('nfet', 'pfet'):
            attr = xsch.mos_attr(name, p['L'], p['W'], p.get('mult', 1), model)
        elif kind == 'res':
            attr = xsch.res_attr(name, p['L'], model)
        else:
            attr = xsch.mim_attr(name, p['W'], p['L'], p.get('MF', 1))
        s.lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {%s}" % (model, x, y, attr))
        for pin, net in pins.items():
            dx, dy = xsch.PINS[kind][pin]
            s.lab(x + dx, y + dy, net, dx < 0)
        if note:
            s.lines.append(xsch.text(note, x + 70, y - 25, 0.2))

    def port(s, kind, x, y, net, i):
        s.lines.append(xsch.port(kind, x, y, i, net))

    def text(s, t, x, y, size=0.3):
        s.lines.append(xsch.text(t, x, y, '%.1f' % size))

    def ports(s, ports, x, y):
        for i, (nm, d) in enumerate(ports):
            s.port(xsch.PORT[d], x, y + 40 * i, nm, i + 1)

    def out(s):
        return '\n'.join(xsch.SCH_HEAD + s.lines) + '\n'


def sym(script, ports):
    """Symbol: ports [(name, dir)] in .subckt order; inputs on the left, the rest on the right."""
    n = len(ports); h = 20 * n + 20
    L = xsch.SYM_HEAD + [
         "L 4 -80 %d 80 %d {}" % (-h // 2, -h // 2), "L 4 -80 %d 80 %d {}" % (h // 2, h // 2),
         "L 4 -80 %d -80 %d {}" % (-h // 2, h // 2), "L 4 80 %d 80 %d {}" % (-h // 2, h // 2)]
    for i, (nm, d) in enumerate(ports):
        y = -h // 2 + 20 + 20 * i
        x = -80 if d == 'in' else 80
        L.append("B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, nm, d))
        L.append("T {%s} %d %d 0 %d 0.2 0.2 {}" % (nm, x + (5 if d == 'in' else -5), y - 6, 0 if d == 'in' else 1))
    L.append("T {@symname} -30 %d 0 0 0.2 0.2 {}" % (h // 2 + 5))
    L.append("T {@name} -30 %d 0 0 0.2 0.2 {}" % (-h // 2 - 25))
    L.append(xsch.sym_banner(script, -80, h // 2 + 30))
    return "\n".join(L) + "\n"


def write(script, name, s, ports):
    xsch.write(name + '.sch', s.out())
    xsch.write(name + '.sym', sym(script, ports))
