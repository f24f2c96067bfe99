#!/usr/bin/env python3
"""Plot of the transistor loop's lock transient (doc/plots/lock_tt.png) from a `lock` run.

    python3 model/plot_lock.py RUN_FOLDER OUT.png [VDD] [TITLE]

Reads loop.txt (the saved vectors, as model/run.py last wrote them in the run folder), finds the
REF_D and FB edges, and draws VCTRL and VC1 against time, and the phase error at each REF_D edge.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def rising(t, v, level):
    above = v > level
    i = np.nonzero(~above[:-1] & above[1:])[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def main():
    run, out = sys.argv[1], sys.argv[2]
    data = np.loadtxt(os.path.join(run, "loop.txt"))
    t = data[:, 0] * 1e6
    vdd = float(sys.argv[3]) if len(sys.argv) > 3 else 1.8
    tr = rising(data[:, 0], data[:, 1], vdd / 2)
    tf = rising(data[:, 0], data[:, 3], vdd / 2)
    tr = tr[tr < data[-1, 0] - 20e-9]
    err = np.array([(x, tf[np.argmin(np.abs(tf - x))] - x) for x in tr])
    step = max(1, len(t) // 20000)
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    a.plot(t[::step], data[::step, 5], lw=0.6, label="VCTRL")
    a.plot(t[::step], data[::step, 7], lw=1.0, label="VC1")
    a.set_ylabel("V")
    a.legend(loc="best", fontsize=8)
    a.grid(alpha=0.3)
    b.plot(err[:, 0] * 1e6, err[:, 1] * 1e12, ".", ms=2)
    b.axhline(50, color="r", lw=0.5)
    b.axhline(-50, color="r", lw=0.5)
    b.set_ylim(-2500, 1500)
    b.set_ylabel("FB - REF_D (ps)")
    b.set_xlabel("time (us)")
    b.grid(alpha=0.3)
    title = sys.argv[4] if len(sys.argv) > 4 else "Transistor loop, N = 32, from VC_MID (bench lock)"
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
