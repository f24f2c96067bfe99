#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_steps.py  model against transistors after REF steps
# ------------------------------------------------------------------------------
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_steps.py STEPS_RUN_FOLDER OUT.png TITLE")
    run, out, title = sys.argv[1:]
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for ax, kind, name in zip(axes, ("phase_step", "frequency_step"),
                              ("1 ns phase step", "+0.5 % frequency step")):
        path = os.path.join(run, f"{kind}.txt")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 3 or len(data) < 2:
            sys.exit(f"{path}: not three columns of REF edges")
        ax.plot(data[:, 0], data[:, 1] * 1e12, "o", ms=3, label="transistors")
        ax.plot(data[:, 0], data[:, 2] * 1e12, "-", lw=1.2, label="model")
        ax.set_xlabel("REF edge after the step")
        ax.set_ylabel("phase error less the offset (ps)")
        ax.set_title(name, fontsize=9)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
