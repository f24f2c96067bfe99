# ------------------------------------------------------------------------------
# lock_bench.py  lock bench: settling run, then transistor run
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
import time

import numpy as np

import bands
import pll
from sim import ROOT, Sim, env, figure, header, note, read_raw, rising_edges

# ------------------------------------------------------------------------------
# lock criterion and spans
# ------------------------------------------------------------------------------
SETTLE_EDGES     = 32          # edges in a row ...
SETTLE_BAND_S    = 25e-12      # ... within this of their mean
OFFSET_BUDGET_S  = 50e-12      # static offset budget (architecture)
CLOSE_ERROR_S    = 6e-9        # phase error aimed at the close
CLOSE_ERROR_MIN  = 2e-9        # least error the close may have
T_CLOSE          = 120e-9      # PRECHARGE until here
SETTLE_SPAN_S    = 13e-6       # LOCKED after 5 windows of 64 REF cycles, the first acquiring
STEP_SETTLE      = "100p"
KICK_OFFSET_S    = 300e-12     # transistor run starts this far from the offset
TRANSISTOR_EDGES = 14          # REF cycles of the transistor run
T_PRE            = 100e-9      # pre-run span, FB edges only
POWER_SPAN_S     = 0.5e-6
REF_DELAY_S      = 10e-9
RAMP             = 100e-12

SETTLE_SAVED = ["v(ref)", "v(ref_d)", "v(fb)", "v(vctrl)", "v(vc1)", "v(locked)",
                "v(vc_low)", "v(vc_high)"]
TRAN_SAVED = ["v(ref)", "v(xpll.ref_d)", "v(fb)", "v(xpll.divclk)", "v(vctrl)",
              "v(xpll.vc1)", "i(vdd)", "v(cp_en)"]


# ------------------------------------------------------------------------------
# pump code, standing in for the trim
# ------------------------------------------------------------------------------
# Icp for unity gain at 800 kHz on the first-cut design point (C1 20 pF, C2
# and Csc 1 pF, alpha from t_d 4.76 ns and phi1 3.13 ns); model/pll.py holds
# the trim on counts that replaces it.
def pump_code(n, kvco):
    c1, c2, csc, t = 20e-12, 1.0e-12, 1.0e-12, 1 / pll.F_REF
    alpha = (t / 2 - 4.76e-9 + 3.13e-9) / t
    r_eff = t / csc + alpha * t / c2
    icp = 2 * np.pi * n * pll.FC * (c1 + c2) / (abs(kvco) * r_eff * c1)
    return max(pll.CODE_MIN, min(pll.CODE_MAX, round(icp / pll.I_UNIT)))


# ------------------------------------------------------------------------------
# band and code at this corner
# ------------------------------------------------------------------------------
def band_and_code(sim, vdd, n):
    """Band nearest N fref at VC_MID on the loaded ring, its f(VCTRL) fit about
    VC_MID with the fit's residual, and the pump code from the gain there."""
    vmid = bands.vc_mid(vdd)
    freqs, band, vctrl_points, f_points = bands.band_and_tuning(sim, vdd, n * pll.F_REF,
                                                                loaded=True)
    coeff, residual = bands.fit(vctrl_points, f_points, vmid)
    return freqs, band, coeff, residual, pump_code(n, bands.kvco_at(coeff, 0.0))


# ------------------------------------------------------------------------------
# phase error and the lock criterion
# ------------------------------------------------------------------------------
def phase_errors(t_refd, t_fb, after):
    """FB edge less REF_D edge, at each REF_D edge after `after`, paired
    with the nearest FB edge."""
    t_refd = np.asarray(t_refd)
    t_fb = np.asarray(t_fb)
    if len(t_fb) == 0:
        return np.empty(0), np.empty(0)
    t_refd = t_refd[t_refd > after]
    pair = np.abs(t_fb[None, :] - t_refd[:, None]).argmin(axis=1)
    return t_refd, t_fb[pair] - t_refd


def settled(errors, edges=SETTLE_EDGES, band=SETTLE_BAND_S):
    """Index of the first edge of the first run of `edges` errors that stay
    within `band` of their mean, and that mean; (None, None) if none."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("phase errors must be a finite list")
    for start in range(len(errors) - edges + 1):
        window = errors[start:start + edges]
        mean = window.mean()
        if np.max(np.abs(window - mean)) <= band:
            return start, float(mean)
    return None, None


def right_correction(err_first, err_last, offset):
    """The error's distance from the static offset at the last edge is less
    than half that at the first."""
    return abs(err_last - offset) < 0.5 * abs(err_first - offset)


def right_sign(dvctrl, err_first, offset, kvco):
    """An FB edge late against its offset must raise f: VCTRL moves by the
    sign of Kvco times that of the error."""
    want = np.sign(kvco) * np.sign(err_first - offset)
    return want != 0 and np.sign(dvctrl) == want


def counts_per_period(t_fb, t_div):
    """DIVCLK edges in each whole FB period."""
    t_div = np.asarray(t_div)
    return [int(np.count_nonzero((t_div >= a) & (t_div < b)))
            for a, b in zip(t_fb[:-1], t_fb[1:])]


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
# The ring's tail filter (XRF, XMCF: about 2 us) jumps about 1.3 mV when the
# ring starts and relaxes over microseconds, moving f by up to 0.4 % at tt; a
# 10 ohm bench switch across XRF until the ring runs starts it settled.
TAIL_HOLD = ("Vtailh tailh 0 pwl(0 1 {t:.6e} 1 {t2:.6e} 0)\n"
             "Stailh {x}.vbnf {ib} tailh 0 tail_hold\n"
             ".model tail_hold sw vt=0.5 vh=0.1 ron=10 roff=1e15")


def supplies_and_controls(vdd, code, t_close, vc_force):
    icp = [(code >> i) & 1 for i in range(7)]
    lines = ["Vdd  vdd  0 {vdd}",
             "* reference driver on its own supply",
             "Vddr vddr 0 {vdd}"]
    lines += [f"Vi{i} icp{i} 0 {vdd if bit else 0}" for i, bit in enumerate(icp)]
    lines += ["Vfu force_up   0 0",
              "Vfd force_dn   0 0",
              "Vts trim_short 0 0",
              f"Vce cp_en 0 pwl(0 0 {t_close:.6e} 0 {t_close + RAMP:.6e} {vdd})"]
    if vc_force:
        lines.append(f"Vvf vc_force 0 pwl(0 {vdd} {t_close:.6e} {vdd} "
                     f"{t_close + RAMP:.6e} 0)")
    else:
        lines.append("Vvf vc_force 0 0")
    return lines


def reference(vdd, first_edge):
    """REF from a kit inverter, its input a pulse of opposite sense."""
    return [f"Vrefi refi 0 pulse({vdd} 0 {first_edge:.6e} {RAMP} {RAMP} "
            f"{20e-9 - RAMP:.6e} 40n)",
            "xrefdrv refi 0 0 vddr vddr ref sky130_fd_sc_hd__clkinv_4"]


def core_and_oscillator(n, band_fit, psi0, t_close):
    """Detector, pump, filter, clocks, bias and monitor in transistors; the ring
    and dividers a phase integrator fitted to the band, running from t_close."""
    coeff, vmid, span = band_fit
    return ["xcore ref icp0 icp1 icp2 icp3 icp4 icp5 icp6 cp_en force_up force_dn"
            " vc_force trim_short fb vc_low vc_high vctrl vc1 ref_d ib_ring vdd 0"
            " pll_core",
            "",
            "* ring and dividers, fitted to the band at this corner",
            "xosc vctrl ib_ring fb vdd 0 osc_fb"
            f" f0={coeff[0]:.9e} f1={coeff[1]:.9e} f2={coeff[2]:.9e} f3={coeff[3]:.9e}"
            f" vmid={vmid:.5f} vlo={vmid - span:.5f} vhi={vmid + span:.5f}"
            f" n={n} fref={pll.F_REF:.6e} psi0={psi0:.6f} tstart={t_close:.6e}"]


def settling_deck(vdd, n, band_fit, code, psi0, span=SETTLE_SPAN_S):
    lines = [header(vdd),
             f".include {ROOT}/spice/pll.spice",
             f".include {ROOT}/behav/osc_fb.spice"]
    lines += supplies_and_controls(vdd, code, T_CLOSE, vc_force=True)
    lines += reference(vdd, REF_DELAY_S)
    lines += core_and_oscillator(n, band_fit, psi0, T_CLOSE)
    lines += ["",
              "* lock detection, the RTL through Icarus",
              f"Vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 5n 0 5.1n {vdd})",
              f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f}"
              " rise_delay=1p fall_delay=1p)",
              f".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
              ".model lock_detect d_cosim simulation=\"ivlng\" sim_args=[\"lock_cosim.vvp\"]",
              "aadc [ref_d fb rst cp_en] [dref dfb drst dclosed] to_logic",
              "adut [dref dfb drst dclosed] [dlocked] lock_detect",
              "adac [dlocked] [locked] to_analog",
              "",
              f".options {bands.SPICE_OPTIONS}",
              f".save {' '.join(SETTLE_SAVED)}",
              f".tran 50p {T_CLOSE + span:.6e} 0 {STEP_SETTLE}",
              ".end", ""]
    return "\n".join(lines)


def transistor_deck(vdd, n, band, code, vctrl, vc1, t_ref, t_close, t_stop,
                    ref_lines=None, saved=TRAN_SAVED, lane="lane_load", tail_hold=None):
    """Whole PLL with its lane loads; VCTRL = None precharges to VCM. ref_lines
    replace the periodic REF that starts at t_ref. tail_hold: the ring's tail
    filter held to its input until then."""
    nsel = {24: 0, 28: 1, 32: 2}[n]
    bits = bands.band_bits(band)
    lines = [header(vdd),
             f".include {ROOT}/spice/pll.spice",
             f".include {ROOT}/benches/{lane}.spice"]
    lines += supplies_and_controls(vdd, code, t_close, vc_force=vctrl is None)
    lines += ["* lane inverters on their own supply",
              "Vddl vddl 0 {vdd}"]
    lines += [f"Vb{i} b{i} 0 {vdd if bit else 0}" for i, bit in enumerate(bits)]
    lines += [f"Vn0 nsel0 0 {vdd if nsel & 1 else 0}",
              f"Vn1 nsel1 0 {vdd if nsel >> 1 else 0}"]
    lines += ref_lines if ref_lines is not None else reference(vdd, t_ref)
    lines += ["xpll ref b0 b1 b2 b3 icp0 icp1 icp2 icp3 icp4 icp5 icp6 nsel0 nsel1 cp_en"
              " force_up force_dn vc_force trim_short ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb"
              " vc_low vc_high vctrl vdd 0 pll"]
    lines += [f"xl{k} ph{k} vddl 0 {lane}" for k in range(8)]
    lines += [bands.KICK.format(x="xpll.xvco")]
    if tail_hold is not None:
        lines += [TAIL_HOLD.format(t=tail_hold, t2=tail_hold + RAMP, x="xpll.xvco.xring",
                                   ib="xpll.ib_ring")]
    if vctrl is not None:
        lines.append(f".ic v(vctrl)={vctrl:.6f} v(xpll.vc1)={vc1:.6f}")
    lines += [
              f".options {bands.SPICE_OPTIONS}",
              f".save {' '.join(saved)}",
              f".tran 25p {t_stop:.6e} 0 {bands.STEP_LIMIT}",
              ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def cosim_model(workdir):
    vvp = os.path.join(workdir, "lock_cosim.vvp")
    sources = [os.path.join(ROOT, "rtl", name)
               for name in ("fb_count.sv", "lock_detect.sv", "lock_cosim.sv")]
    proc = subprocess.run(["iverilog", "-g2012", "-o", vvp] + sources,
                          capture_output=True, text=True)
    if proc.returncode != 0 or not os.path.exists(vvp):
        sys.exit(f"iverilog failed: {proc.stderr.strip()[:400]}")


def settling_run(sim, vdd, n, band_fit, code, span=SETTLE_SPAN_S):
    # FB's first edge at the close lags REF_D by CLOSE_ERROR_S
    t_refd = REF_DELAY_S + pll.T_D
    psi0 = -(pll.F_REF * (t_refd + CLOSE_ERROR_S)) % 1.0
    cosim_model(sim.workdir)
    cpu0 = Sim.cpu_s
    sim.run("settling", settling_deck(vdd, n, band_fit, code, psi0, span), 3 * 3600,
            raw=True)
    cpu = Sim.cpu_s - cpu0
    data = read_raw(os.path.join(sim.workdir, "settling.raw"), SETTLE_SAVED)
    t = data["time"]
    level = vdd / 2
    t_refd, err = phase_errors(rising_edges(t, data["v(ref_d)"], level),
                               rising_edges(t, data["v(fb)"], level), T_CLOSE)
    # the last edge is judged only once a whole half period may follow it
    keep = t_refd < t[-1] - 20e-9
    t_refd, err = t_refd[keep], err[keep]
    if len(err) < SETTLE_EDGES:
        sys.exit(f"settling run shows {len(err)} REF_D edges after the close")
    # settled from the first window that holds; the offset is the last window's
    start, _ = settled(err)
    end, offset = settled(err[-SETTLE_EDGES:])
    if end is None:
        start = offset = None
    locked_up = rising_edges(t, data["v(locked)"], level)
    locked_end = data["v(locked)"][-1] > level
    with open(os.path.join(sim.workdir, "settling_error.txt"), "w") as f:
        for tr, e in zip(t_refd, err):
            f.write(f"{tr:.6e} {e:.6e}\n")
    after = t > T_CLOSE + 40e-9
    return {
        "close_error": float(err[0]),
        "settle_index": start,
        "settle_t": float(t_refd[start + SETTLE_EDGES - 1]) if start is not None else None,
        "offset": offset,
        "locked_t": float(locked_up[0]) if len(locked_up) else None,
        "locked_end": bool(locked_end),
        "locked_rises": len(locked_up),
        "vctrl": float(data["v(vctrl)"][-1]),
        "vc1": float(data["v(vc1)"][-1]),
        "vctrl_min": float(data["v(vctrl)"][after].min()),
        "vctrl_max": float(data["v(vctrl)"][after].max()),
        "vc_low_rises": len(rising_edges(t[after], data["v(vc_low)"][after], level)),
        "vc_high_rises": len(rising_edges(t[after], data["v(vc_high)"][after], level)),
        "span": float(t[-1]),
        "cpu": cpu,
    }


def pre_run(sim, name, vdd, n, band, code, vctrl, vc1, **deck):
    """The loop open from VCTRL and VC1 for T_PRE, REF from REF_DELAY_S."""
    sim.run(name, transistor_deck(vdd, n, band, code, vctrl, vc1, REF_DELAY_S, 1.0, T_PRE,
                                  **deck), 3600, raw=True)
    return read_raw(os.path.join(sim.workdir, name + ".raw"), TRAN_SAVED)


def align(sim, vdd, n, band, code, start, aim, pre=None, **deck):
    """REF timing that puts the first judged FB edge `aim` after REF_D on the
    transistor loop started from the settling run's voltages; `pre`, if
    given, is pre_run's data from those voltages and deck."""
    level = vdd / 2

    # pre-run: the loop open, FB's edges and REF_D's delay
    if pre is None:
        pre = pre_run(sim, "prerun", vdd, n, band, code, start["vctrl"], start["vc1"], **deck)
    t = pre["time"]
    fb = rising_edges(t, pre["v(fb)"], level)
    ref = rising_edges(t, pre["v(ref)"], level)
    refd = rising_edges(t, pre["v(xpll.ref_d)"], level)
    if len(fb) < 2 or len(ref) < 1 or len(refd) < 1:
        sys.exit("the pre-run shows too few FB, REF or REF_D edges")
    t_d = float(refd[0] - ref[0])
    period = float(fb[-1] - fb[-2])

    # REF_D leads the first judged FB edge by aim
    k = int(np.ceil((T_PRE - 20e-9 - fb[-1]) / period))
    first_fb = fb[-1] + max(k, 1) * period
    t_ref = (first_fb - aim - t_d) % 40e-9
    while t_ref < 2e-9:
        t_ref += 40e-9
    t_close = first_fb - period / 2

    # second pre-run: the same deck up to the first judged edge, REF then
    # moved by what that edge missed the aim by
    sim.run("prerun2", transistor_deck(vdd, n, band, code, start["vctrl"], start["vc1"],
                                       t_ref, t_close, first_fb + 3e-9, **deck), 3600,
            raw=True)
    pre = read_raw(os.path.join(sim.workdir, "prerun2.raw"), TRAN_SAVED)
    _, err = phase_errors(rising_edges(pre["time"], pre["v(xpll.ref_d)"], level),
                          rising_edges(pre["time"], pre["v(fb)"], level), t_close)
    if len(err) != 1:
        sys.exit(f"the second pre-run shows {len(err)} REF_D edges after the close, not 1")
    t_ref -= aim - err[0]
    return {"t_ref": t_ref, "t_close": t_close, "first_fb": first_fb, "t_d": t_d,
            "fb_period": period}


def transistor_run(sim, vdd, n, band, code, start, kvco):
    level = vdd / 2
    timing = align(sim, vdd, n, band, code, start, start["offset"] + KICK_OFFSET_S)
    t_ref, t_close, first_fb = timing["t_ref"], timing["t_close"], timing["first_fb"]
    t_d, period = timing["t_d"], timing["fb_period"]
    t_stop = first_fb + TRANSISTOR_EDGES * 40e-9 + 10e-9

    cpu0 = Sim.cpu_s
    sim.run("transistor", transistor_deck(vdd, n, band, code, start["vctrl"], start["vc1"],
                                          t_ref, t_close, t_stop), 4 * 3600, raw=True)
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
def lock():
    vdd = float(env("SIGNOFF_VDD"))
    n = int(os.environ.get("SIGNOFF_N", "32"))
    sim = Sim(env("SIGNOFF_DIR"))
    vmid = bands.vc_mid(vdd)

    # bands at this corner
    freqs, band, coeff, residual, code = band_and_code(sim, vdd, n)
    for b in sorted(freqs):
        figure(f"f_b{b:02d}_mid_mhz", freqs[b] / 1e6)
    kvco = bands.kvco_at(coeff, 0.0)
    figure("band", band)
    figure("f_band_mid_mhz", coeff[0] / 1e6)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("fit_residual_pct", residual * 100)
    figure("icp_code", code)
    note(f"stand-in for the trim: band nearest {n * 25} MHz at VC_MID, "
         f"code from Icp proportional to N/|Kvco| (pump_code)")

    # settling run
    span = max(abs(d) for d in bands.FIT_OFFSETS)
    s = settling_run(sim, vdd, n, (coeff, vmid, span), code)
    figure("settling.close_error_ns", s["close_error"] * 1e9)
    if abs(s["close_error"]) < CLOSE_ERROR_MIN:
        sys.exit(f"settling run closed {s['close_error'] * 1e9:.2f} ns from FB, under 2 ns")
    settled_ok = s["offset"] is not None
    figure("settling.settled", int(settled_ok))
    if settled_ok:
        figure("settling.settle_us", (s["settle_t"] - T_CLOSE) * 1e6)
        figure("static_offset_ps", s["offset"] * 1e12)
        figure("static_offset_budget_ps", OFFSET_BUDGET_S * 1e12)
    figure("settling.locked_rtl", int(s["locked_end"]))
    if s["locked_t"] is not None:
        figure("settling.locked_rtl_us", (s["locked_t"] - T_CLOSE) * 1e6)
    figure("settling.locked_rises", s["locked_rises"])
    figure("settling.vctrl_end_v", s["vctrl"])
    figure("settling.vc1_end_v", s["vc1"])
    figure("settling.vctrl_min_v", s["vctrl_min"])
    figure("settling.vctrl_max_v", s["vctrl_max"])
    figure("settling.vc_low_rises", s["vc_low_rises"])
    figure("settling.vc_high_rises", s["vc_high_rises"])
    figure("settling.span_us", s["span"] * 1e6)
    figure("settling.cpu_min", s["cpu"] / 60)
    run1 = settled_ok and s["locked_end"] and s["locked_rises"] == 1

    # transistor run
    run2 = False
    if settled_ok:
        r = transistor_run(sim, vdd, n, band, code, s, kvco)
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
# whole transistor loop from the precharged start
# ------------------------------------------------------------------------------
LONG_SPAN_S = 8e-6


def lock_long():
    vdd = float(env("SIGNOFF_VDD"))
    n = int(os.environ.get("SIGNOFF_N", "32"))
    sim = Sim(env("SIGNOFF_DIR"))
    level = vdd / 2

    _, band, coeff, _, code = band_and_code(sim, vdd, n)
    kvco = bands.kvco_at(coeff, 0.0)
    figure("band", band)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("icp_code", code)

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
