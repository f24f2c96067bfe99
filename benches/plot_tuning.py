#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py  plot of the tuning curves
# ------------------------------------------------------------------------------
"""Tuning curves of the ring, f against VCTRL for every band, from an osc run's raw numbers.

    python3 benches/plot_tuning.py [RUN_DIR [PNG [LABEL]]]

RUN_DIR defaults to the tt run of `signoff sim signoff/pll.toml osc --corner tt`, PNG to
doc/plots/tuning_tt.png; LABEL (the corner and the netlist) goes into the title.
"""
import os
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt

LEVELS = [0.55, 0.60, 0.85, 1.10, 1.15]


def read(path):
    f = {}
    cycles = None
    with open(path) as fh:
        for line in fh:
            w = line.split()
            if len(w) >= 3 and w[:2] == ['#', 'cycles']:
                cycles = int(float(w[2]))
            if not w or w[0] in ('#', 'trip', 'dib', 'dvdd'):
                continue
            if cycles is None:
                sys.exit(f'no "# cycles" line ahead of the rows in {path}')
            b, k = int(float(w[0])), int(float(w[1]))
            t1, tn = float(w[3]), float(w[5])
            f.setdefault(b, {})[k] = cycles * 1e-6 / (tn - t1)
    return f


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else 'build/signoff/pll.sim.osc/spec/osc/tt'
    png = sys.argv[2] if len(sys.argv) > 2 else 'doc/plots/tuning_tt.png'
    label = sys.argv[3] if len(sys.argv) > 3 else 'tt'
    f = read(os.path.join(run, 'osc_raw.txt'))
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    ax.axhspan(600, 800, color='0.9', zorder=0, label='600-800 MHz')
    for x in (0.60, 1.10):
        ax.axvline(x, color='0.6', ls=':', lw=0.8)
    cmap = plt.get_cmap('viridis')
    for b in sorted(f):
        ks = sorted(f[b])
        ax.plot([LEVELS[k] for k in ks], [f[b][k] for k in ks], '.-', lw=1, ms=4,
                color=cmap(b / 15.0))
        ax.annotate('%d' % b, (LEVELS[ks[-1]], f[b][ks[-1]]), xytext=(3, -2),
                    textcoords='offset points', fontsize=6)
    ax.set_xlabel('VCTRL (V)')
    ax.set_ylabel('f (MHz)')
    ax.set_xlim(0.53, 1.2)
    ax.set_title(f'Ring tuning by band (BAND 0 fastest), {label}\ndotted: monitor trips',
                 fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(loc='upper right', fontsize=7)
    fig.tight_layout()
    os.makedirs(os.path.dirname(png) or '.', exist_ok=True)
    fig.savefig(png)
    return 0


if __name__ == '__main__':
    sys.exit(main())
