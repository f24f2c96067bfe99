# ------------------------------------------------------------------------------
# lock_bench.py  lock bench: settling runs, then transistor run
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

import bands
import pll
from blocks import calibrate, measure_release, print_calibration
from loop_runs import (EARLY_FB_S, EARLY_SPAN_S, KICK_OFFSET_S, POWER_SPAN_S, REF_DELAY_S,
                       SETTLE_SAVED, SETTLE_SPAN_S, T_CLOSE, TRAN_SAVED, TRANSISTOR_EDGES,
                       align, cosim_model, settling_deck, settling_figures, settling_result,
                       settling_run_until_settled, shared_pre_run, transistor_deck)
from settle import (OFFSET_BUDGET_S, SETTLE_EDGES, counts_per_period, phase_errors,
                    right_correction, right_sign, settled)
from sim import Sim, beside, env, figure, note, read_raw, rising_edges

# The transistor run's lanes are the steps bench's lumped trunks (own rows lane_delay,
# lane_charge), so the band, fit, settling run and pre-run are the steps bench's own.
LANE = bands.LUMPED_LANE


def early_speed(n, coeff):
    """Ring speed at which FB gains EARLY_FB_S on REF_D every period at VC_MID."""
    return n / ((pll.T - EARLY_FB_S) * float(coeff[0]))


def transistor_run(sim, vdd, n, band, code, start, kvco, pre):
    level = vdd / 2
    timing = align(sim, vdd, n, band, code, start, start["offset"] + KICK_OFFSET_S, pre,
                   lane=LANE)
    t_ref, t_close, first_fb = timing["t_ref"], timing["t_close"], timing["first_fb"]
    t_d, period = timing["t_d"], timing["fb_period"]
    t_stop = first_fb + TRANSISTOR_EDGES * 40e-9 + 10e-9

    cpu0 = Sim.cpu_s
    sim.run("transistor", transistor_deck(vdd, n, band, code, start["vctrl"], start["vc1"],
                                          t_ref, t_close, t_stop, lane=LANE), 4 * 3600,
            raw=True)
    cpu = Sim.cpu_s - cpu0
    data = read_raw(os.path.join(sim.workdir, "transistor.raw"), TRAN_SAVED)
    t = data["time"]
    t_refd, err = phase_errors(rising_edges(t, data["v(xpll.ref_d)"], level),
                               rising_edges(t, data["v(fb)"], level), t_close)
    keep = t_refd < t[-1] - 5e-9
    t_refd, err = t_refd[keep][:TRANSISTOR_EDGES], err[keep][:TRANSISTOR_EDGES]
    if len(err) < TRANSISTOR_EDGES:
        sys.exit(f"transistor run shows {len(err)} of {TRANSISTOR_EDGES} REF_D edges")

    t_fb = rising_edges(t, data["v(fb)"], level)
    t_fb = t_fb[t_fb > t_close]
    counts = counts_per_period(t_fb, rising_edges(t, data["v(xpll.divclk)"], level))
    vctrl = data["v(vctrl)"]
    before = np.interp(t_refd[0] - 2e-9, t, vctrl)
    after = np.interp(t_refd[0] + abs(err[0]) + 3e-9, t, vctrl)
    span = (t >= t[-1] - POWER_SPAN_S)
    power = -vdd * np.trapezoid(data["i(vdd)"][span], t[span]) / (t[span][-1] - t[span][0])
    with open(os.path.join(sim.workdir, "transistor_error.txt"), "w") as f:
        for tr, e in zip(t_refd, err):
            f.write(f"{tr:.6e} {e:.6e}\n")
    return {
        "t_d": t_d,
        "fb_period": period,
        "err": err,
        "counts": counts,
        "count_ok": len(counts) >= TRANSISTOR_EDGES - 2 and all(c == n for c in counts),
        "dvctrl": float(after - before),
        "sign_ok": bool(right_sign(after - before, err[0], start["offset"], kvco)),
        "shrink_ok": right_correction(err[0], err[-1], start["offset"]),
        "power": float(power),
        "span": float(t[-1]),
        "cpu": cpu,
    }


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def print_settling(name, s):
    figure(f"{name}.close_error_ns", s["close_error"] * 1e9)
    if s["first_up"] is not None:
        figure(f"{name}.first_up_ns", s["first_up"] * 1e9)
    figure(f"{name}.close_us", s["t_close"] * 1e6)
    figure(f"{name}.settled", int(s["offset"] is not None))
    if s["offset"] is not None:
        figure(f"{name}.settle_us", (s["settle_t"] - s["t_close"]) * 1e6)
        figure(f"{name}.offset_ps", s["offset"] * 1e12)
        figure(f"{name}.drift_ps", s["drift"] * 1e12)
    figure(f"{name}.locked_rtl", int(s["locked_end"]))
    if s["locked_t"] is not None:
        figure(f"{name}.locked_rtl_us", (s["locked_t"] - s["t_close"]) * 1e6)
    figure(f"{name}.locked_rises", s["locked_rises"])
    for key in ("vctrl", "vc1"):
        figure(f"{name}.{key}_end_v", s[key])
    figure(f"{name}.vctrl_min_v", s["vctrl_min"])
    figure(f"{name}.vctrl_max_v", s["vctrl_max"])
    figure(f"{name}.vc_low_rises", s["vc_low_rises"])
    figure(f"{name}.vc_high_rises", s["vc_high_rises"])
    figure(f"{name}.span_us", s["span"] * 1e6)
    figure(f"{name}.cpu_min", s["cpu"] / 60)


def calibration(sim, vdd, n):
    """Band, fit and trim on counts on the loaded ring, the dividers' release beside."""
    with beside() as side:
        release_run = side.submit(measure_release, sim, vdd)
        cal = calibrate(sim, vdd, n, loaded=True, lane=LANE)
        tlat = release_run.result()
    print_calibration(cal, figure)
    for b in sorted(cal["freqs"]):
        figure(f"f_b{b:02d}_mid_mhz", cal["freqs"][b] / 1e6)
    figure("release_latency_ns", tlat * 1e9)
    return cal, (cal["coeff"], cal["vmid"], cal["span"]), tlat


def lock():
    vdd = float(env("SIGNOFF_VDD"))
    n = int(os.environ.get("SIGNOFF_N", "32"))
    sim = Sim(env("SIGNOFF_DIR"))
    cal, band_fit, tlat = calibration(sim, vdd, n)
    band, code, kvco = cal["band"], cal["code"], cal["kvco"]

    # the settling run, stopped once settled, the transistor loop's pre-run beside it
    with beside() as side:
        pre_run = side.submit(shared_pre_run, sim, vdd, n, band, code, cal["v_lock"],
                              lane=LANE)
        s = settling_run_until_settled(sim, vdd, n, band_fit, code, tlat, SETTLE_SPAN_S)
        pre = pre_run.result()
    print_settling("settling", s)
    settled_ok = s["offset"] is not None
    if settled_ok:
        figure("static_offset_ps", s["offset"] * 1e12)
        figure("static_offset_budget_ps", OFFSET_BUDGET_S * 1e12)
    # the run stops once settled, before the logic's LOCKED (five 64-cycle windows);
    # LOCKED's timing is the logic bench's
    run1 = settled_ok

    # transistor run
    run2 = False
    if settled_ok:
        r = transistor_run(sim, vdd, n, band, code, s, kvco, pre)
        figure("transistor.ref_d_delay_ns", r["t_d"] * 1e9)
        figure("transistor.err_first_ps", r["err"][0] * 1e12)
        figure("transistor.err_last_ps", r["err"][-1] * 1e12)
        figure("transistor.dvctrl_first_mv", r["dvctrl"] * 1e3)
        figure("transistor.count_min", min(r["counts"]))
        figure("transistor.count_max", max(r["counts"]))
        figure("transistor.count_ok", int(r["count_ok"]))
        figure("transistor.sign_ok", int(r["sign_ok"]))
        figure("transistor.shrink_ok", int(r["shrink_ok"]))
        figure("power_mw", r["power"] * 1e3)
        figure("transistor.span_ns", r["span"] * 1e9)
        figure("transistor.cpu_min", r["cpu"] / 60)
        run2 = r["count_ok"] and r["sign_ok"] and r["shrink_ok"]
    else:
        note("transistor run not made: the settling run did not settle")
    figure("locked", int(run1 and run2))


# ------------------------------------------------------------------------------
# FB leading REF_D through acquisition
# ------------------------------------------------------------------------------
def lock_early():
    """A settling run whose ring runs fast enough at VC_MID that FB gains
    EARLY_FB_S on REF_D every period from the release on (2.6 %, inside the half
    band step that the band search leaves), for EARLY_SPAN_S."""
    vdd = float(env("SIGNOFF_VDD"))
    n = int(os.environ.get("SIGNOFF_N", "32"))
    sim = Sim(env("SIGNOFF_DIR"))
    cal, band_fit, tlat = calibration(sim, vdd, n)
    speed = early_speed(n, cal["coeff"])
    cosim_model(sim.workdir)
    cpu = sim.finish(sim.start("early", settling_deck(vdd, n, band_fit, cal["code"], tlat,
                                                      speed, EARLY_SPAN_S)), 3 * 3600)
    data = read_raw(os.path.join(sim.workdir, "early.raw"), SETTLE_SAVED)
    early = settling_result(sim, "early", settling_figures(data["time"], data, vdd), cpu)
    print_settling("early", early)
    figure("early.ring_speed", speed)
    figure("early.least_error_ns", float(np.min(early["err"][:SETTLE_EDGES])) * 1e9)


# ------------------------------------------------------------------------------
# whole transistor loop from the precharged start
# ------------------------------------------------------------------------------
LONG_SPAN_S = 8e-6


def lock_long():
    vdd = float(env("SIGNOFF_VDD"))
    n = int(os.environ.get("SIGNOFF_N", "32"))
    sim = Sim(env("SIGNOFF_DIR"))
    level = vdd / 2

    cal = calibrate(sim, vdd, n, loaded=True)
    print_calibration(cal, figure)
    band, code = cal["band"], cal["code"]

    sim.run("long", transistor_deck(vdd, n, band, code, None, None, REF_DELAY_S, T_CLOSE,
                                    T_CLOSE + LONG_SPAN_S), 12 * 3600, raw=True)
    data = read_raw(os.path.join(sim.workdir, "long.raw"), TRAN_SAVED)
    t = data["time"]
    t_refd, err = phase_errors(rising_edges(t, data["v(xpll.ref_d)"], level),
                               rising_edges(t, data["v(fb)"], level), T_CLOSE)
    keep = t_refd < t[-1] - 20e-9
    t_refd, err = t_refd[keep], err[keep]
    with open(os.path.join(sim.workdir, "long_error.txt"), "w") as f:
        for tr, e in zip(t_refd, err):
            f.write(f"{tr:.6e} {e:.6e}\n")
    figure("close_error_ns", err[0] * 1e9)
    start, offset = settled(err)
    figure("locked", int(start is not None))
    if start is not None:
        t_lock = t_refd[start + SETTLE_EDGES - 1]
        figure("lock_us", (t_lock - T_CLOSE) * 1e6)
        figure("static_offset_ps", offset * 1e12)
        span = (t >= t_lock) & (t <= t_lock + POWER_SPAN_S)
        if t[-1] >= t_lock + POWER_SPAN_S:
            power = -vdd * np.trapezoid(data["i(vdd)"][span], t[span]) / POWER_SPAN_S
            figure("power_mw", power * 1e3)
    figure("phase_err_end_ps", err[-1] * 1e12)
    figure("span_us", t[-1] * 1e6)
    figure("cpu_h", Sim.cpu_s / 3600)
