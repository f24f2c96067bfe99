# ------------------------------------------------------------------------------
# plot_lock_behav.py  plot of the behavioural loop lock
# ------------------------------------------------------------------------------
"""Lock transient of the behavioural loop: VCTRL and phase error at each REF edge.

Runs benches/loop_behav.sp with ngspice in a temporary folder (or reads an edges file given as
the first argument) and writes doc/plots/lock_behav.png.
"""
import os
import subprocess
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def edges():
    if len(sys.argv) > 1:
        return np.loadtxt(sys.argv[1]), {}
    with tempfile.TemporaryDirectory() as tmp:
        out = subprocess.run(["ngspice", "-b", os.path.join(ROOT, "benches", "loop_behav.sp")],
                             cwd=tmp, capture_output=True, text=True, check=True).stdout
        figs = {}
        for line in out.splitlines():
            parts = line.split(" = ")
            if len(parts) == 2:
                try:
                    figs[parts[0].strip()] = float(parts[1])
                except ValueError:
                    pass
        return np.loadtxt(os.path.join(tmp, "loop_behav_edges.txt")), figs


def main():
    d, figs = edges()
    t_us, err_ps, vctrl = d[:, 0] * 1e6, d[:, 1] * 1e12, d[:, 2]
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    a1.plot(t_us, vctrl, ".-", ms=2, lw=0.8)
    a1.set_ylabel("VCTRL at REF edge (V)")
    a1.axvline(0.2, color="grey", ls=":", lw=0.8)
    a1.text(0.25, 0.5, "VC_FORCE off at 0.2 us", transform=a1.transAxes, fontsize=8, color="grey")
    a2.plot(t_us, err_ps, ".-", ms=2, lw=0.8)
    a2.set_yscale("symlog", linthresh=10)
    ticks = [-1000, -100, -10, 0, 10, 100, 1000]
    a2.set_yticks(ticks)
    a2.set_yticklabels([str(v) for v in ticks])
    a2.axhspan(-50, 50, color="green", alpha=0.15, lw=0)
    a2.set_ylabel("t(FB) - t(REF_D) (ps)")
    a2.set_xlabel("time (us)")
    if figs.get("locked") == 1:
        a2.axvline(figs["lock_us"], color="k", ls="--", lw=0.8)
        a2.text(figs["lock_us"], 2e3, " lock (32 edges < 50 ps)", fontsize=8)
    fig.suptitle("Behavioural loop, N = 32, from VC_MID (tt, ideal blocks)", fontsize=10)
    fig.tight_layout()
    out = os.path.join(ROOT, "doc", "plots", "lock_behav.png")
    fig.savefig(out, dpi=100)
    print("wrote", out)


if __name__ == "__main__":
    main()
