#!/usr/bin/env python3
"""Plot of the transistor loop's lock transient (doc/plots/lock_tt.png) from a `lock` run.

    python3 model/plot_lock.py build/signoff/pll.sim.lock/spec/lock/tt_n_32 doc/plots/lock_tt.png

Reads loop.txt (the saved vectors) and phase_error.txt (time and phase error at each REF_D edge)
that model/run.py leaves in the run folder; draws VCTRL and VC1 against time, and the phase error.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    run, out = sys.argv[1], sys.argv[2]
    data = np.loadtxt(os.path.join(run, "loop.txt"))
    err = np.loadtxt(os.path.join(run, "phase_error.txt"), ndmin=2)
    t = data[:, 0] * 1e6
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
    b.set_ylim(-500, 500)
    b.set_ylabel("FB - REF_D (ps)")
    b.set_xlabel("time (us)")
    b.grid(alpha=0.3)
    fig.suptitle("Transistor loop at tt, N = 32, from VC_MID (bench lock)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
