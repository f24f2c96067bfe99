"""Writer shared by the phase-buffer leaves (conv, pbuf_drv): a leaf from a compact device list
(kind, name, sizes, pin nets, x, y, note); notes are wrapped and written under their device."""
import textwrap
import xsch

SYM = {'nfet': 'sky130_fd_pr/nfet_01v8.sym', 'pfet': 'sky130_fd_pr/pfet_01v8.sym', 'pfet_lvt': 'sky130_fd_pr/pfet_01v8_lvt.sym',
       'res': 'sky130_fd_pr/res_xhigh_po_0p35.sym', 'capa': 'devices/capa.sym'}


def sch(script, devs, ports, notes=(), banner=(-400, -1200)):
    out = xsch.SCH_HEAD + [xsch.banner(script, *banner)]
    li = 0
    for i, (kind, name, attrs, nets, x, y, note) in enumerate(devs):
        if kind == 'nfet':
            a = xsch.mos_attr(name, attrs['L'], attrs['W'], attrs.get('mult', 1), attrs.get('model', 'nfet_01v8'), attrs.get('nf', 1))
        elif kind == 'pfet':
            a = xsch.mos_attr(name, attrs['L'], attrs['W'], attrs.get('mult', 1), attrs.get('model', 'pfet_01v8'), attrs.get('nf', 1))
        elif kind == 'res':
            a = xsch.res_attr(name, attrs['L'], attrs.get('model', 'res_xhigh_po_0p35'), attrs.get('mult', 1))
        elif kind == 'capa':
            a = f"name={name} m=1 value={attrs['value']}"
        sym = SYM[kind]
        if kind == 'pfet' and attrs.get('model') == 'pfet_01v8_lvt':
            sym = SYM['pfet_lvt']
        if kind == 'res':
            sym = f"sky130_fd_pr/{attrs.get('model','res_xhigh_po_0p35')}.sym"
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{a}}}")
        for pin, net in nets.items():
            dx, dy = xsch.PINS[kind][pin]
            li += 1
            out.append(xsch.lab_pin(x + dx, y + dy, net, li, dx < 0))
        if note:
            out.append(xsch.text('\n'.join(textwrap.wrap(note, 34)), x - 30, y + 50, 0.15))
    py = -200
    for j, (pname, d) in enumerate(ports):
        out.append(xsch.port(xsch.PORT[d], -400, py + 40 * j, j + 1, pname))
    for k, (t, x, y) in enumerate(notes):
        out.append(xsch.text(t, x, y, 0.2))
    return '\n'.join(out) + '\n'


def sym(script, ports):
    n_l = [p for p in ports if p[1] == 'in']
    n_r = [p for p in ports if p[1] != 'in']
    h = 20 * max(len(n_l), len(n_r)) + 20
    out = xsch.SYM_HEAD + [
           f'L 4 -60 -{h} 60 -{h} {{}}', f'L 4 -60 {h} 60 {h} {{}}',
           f'L 4 -60 -{h} -60 {h} {{}}', f'L 4 60 -{h} 60 {h} {{}}']
    # pins in port order; left for inputs, right for the rest
    yl, yr = -h + 20, -h + 20
    for name, d in ports:
        if d == 'in':
            out.append(f'B 5 -62.5 {yl-2.5} -57.5 {yl+2.5} {{name={name} dir={d}}}')
            out.append(f'T {{{name}}} -55 {yl-6} 0 0 0.15 0.15 {{}}')
            yl += 20
        else:
            out.append(f'B 5 57.5 {yr-2.5} 62.5 {yr+2.5} {{name={name} dir={d}}}')
            out.append(f'T {{{name}}} 55 {yr-6} 0 1 0.15 0.15 {{}}')
            yr += 20
    out.append(f'T {{@symname}} -40 -5 0 0 0.2 0.2 {{}}')
    out.append(f'T {{@name}} -40 -{h+15} 0 0 0.2 0.2 {{}}')
    out.append(xsch.sym_banner(script, -60, h + 10))
    return '\n'.join(out) + '\n'
