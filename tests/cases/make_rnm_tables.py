#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_rnm_tables.py  corner tables for the real-number models
# ------------------------------------------------------------------------------
"""Writes rnm_tt.txt, rnm_ss_hot.txt and rnm_ff_cold.txt beside this script.

The project has no stored per-band sweep, so each corner's sixteen bands are fitted to four
figures that the project's runs printed: the lowest and highest band frequency between the
monitor's trip points, and one band's frequency and gain at VC_MID. The fit takes the relative
tuning slope of that band for every band, f(b, V) = F0 (1 - s (V - 0.85)) / (1 + a b)^p, and
solves F0, a and p from the three frequencies.
"""
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
LEVELS = [0.55, 0.60, 0.85, 1.10, 1.15]

# ------------------------------------------------------------------------------
# figures of the project's runs
# ------------------------------------------------------------------------------
OSC = "bench osc, signoff sim (review table, row S4)"
LOCK = "bench lock, CI run of commit 644b0ed (review table, R10 runtime table)"
RING = "bench osc (review table, row R8)"
NOC = "bench noc (Blocks, ports and conventions: noc row)"
CORNERS = {
    "tt":      dict(vdd=1.80, fmax=1082.8, fmin=399.7, lock_band=3, lock_f=808.9, kvco=-280.9,
                    dfdib=23.0, pole_khz=53.8, t_d=4.8),
    "ss_hot":  dict(vdd=1.71, fmax=994.1, fmin=356.1, lock_band=2, lock_f=796.4, kvco=-212.5,
                    dfdib=20.4, pole_khz=47.3, t_d=6.3),
    "ff_cold": dict(vdd=1.89, fmax=1303.4, fmin=507.1, lock_band=7, lock_f=793.4, kvco=-324.9,
                    dfdib=21.8, pole_khz=62.7, t_d=3.6),
}
COMMON = [
    ("c1_pf",        20.0,   "design point (architecture, Design point)"),
    ("c2_pf",        1.0,    "design point (architecture, Design point)"),
    ("csc_pf",       1.0,    "design point; C1 + C2 + Csc = 22.0 pF at tt, bench cp"),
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


def main():
    for name, c in CORNERS.items():
        f0, slope, a, p = fit(c)
        rows = []
        for b in range(16):
            rows.append([f0 * (1 - slope * (v - 0.85)) / (1 + a * b) ** p for v in LEVELS])
        tau_us = 1e3 / (2 * math.pi * c["pole_khz"])
        path = os.path.join(HERE, f"rnm_{name}.txt")
        with open(path, "w") as out:
            out.write(f"# rnm_{name}.txt  corner table of the real-number models\n")
            out.write("# written by make_rnm_tables.py; each figure names its source\n")
            out.write(f"corner_vdd {c['vdd']:.3f}  # corner definition\n")
            out.write(f"t_d_ns {c['t_d']:.2f}  # REF to REF_D, {NOC}\n")
            out.write(f"t_phase_ns {c['t_d'] - 1.6:.2f}  # REF edge to phase on, REF_D is PH2 + 1.6 ns, {NOC}\n")
            out.write(f"dfdib_mhz_per_ua {c['dfdib']:.2f}  # {RING}\n")
            out.write(f"tail_tau_us {tau_us:.3f}  # IB_RING filter pole {c['pole_khz']} kHz, {RING}\n")
            for key, value, source in COMMON:
                out.write(f"{key} {value:.4f}  # {source}\n")
            out.write(f"# bands fitted to fmax {c['fmax']} and fmin {c['fmin']} MHz ({OSC}), band "
                      f"{c['lock_band']} at {c['lock_f']} MHz and {c['kvco']} MHz/V ({LOCK})\n")
            out.write(f"# fit: F0 {f0:.2f} MHz, slope {slope:.4f} /V, a {a:.5f}, p {p:.4f}\n")
            out.write("# band, MHz at VCTRL " + " ".join(f"{v:.2f}" for v in LEVELS) + " V\n")
            for b, row in enumerate(rows):
                out.write(f"band {b:2d} " + " ".join(f"{x:8.2f}" for x in row) + "\n")
        steps = max(rows[b][2] / rows[b + 1][2] - 1 for b in range(15))
        print(f"{name}: a {a:.5f} p {p:.4f} largest band step {100 * steps:.2f} %")


if __name__ == "__main__":
    main()
