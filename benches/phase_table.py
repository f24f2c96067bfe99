#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# phase_table.py  phase spacing and duty by phase, from phases runs
# ------------------------------------------------------------------------------
"""Usage: phase_table.py SAMPLES_FOLDER [NOMINAL_FOLDER]

SAMPLES_FOLDER holds the phases bench's run folders of one corner (one post.log each, as
signoff writes them under build/signoff/pll/spec/phases); NOMINAL_FOLDER, optional, one run
without mismatch. Prints a Markdown table: for each phase, the spacing error of the pair PHk to
PH(k+1) and the duty at the lane input, mean and 3 sigma over the samples, and the nominal run."""
import glob
import os
import re
import sys

import numpy as np


def figures(path):
    values = {}
    with open(path) as log:
        for line in log:
            match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)\s*", line)
            if match:
                values[match.group(1)] = float(match.group(2))
    need = [f"spacing_{k}_ps" for k in range(8)] + [f"duty_{k}_pct" for k in range(8)]
    missing = [name for name in need if name not in values]
    if missing:
        sys.exit(f"{path}: no {', '.join(missing)}")
    return values


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    logs = sorted(glob.glob(os.path.join(sys.argv[1], "*", "post.log")))
    if len(logs) < 2:
        sys.exit(f"{sys.argv[1]}: fewer than two samples")
    runs = [figures(path) for path in logs]
    nominal = figures(glob.glob(os.path.join(sys.argv[2], "**", "post.log"), recursive=True)[0]) \
        if len(sys.argv) == 3 else None
    print(f"| Phase | spacing to next, mean ps | 3σ ps | nominal ps | duty, mean % | 3σ % | nominal % |")
    print("|---|---|---|---|---|---|---|")
    for k in range(8):
        s = np.array([run[f"spacing_{k}_ps"] for run in runs])
        d = np.array([run[f"duty_{k}_pct"] for run in runs])
        ns = f"{nominal[f'spacing_{k}_ps']:+.2f}" if nominal else "-"
        nd = f"{nominal[f'duty_{k}_pct']:.2f}" if nominal else "-"
        print(f"| PH{k} | {s.mean():+.2f} | {3 * s.std(ddof=1):.2f} | {ns} | "
              f"{d.mean():.2f} | {3 * d.std(ddof=1):.2f} | {nd} |")
    print(f"\n{len(runs)} samples.")


if __name__ == "__main__":
    main()
