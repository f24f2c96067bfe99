"""Writer shared by the pump leaves (cp, sc_filter): one call a device or standard cell; its pins are
labelled with their nets and its note is written beside it."""
import xsch

SYM = {
    'nfet_01v8': ('sky130_fd_pr/nfet_01v8.sym', 'nfet'),
    'nfet_01v8_lvt': ('sky130_fd_pr/nfet_01v8_lvt.sym', 'nfet'),
    'pfet_01v8': ('sky130_fd_pr/pfet_01v8.sym', 'pfet'),
    'pfet_01v8_lvt': ('sky130_fd_pr/pfet_01v8_lvt.sym', 'pfet'),
    'cap_mim_m3_1': ('sky130_fd_pr/cap_mim_m3_1.sym', 'mim'),
    'a21o_1': ('sky130_stdcells/a21o_1.sym', 'gate21'),
    'o21a_1': ('sky130_stdcells/o21a_1.sym', 'gate21'),
    'inv_1': ('sky130_stdcells/inv_1.sym', 'inv'),
}


class Sch:
    def __init__(self, script, bx, by):
        self.lines = xsch.SCH_HEAD + [xsch.banner(script, bx, by)]
        self.nl = 0

    def lab(self, x, y, net, left):
        self.nl += 1
        self.lines.append(xsch.lab_pin(x, y, net, self.nl, left))

    def text(self, x, y, s, size=0.2):
        self.lines.append(xsch.text(s, x, y, '%g' % size))

    def dev(self, name, model, x, y, pins, note=None, **p):
        sym, kind = SYM[model]
        if kind in ('nfet', 'pfet'):
            attr = xsch.mos_attr(name, p['L'], p['W'], p.get('m', 1), model)
        elif kind == 'mim':
            attr = xsch.mim_attr(name, p['W'], p['L'], p.get('MF', 1))
        else:
            attr = 'name=%s %s' % (name, xsch.STDCELL)
        self.lines.append('C {%s} %g %g 0 0 {%s}' % (sym, x, y, attr))
        for pin, net in pins.items():
            dx, dy = xsch.PINS[kind][pin]
            self.lab(x + dx, y + dy, net, dx < 0)
        if note:
            self.text(x + 110, y - 40 if kind != 'mim' else y - 20, note)

    def port(self, kind, x, y, net):
        self.nl += 1
        self.lines.append(xsch.port(kind, x, y, self.nl, net))

    def write(self, name):
        xsch.write(name, '\n'.join(self.lines) + '\n')


def sym(script, name, ports, title_w=200, right=()):
    """Symbol: ports [(name, dir)] in .subckt order; in/inout on the left, out (and right) on the right."""
    n_left = sum(1 for p, d in ports if d != 'out' and p not in right)
    n_right = len(ports) - n_left
    h = max(n_left, n_right) * 20
    w = title_w
    L = xsch.SYM_HEAD + [
         'L 4 -%d -20 %d -20 {}' % (w // 2, w // 2), 'L 4 -%d %d %d %d {}' % (w // 2, h, w // 2, h),
         'L 4 -%d -20 -%d %d {}' % (w // 2, w // 2, h), 'L 4 %d -20 %d %d {}' % (w // 2, w // 2, h)]
    yl = yr = 0
    for p, d in ports:
        if d == 'out' or p in right:
            x, y = w // 2, yr; yr += 20
        else:
            x, y = -w // 2, yl; yl += 20
        L.append('B 5 %g %g %g %g {name=%s dir=%s}' % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, p, d))
        if x < 0:
            L.append('T {%s} %g %g 0 0 0.15 0.15 {}' % (p, x + 5, y - 6))
        else:
            L.append('T {%s} %g %g 0 1 0.15 0.15 {}' % (p, x - 5, y - 6))
    L.append('T {@symname} -30 %d 0 0 0.2 0.2 {}' % (h + 5))
    L.append('T {@name} -30 -45 0 0 0.2 0.2 {}')
    L.append(xsch.sym_banner(script, -w // 2, h + 30))
    xsch.write(name, '\n'.join(L) + '\n')
