#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py  lock bench's two runs as one figure
# ------------------------------------------------------------------------------
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
sys.path.insert(0, HERE)
from loop_runs import SETTLE_SAVED, T_CLOSE  # noqa: E402
from sim import read_raw  # noqa: E402


def settling_data(run):
    """The settling run's vectors: a batch run's raw file, or the pipe-mode run's
    wrdata table (time and value for each vector in turn)."""
    raw = os.path.join(run, "settling.raw")
    if os.path.exists(raw):
        return read_raw(raw, SETTLE_SAVED)
    table = np.loadtxt(os.path.join(run, "settling.txt"), ndmin=2)
    if table.shape[1] != 2 * len(SETTLE_SAVED):
        sys.exit(f"settling.txt in {run} has {table.shape[1]} columns, not {2 * len(SETTLE_SAVED)}")
    data = {name: table[:, 2 * k + 1] for k, name in enumerate(SETTLE_SAVED)}
    data["time"] = table[:, 0]
    return data


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUT.png TITLE")
    run, out, title = sys.argv[1:]
    settle = np.loadtxt(os.path.join(run, "settling_error.txt"), ndmin=2)
    tran = np.loadtxt(os.path.join(run, "transistor_error.txt"), ndmin=2)
    data = settling_data(run)
    t = (data["time"] - T_CLOSE) * 1e6
    step = max(1, len(t) // 20000)

    fig, (volts, error, zoom) = plt.subplots(3, 1, figsize=(6.4, 6.4))
    volts.plot(t[::step], data["v(vctrl)"][::step], lw=0.6, label="VCTRL")
    volts.plot(t[::step], data["v(vc1)"][::step], lw=1.0, label="VC1")
    # LOCKED comes five 64-cycle windows after the close, after a run stopped once settled
    if data["v(locked)"].max() > 0.5:
        volts.plot(t[::step], 0.8 + 0.1 * data["v(locked)"][::step] / data["v(locked)"].max(),
                   lw=0.8, label="LOCKED (RTL, scaled)")
    volts.set_ylabel("V")
    volts.set_xlabel("time after the close (us), settling run")
    volts.legend(loc="best", fontsize=7)
    volts.grid(alpha=0.3)

    error.plot((settle[:, 0] - T_CLOSE) * 1e6, settle[:, 1] * 1e12, ".", ms=2)
    error.set_ylim(-500, 500)
    error.set_ylabel("FB - REF_D (ps),\nclipped")
    error.set_xlabel("time after the close (us), settling run")
    error.grid(alpha=0.3)

    zoom.plot(np.arange(len(tran)), tran[:, 1] * 1e12, "o-", ms=3)
    zoom.set_ylabel("FB - REF_D (ps)")
    zoom.set_xlabel("REF cycle, transistor run")
    zoom.grid(alpha=0.3)

    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
