#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_phase_noise.py  model phase noise at the output, by source
# ------------------------------------------------------------------------------
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import pll  # noqa: E402

RUN = "build/signoff/pll.sim.model/spec/model/tt_n_32.0"
PNG = "doc/plots/phase_noise_tt.png"
LABELS = {"total": "total", "ring": "ring devices (ISF)", "control": "VCTRL to tail current",
          "bias": "IB_RING line", "vbp": "VBP line", "sc": "SC resistor", "supply": "supply, assumed",
          "pump": "pump", "reference": "reference, assumed", "divider_pfd": "divider and detector"}


def read(path):
    with open(path) as f:
        lines = f.read().splitlines()
    title = lines[0].lstrip("# ")
    names = lines[1].lstrip("# ").split()
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != len(names) or names[:2] != ["f_hz", "total"]:
        sys.exit(f"{path} is not a phase-noise table of the model bench")
    return title, names, data


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else RUN
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    label = sys.argv[3] if len(sys.argv) > 3 else ""
    title, names, data = read(os.path.join(run, "phase_noise.txt"))
    f_hz = data[:, 0]

    # the ring's devices as one line
    ring = [k for k, name in enumerate(names) if name.startswith("ring_")]
    if ring:
        keep = [k for k in range(len(names)) if k not in ring]
        data = np.column_stack([data[:, keep], data[:, ring].sum(axis=1)])
        names = [names[k] for k in keep] + ["ring"]
    n = int(title.split("N ")[1].split(":")[0])
    f_out = n * pll.F_REF

    # dBc/Hz from the one-sided phase PSD
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for k, name in enumerate(names[1:], 1):
        jitter = pll.rms_jitter(f_hz, data[:, k], f_out) * 1e12
        style = {"color": "k", "lw": 2.0} if name == "total" else {"lw": 1.0}
        ax.semilogx(f_hz, 10 * np.log10(data[:, k] / 2),
                    label=f"{LABELS.get(name, name)}  {jitter:.1f} ps", **style)
    ax.set_xlim(pll.F_LOW, pll.F_HIGH)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    where = title.split(":")[0].replace("model estimate, ", "")
    ax.set_title(f"Model estimate on sensitivities simulated at transistor level: {where}, "
                 f"{f_out / 1e6:.0f} MHz" + (f"\n{label}" if label else ""),
                 fontsize=9)
    ax.grid(True, which="both", color="0.9")
    ax.legend(fontsize=8, title="rms jitter, 10 kHz-12.5 MHz", title_fontsize=8)
    low = math.floor(np.min(10 * np.log10(data[:, 1] / 2)) / 10) * 10 - 30
    ax.set_ylim(low, None)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png} from {run}")


if __name__ == "__main__":
    main()
