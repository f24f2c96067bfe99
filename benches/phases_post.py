#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# phases_post.py  figures of the phases bench
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from sim import figure, note, read_raw  # noqa: E402

MIN_CYCLES = 16
LANES      = [f"v(xl{k}.t4)" for k in range(8)]
RING       = [f"v(xvco.o{k}{side})" for k in range(4) for side in "pn"]


def crossings(t, v, level, rising=True):
    """Times where v crosses level, rising or falling, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("time and waveform differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a NaN or an infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise")
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cycle_period(rise):
    """Mean period of one phase; an extra or a missing edge fails."""
    rise = np.asarray(rise)
    if len(rise) < MIN_CYCLES + 1:
        raise ValueError(f"{len(rise)} rising edges, fewer than {MIN_CYCLES + 1}")
    mean = (rise[-1] - rise[0]) / (len(rise) - 1)
    if np.any(np.abs(np.diff(rise) - mean) > 0.25 * mean):
        raise ValueError("a cycle differs from the mean period by more than 25 %")
    return float(mean)


def period(rises):
    """Mean period over every phase's rising edges."""
    return float(np.mean([cycle_period(r) for r in rises]))


def spacings(rises):
    """Mean spacing of each adjacent pair (k, k+1 mod 8): each edge of the later phase less
    the last edge of the earlier one before it, over at least MIN_CYCLES edges."""
    if len(rises) != 8:
        raise ValueError(f"{len(rises)} phases, not 8")
    mean = []
    for k in range(8):
        early, late = np.asarray(rises[k]), np.asarray(rises[(k + 1) % 8])
        late = late[late > early[0]] if len(early) else late
        before = np.searchsorted(early, late) - 1
        gaps = late - early[before]
        if len(gaps) < MIN_CYCLES:
            raise ValueError(f"pair {k}: {len(gaps)} spacings, fewer than {MIN_CYCLES}")
        mean.append(float(np.mean(gaps)))
    return np.array(mean)


def spacing_error(rises):
    """Largest |spacing - T/8| of the eight pairs, and that pair's index."""
    errors = spacings(rises) - period(rises) / 8
    worst = int(np.argmax(np.abs(errors)))
    return float(abs(errors[worst])), worst


def duty(rise, fall):
    """Mean high time over mean period of one phase, in %, over whole cycles."""
    rise, fall = np.asarray(rise), np.asarray(fall)
    high = []
    for r0, r1 in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > r0) & (fall < r1)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling edges in the cycle from {r0:.4e} s")
        high.append(inside[0] - r0)
    if len(high) < MIN_CYCLES:
        raise ValueError(f"{len(high)} cycles, fewer than {MIN_CYCLES}")
    return 100.0 * float(np.mean(high)) / cycle_period(rise)


def edges_after(t, v, level, start, rising=True):
    e = crossings(t, v, level, rising)
    return e[e > start]


def read_run(path):
    """VDD and the start of the measured span, from the deck's phases_run.txt."""
    values = {}
    with open(path) as f:
        for line in f:
            words = line.split()
            if len(words) != 2:
                raise ValueError(f"unread line in {path}: {line.strip()!r}")
            values[words[0]] = float(words[1])
    if set(values) != {"vdd", "tmeas"}:
        raise ValueError(f"{path} holds {sorted(values)}, not vdd and tmeas")
    return values["vdd"], values["tmeas"]


def lane_figures(t, waves, vdd, start):
    """Period, worst spacing error and its pair, lowest and highest duty of eight phases, at VDD/2."""
    rises = [edges_after(t, v, vdd / 2, start) for v in waves]
    falls = [edges_after(t, v, vdd / 2, start, rising=False) for v in waves]
    err, worst = spacing_error(rises)
    duties = [duty(r, f) for r, f in zip(rises, falls)]
    return {"period": period(rises), "spacing_err": err, "worst_pair": worst,
            "duty_min": min(duties), "duty_max": max(duties),
            "pair_errors": spacings(rises) - period(rises) / 8, "duties": duties}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd, start = read_run(os.path.join(folder, "phases_run.txt"))
    except (OSError, ValueError) as error:
        sys.exit(f"phases_run.txt: {error}")
    w = read_raw(os.path.join(folder, "phases.raw"), LANES + RING)
    t = w["time"]

    # lane inputs at VDD/2
    lanes = lane_figures(t, [w[name] for name in LANES], vdd, start)
    figure("period_ps", lanes["period"] * 1e12)
    figure("spacing_err_ps", lanes["spacing_err"] * 1e12)
    figure("spacing_worst_pair", lanes["worst_pair"])
    figure("duty_min_pct", lanes["duty_min"])
    figure("duty_max_pct", lanes["duty_max"])
    # phase by phase, for the datasheet: pair k is PHk to PH(k+1), signed
    for k in range(8):
        figure(f"spacing_{k}_ps", lanes["pair_errors"][k] * 1e12)
        figure(f"duty_{k}_pct", lanes["duties"][k])

    # the ring's own differential crossings, PH(k+4) from OkN - OkP
    diff = [w[f"v(xvco.o{k}p)"] - w[f"v(xvco.o{k}n)"] for k in range(4)]
    ring = [edges_after(t, d, 0.0, start) for d in diff] + [edges_after(t, -d, 0.0, start) for d in diff]
    ring_err, ring_worst = spacing_error(ring)
    figure("ring_spacing_err_ps", ring_err * 1e12)
    note(f"pair {lanes['worst_pair']} worst at the lanes, pair {ring_worst} at the ring; "
         f"pair k is PHk to PH(k+1)")


if __name__ == "__main__":
    main()
