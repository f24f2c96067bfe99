# ------------------------------------------------------------------------------
# spur_bench.py  reference spur, locked and at +-1 ns
# ------------------------------------------------------------------------------
import math
import os
import sys
import time

import numpy as np

import bands
import lock_bench
import pll
from model_bench import lock_point
from sim import ROOT, Session, Sim, env, figure, header, note, read_raw, rising_edges, signoff_n

# ------------------------------------------------------------------------------
# spans and runs
# ------------------------------------------------------------------------------
N_VALUES         = (24, 28, 32)
T_REF            = 1 / pll.F_REF
T_CLOSE          = 100e-9        # CP_EN rises and the phase integrator starts
CLOSE_ERROR_S    = 150e-12       # FB behind its aimed offset at the close
FIRST_PERIODS    = 36            # REF periods after the close before the first check
STEP_PERIODS     = 8             # then this many more per check
MAX_PERIODS      = 160           # no settling within this many is a failure
MEASURE_PERIODS  = 16            # Fourier window, inside the last settled edges
OFFSET_MISS_S    = 250e-12       # a held run this far from its aim is off aim
RUNS             = (("", 0.0), ("plus_1ns_", 1e-9), ("minus_1ns_", -1e-9))
HELD_N           = 32            # the held runs at this N only
SAVED            = ["v(ref)", "v(ref_d)", "v(fb)", "v(vctrl)", "v(vc1)"]


# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------
def fourier_amplitude(t, v, f, t_end, periods):
    """Peak amplitude of v's component at f over `periods` whole periods ending
    at t_end. A straight line through the first and last periods' means is
    taken out first, so that a slow drift does not leak into the bin."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("time and value must be lists of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time and value must be finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not fall")
    if not (f > 0 and int(periods) == periods and periods >= 2):
        raise ValueError("need f > 0 and two or more whole periods")
    period = 1 / f
    t_start = t_end - periods * period
    if t_start < t[0] or t_end > t[-1]:
        raise ValueError("the window is not inside the waveform")

    bounds = t_start + np.arange(periods + 1) * period
    grid = np.union1d(t[(t > t_start) & (t < t_end)], bounds)
    value = np.interp(grid, t, v)

    def mean_over(a, b):
        inside = (grid >= a) & (grid <= b)
        return np.trapezoid(value[inside], grid[inside]) / (b - a)

    # drift
    first = mean_over(bounds[0], bounds[1])
    last = mean_over(bounds[-2], bounds[-1])
    slope = (last - first) / ((periods - 1) * period)
    value = value - slope * (grid - t_start)

    phasor = np.trapezoid(value * np.exp(-2j * np.pi * f * grid), grid)
    return float(2 * abs(phasor) / (periods * period))


def spur_dbc(kvco, amplitude, fref):
    """Sideband at fref of an output swept by Kvco times a tone of this
    amplitude on VCTRL (narrow-band FM, one sideband)."""
    values = (kvco, amplitude, fref)
    if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
               for x in values):
        raise ValueError("Kvco, amplitude and fref must be finite numbers")
    if kvco == 0 or amplitude <= 0 or fref <= 0:
        raise ValueError("Kvco must be non-zero, amplitude and fref positive")
    return 20 * math.log10(abs(kvco) * amplitude / (2 * fref))


def hold_current(code, offset):
    """DC current into VCTRL that the pump must cancel by `offset` of phase
    error each period (FB late is positive, and UP sinks from VCTRL)."""
    return code * pll.I_UNIT * offset / T_REF


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def loop_deck(vdd, n, band_fit, code, v_start, psi0, i_hold, t_stop):
    lines = [header(vdd),
             f".include {ROOT}/spice/pll.spice",
             f".include {ROOT}/behav/osc_fb.spice"]
    lines += lock_bench.supplies_and_controls(vdd, code, T_CLOSE, vc_force=False)
    lines += lock_bench.reference(vdd, lock_bench.REF_DELAY_S)
    lines += lock_bench.core_and_oscillator(n, band_fit, psi0, T_CLOSE)
    if i_hold:
        # A leakage held steady from the close: the loop settles where the
        # pump's pulse cancels it, so the static error is set by the charge
        # balance of a locked loop and not by a frozen phase.
        lines += ["", "* static phase error held by a leakage into VCTRL",
                  f"Ihold 0 vctrl pwl(0 0 {T_CLOSE:.6e} 0 {T_CLOSE + lock_bench.RAMP:.6e}"
                  f" {i_hold:.6e})"]
    lines += ["",
              f".ic v(vctrl)={v_start:.6f} v(vc1)={v_start:.6f}",
              f".options {bands.SPICE_OPTIONS}",
              f".save {' '.join(SAVED)}",
              f".tran 50p {t_stop:.6e} 0 {lock_bench.STEP_SETTLE}",
              ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def ref_d_delay(sim, vdd, n, band_fit, code, v_start):
    """REF rise to REF_D rise before the close, the loop open."""
    sim.run("prerun", loop_deck(vdd, n, band_fit, code, v_start, 0.0, 0.0, T_CLOSE),
            1800, raw=True)
    data = read_raw(os.path.join(sim.workdir, "prerun.raw"), SAVED)
    level = vdd / 2
    ref = rising_edges(data["time"], data["v(ref)"], level)
    refd = rising_edges(data["time"], data["v(ref_d)"], level)
    if len(ref) < 2 or len(refd) < 2:
        sys.exit("the pre-run shows too few REF or REF_D edges")
    return float(refd[-1] - ref[ref < refd[-1]][-1])


def locked_run(sim, name, vdd, n, band_fit, code, v_start, t_d, offset):
    """Run from near lock, checking every STEP_PERIODS, until the last
    SETTLE_EDGES phase errors have settled or MAX_PERIODS have passed;
    "settled" says which, and "offset" is then the last edges' mean."""
    t_refd = lock_bench.REF_DELAY_S + t_d
    psi0 = -(pll.F_REF * (t_refd + offset + CLOSE_ERROR_S)) % 1.0
    i_hold = hold_current(code, offset)
    t_last = T_CLOSE + (MAX_PERIODS + 1) * T_REF
    session = Session(sim.workdir, name,
                      loop_deck(vdd, n, band_fit, code, v_start, psi0, i_hold, t_last), SAVED)
    level = vdd / 2
    periods = FIRST_PERIODS
    try:
        while True:
            t_stop = T_CLOSE + periods * T_REF
            data = session.run_to(t_stop, 3600)
            t = data[:, 0]
            if t[-1] < t_stop:
                sys.exit(f"the {name} run ended at {t[-1] * 1e6:.3f} us, before its stop")
            t_refd, err = lock_bench.phase_errors(rising_edges(t, data[:, 2], level),
                                                  rising_edges(t, data[:, 3], level),
                                                  T_CLOSE)
            # an edge is judged only once a half period may follow it
            err = err[t_refd < t[-1] - 20e-9]
            start = None
            if len(err) >= lock_bench.SETTLE_EDGES:
                start, mean = lock_bench.settled(err[-lock_bench.SETTLE_EDGES:])
                if start is not None:
                    break
            if periods >= MAX_PERIODS:
                break
            periods = min(periods + STEP_PERIODS, MAX_PERIODS)
    finally:
        session.close()
    last = err[-lock_bench.SETTLE_EDGES:]
    if len(last) < lock_bench.SETTLE_EDGES:
        sys.exit(f"the {name} run shows {len(err)} REF_D edges after the close")
    return {"t": t, "vctrl": data[:, 4], "vc1": data[:, 5], "t_end": float(t_stop),
            "close_error": float(err[0]), "settled": start is not None,
            "offset": mean if start is not None else float(last.mean()),
            "wander": float(np.ptp(last)), "i_hold": i_hold, "span": t_stop - T_CLOSE}


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def main():
    started = time.time()
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    n = signoff_n(N_VALUES)
    sim = Sim(env("SIGNOFF_DIR"))
    vmid = bands.vc_mid(vdd)
    f_target = n * pll.F_REF
    note(f"schematic figures at {corner}, N {n}: detector, pump, filter, non-overlap clocks, "
         "bias and monitor in transistors, REF from a kit inverter; ring and dividers a phase "
         "integrator fitted to the loaded band measured in this run")

    # band and its gain
    freqs, band, coeff, residual, code = lock_bench.band_and_code(sim, vdd, n)
    span = max(abs(d) for d in bands.FIT_OFFSETS)
    x_lock = lock_point(coeff, f_target, span)
    if x_lock is None:
        sys.exit(f"band {band} does not reach {f_target / 1e6:.0f} MHz within "
                 f"{span:.2f} V of VC_MID")
    band_fit = (coeff, vmid, span)
    v_lock = vmid + x_lock
    kvco = float(bands.kvco_at(coeff, x_lock))
    figure("band", band)
    figure("f_band_mid_mhz", freqs[band] / 1e6)
    figure("fit_residual_pct", residual * 100)
    figure("vctrl_lock_v", v_lock)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("icp_code", code)
    figure("band_cpu_min", Sim.cpu_s / 60)
    note("stand-in for the trim: the lock bench's pump_code, Icp proportional to N/|Kvco| "
         "with Kvco at VC_MID; the spur takes Kvco at the lock point")

    # REF_D's delay, so that the close lands near its aim
    t_d = ref_d_delay(sim, vdd, n, band_fit, code, v_lock)
    figure("ref_d_delay_ns", t_d * 1e9)

    # locked, then held at +-1 ns by a leakage
    if n != HELD_N:
        # R1 weighs the pump's pulse against the switched capacitor's phases,
        # which N does not move; N = 32 has the largest Kvco
        note(f"the held +-1 ns runs (R1) run at N {HELD_N} only, which gave the largest held "
             "spur at every corner when all three N ran them; this N runs locked alone")
    for prefix, offset in (RUNS if n == HELD_N else RUNS[:1]):
        cpu0 = Sim.cpu_s
        name = prefix.rstrip("_") or "locked"
        r = locked_run(sim, name, vdd, n, band_fit, code, v_lock, t_d, offset)
        figure(f"{prefix}settled", int(r["settled"]))
        if not r["settled"]:
            # the locked run gives the row; a held run is an own figure
            if not offset:
                sys.exit(f"the {name} run did not settle within {MAX_PERIODS} REF periods")
            note(f"the {name} run did not settle within {MAX_PERIODS} REF periods (its last "
                 f"{lock_bench.SETTLE_EDGES} errors spread {r['wander'] * 1e12:.0f} ps); its "
                 f"figures are read at the end of that span and are not a settled spur")
        amplitude = fourier_amplitude(r["t"], r["vctrl"], pll.F_REF, r["t_end"],
                                      MEASURE_PERIODS)
        window = r["t"] >= r["t_end"] - MEASURE_PERIODS * T_REF
        if offset:
            figure(f"{prefix}hold_current_na", r["i_hold"] * 1e9)
        figure(f"{prefix}close_error_ps", r["close_error"] * 1e12)
        figure(f"{prefix}{'settled_after' if r['settled'] else 'ran'}_us", r["span"] * 1e6)
        figure(f"{prefix}{'static_offset' if r['settled'] else 'mean_error'}_ps",
               r["offset"] * 1e12)
        figure(f"{prefix}vctrl_end_v", float(r["vctrl"][-1]))
        figure(f"{prefix}vc1_end_v", float(r["vc1"][-1]))
        figure(f"{prefix}vctrl_ripple_mv", float(np.ptp(r["vctrl"][window])) * 1e3)
        figure(f"{prefix}vctrl_fref_mv", amplitude * 1e3)
        figure(f"{prefix}run_cpu_min", (Sim.cpu_s - cpu0) / 60)
        if offset:
            # hold sized from code * I_UNIT, not the pump's measured current
            on_aim = abs(r["offset"] - offset) <= OFFSET_MISS_S
            figure(f"{prefix}on_aim", int(on_aim))
            if not on_aim:
                note(f"the {name} run stood at {r['offset'] * 1e12:.0f} ps, more than "
                     f"{OFFSET_MISS_S * 1e12:.0f} ps from its aim; its spur is at that offset")
        figure(f"spur_{prefix}dbc", spur_dbc(kvco, amplitude, pll.F_REF))
    figure("spur_cpu_min", Sim.cpu_s / 60)
    figure("spur_wall_min", (time.time() - started) / 60)


if __name__ == "__main__":
    main()
