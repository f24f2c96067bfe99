#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_rnm_tables.py  corner tables for the real-number models
# ------------------------------------------------------------------------------
"""Writes rnm_tt.txt, rnm_ss_hot.txt and rnm_ff_cold.txt beside this script.

The project has no stored per-band sweep, so each corner's sixteen bands are fitted to four
figures that the project's runs printed: the lowest and highest band frequency between the
monitor's trip points, and one band's frequency and gain at VC_MID. The fit takes the relative
tuning slope of that band for every band, f(b, V) = F0 (1 - s (V - 0.85)) / (1 + a b)^p, and
solves F0, a and p from the three frequencies. The filter's capacitors and the pump pulse's
timing are the model bench's at each corner; tt's are those the trim's count target is
computed from (trim_tt.txt, read through model/pll.py). The model bench writes a table of its
own run with fit_bands and write_table (benches/logic_trim.py).
"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "model"))
import pll  # noqa: E402

LEVELS = [0.55, 0.60, 0.85, 1.10, 1.15]

# ------------------------------------------------------------------------------
# figures of the project's runs
# ------------------------------------------------------------------------------
OSC = "bench osc, signoff sim (review table, row S4)"
LOCK = "bench lock, CI run of commit 644b0ed (review table, R10 runtime table)"
RING = "bench osc (review table, row R8)"
TT_POINT, TT_RUN = pll.tt_point()
MODEL = "bench model, {}, N = 32, schematic, commit d3ed56e"
CORNERS = {
    "tt":      dict(vdd=1.80, fmax=1082.8, fmin=399.7, lock_band=3, lock_f=808.9, kvco=-280.9,
                    dfdib=23.0, pole_khz=53.8, c1=TT_POINT["c1"] * 1e12, c2=TT_POINT["c2"] * 1e12,
                    csc=TT_POINT["csc"] * 1e12, t_d=TT_POINT["t_d"] * 1e9,
                    t_phase=TT_POINT["t_ph1"] * 1e9, timing=f"{TT_RUN} (trim_tt.txt)"),
    "ss_hot":  dict(vdd=1.71, fmax=994.1, fmin=356.1, lock_band=2, lock_f=796.4, kvco=-212.5,
                    dfdib=20.4, pole_khz=47.3, c1=22.4611, c2=1.23107, csc=1.14441, t_d=6.96423,
                    t_phase=4.3031, timing=MODEL.format("ss_hot")),
    "ff_cold": dict(vdd=1.89, fmax=1303.4, fmin=507.1, lock_band=7, lock_f=793.4, kvco=-324.9,
                    dfdib=21.8, pole_khz=62.7, c1=17.705, c2=1.00862, csc=0.89831, t_d=4.00892,
                    t_phase=2.4123, timing=MODEL.format("ff_cold")),
}
COMMON = [
    ("icp_unit_ua",  0.25,   "pump DAC unit at IB_CP = 10 uA (Blocks, cp row)"),
    ("ib_ring_ua",   20.0,   "IB_RING nominal (Blocks, bias_cgm row)"),
    ("bias_start_us", 1.0,   "assumed; no start-up time is printed by a bench"),
    ("mon_low_on",   0.600,  "VC_LOW trip falling, at 1.8 V, bench bias (review table, R5)"),
    ("mon_low_off",  0.622,  "VC_LOW release rising, at 1.8 V, bench bias"),
    ("mon_high_on",  1.102,  "VC_HIGH trip rising, at 1.8 V, bench bias"),
    ("mon_high_off", 1.079,  "VC_HIGH release falling, at 1.8 V, bench bias"),
    ("vc_lo",        0.55,   "window low end at 1.8 V (architecture, Design point)"),
    ("vc_mid",       0.85,   "VC_MID at 1.8 V, vc_ref (Blocks, vc_ref row)"),
    ("vc_hi",        1.15,   "window high end at 1.8 V (architecture, Design point)"),
    ("div_fmax_mhz", 1800.0, "div678 counted right with a 450 MHz clock, bench div at every corner"),
]


def fit(c):
    slope = abs(c["kvco"]) / c["lock_f"]
    f0 = c["fmax"] / (1 + 0.25 * slope)
    r15 = math.log(f0 * (1 - 0.25 * slope) / c["fmin"])
    rl = math.log(f0 / c["lock_f"])
    lb = c["lock_band"]
    lo, hi = 1e-6, 10.0
    for _ in range(200):
        a = 0.5 * (lo + hi)
        if math.log(1 + 15 * a) / math.log(1 + lb * a) > r15 / rl:
            lo = a
        else:
            hi = a
    p = rl / math.log(1 + lb * a)
    return f0, slope, a, p


def fit_bands(freqs, a, p):
    """F0 and a of F0 / (1 + a b)^p through the fastest and slowest band of freqs (band:
    MHz, all at one VCTRL), p held; a single band keeps the a given."""
    fast, slow = min(freqs), max(freqs)
    if slow > fast:
        ratio = math.log(freqs[fast] / freqs[slow])
        span = lambda x: p * math.log((1 + x * slow) / (1 + x * fast))
        lo, hi = 1e-6, 10.0
        if not span(lo) < ratio < span(hi):
            raise ValueError(f"bands {fast} and {slow} at {freqs[fast]:.2f} and "
                             f"{freqs[slow]:.2f} MHz fit no a with p {p:.4f}")
        for _ in range(200):
            a = 0.5 * (lo + hi)
            if span(a) < ratio:
                lo = a
            else:
                hi = a
    return freqs[fast] * (1 + a * fast) ** p, a


def write_table(path, heading, entries, notes, rows):
    """A table as rnm_pkg reads it: entries (key, value, decimals, source), then notes and
    the bands' rows of MHz at LEVELS, one a band."""
    with open(path, "w") as out:
        for line in heading:
            out.write(f"# {line}\n")
        for key, value, decimals, source in entries:
            out.write(f"{key} {value:.{decimals}f}  # {source}\n")
        for line in notes:
            out.write(f"# {line}\n")
        out.write("# band, MHz at VCTRL " + " ".join(f"{v:.2f}" for v in LEVELS) + " V\n")
        for b, row in enumerate(rows):
            out.write(f"band {b:2d} " + " ".join(f"{x:8.2f}" for x in row) + "\n")


def main():
    for name, c in CORNERS.items():
        f0, slope, a, p = fit(c)
        rows = []
        for b in range(16):
            rows.append([f0 * (1 - slope * (v - 0.85)) / (1 + a * b) ** p for v in LEVELS])
        tau_us = 1e3 / (2 * math.pi * c["pole_khz"])
        path = os.path.join(HERE, f"rnm_{name}.txt")
        entries = [("corner_vdd", c["vdd"], 3, "corner definition"),
                   ("t_d_ns", c["t_d"], 3, f"REF rise to UP (noc_tup_ns), {c['timing']}"),
                   ("t_phase_ns", c["t_phase"], 3,
                    f"REF fall to phi1 on (noc_p1on_ns), {c['timing']}"),
                   ("dfdib_mhz_per_ua", c["dfdib"], 2, RING),
                   ("tail_tau_us", tau_us, 3, f"IB_RING filter pole {c['pole_khz']} kHz, {RING}")]
        for key, part, what in (("c1_pf", "c1", "series capacitor on VC1"),
                                ("c2_pf", "c2", "VCTRL to ground in phi2, all loads"),
                                ("csc_pf", "csc", "switched capacitor")):
            entries.append((key, c[part], 4, f"{what} ({key}), {c['timing']}"))
        entries += [(key, value, 4, source) for key, value, source in COMMON]
        notes = [f"bands fitted to fmax {c['fmax']} and fmin {c['fmin']} MHz ({OSC}), band "
                 f"{c['lock_band']} at {c['lock_f']} MHz and {c['kvco']} MHz/V ({LOCK})",
                 f"fit: F0 {f0:.2f} MHz, slope {slope:.4f} /V, a {a:.5f}, p {p:.4f}"]
        write_table(path, [f"rnm_{name}.txt  corner table of the real-number models",
                           "written by make_rnm_tables.py; each figure names its source"],
                    entries, notes, rows)
        steps = max(rows[b][2] / rows[b + 1][2] - 1 for b in range(15))
        print(f"{name}: a {a:.5f} p {p:.4f} largest band step {100 * steps:.2f} %")


if __name__ == "__main__":
    main()
