# ------------------------------------------------------------------------------
# spur_bench.py  reference spur, locked and at +-1 ns
# ------------------------------------------------------------------------------
import math
import os
import sys
import time

import numpy as np

import bands
import loop_runs
import pll
from blocks import calibrate, measure_release, print_calibration
from settle import SETTLE_EDGES, phase_errors, settled
from sim import (ROOT, Session, Sim, beside, env, figure, header, note, read_raw, rising_edges,
                 signoff_n)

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
LOCKED_RUNS      = (("", 0.0),)
HELD_RUNS        = (("plus_1ns_", 1e-9), ("minus_1ns_", -1e-9))
HELD_N           = 32            # the held runs' N outside CI
SAVED            = ["v(ref)", "v(ref_d)", "v(fb)", "v(vctrl)", "v(vc1)"]
SPICE_OPTIONS    = "method=trap klu trtol=7"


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
def loop_deck(vdd, n, band_fit, code, v_start, tlat, t_release, i_hold, t_stop):
    """The dividers' hold released at t_release, so that FB's first edge comes
    before the close and clears the detector, and its second meets its aim."""
    lines = [header(vdd),
             f".include {ROOT}/spice/pll.spice",
             f".include {ROOT}/behav/osc_fb.spice"]
    lines += loop_runs.supplies_and_controls(vdd, code, T_CLOSE, vc_force=False)
    lines += loop_runs.reference(vdd, loop_runs.REF_DELAY_S)
    lines += loop_runs.core_and_oscillator(n, band_fit, tlat, "hold_aim")
    lines += ["* the dividers' release, timed for the aim",
              f"Vha hold_aim 0 pwl(0 {vdd} {t_release:.6e} {vdd} "
              f"{t_release + loop_runs.RAMP:.6e} 0)"]
    if i_hold:
        # A leakage held steady from the close: the loop settles where the
        # pump's pulse cancels it, so the static error is set by the charge
        # balance of a locked loop and not by a frozen phase.
        lines += ["", "* static phase error held by a leakage into VCTRL",
                  f"Ihold 0 vctrl pwl(0 0 {T_CLOSE:.6e} 0 {T_CLOSE + loop_runs.RAMP:.6e}"
                  f" {i_hold:.6e})"]
    lines += ["",
              f".ic v(vctrl)={v_start:.6f} v(vc1)={v_start:.6f}",
              "* ngspice's own truncation tolerance: at the band decks' 14 and 100 ps steps the",
              "* switched capacitor lost a fraction of a fC a period, and the loop settled 80 ps off",
              f".options {SPICE_OPTIONS}",
              f".save {' '.join(SAVED)}",
              f".tran 50p {t_stop:.6e} 0 {loop_runs.STEP_SETTLE}",
              ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def ref_d_delay(sim, vdd, n, band_fit, code, v_start, tlat):
    """REF rise to REF_D rise before the close, the loop open."""
    sim.run("prerun", loop_deck(vdd, n, band_fit, code, v_start, tlat, T_CLOSE, 0.0, T_CLOSE),
            1800, raw=True)
    data = read_raw(os.path.join(sim.workdir, "prerun.raw"), SAVED)
    level = vdd / 2
    ref = rising_edges(data["time"], data["v(ref)"], level)
    refd = rising_edges(data["time"], data["v(ref_d)"], level)
    if len(ref) < 2 or len(refd) < 2:
        sys.exit("the pre-run shows too few REF or REF_D edges")
    return float(refd[-1] - ref[ref < refd[-1]][-1])


def locked_run(sim, name, vdd, n, band_fit, code, v_start, t_d, tlat, offset):
    """Run from near lock, checking every STEP_PERIODS, until the last
    SETTLE_EDGES phase errors have settled or MAX_PERIODS have passed;
    "settled" says which, and "offset" is then the last edges' mean."""
    # the first REF_D edge after the close; FB's second edge aimed at it
    t_refd = loop_runs.REF_DELAY_S + t_d
    t_refd += math.ceil((T_CLOSE - t_refd) / T_REF) * T_REF
    coeff, vmid = band_fit[0], band_fit[1]
    f_start = float(np.polynomial.Polynomial(coeff)(v_start - vmid))
    t_release = t_refd + offset + CLOSE_ERROR_S - tlat - n / f_start
    i_hold = hold_current(code, offset)
    t_last = T_CLOSE + (MAX_PERIODS + 1) * T_REF
    session = Session(sim.workdir, name,
                      loop_deck(vdd, n, band_fit, code, v_start, tlat, t_release, i_hold, t_last),
                      SAVED)
    level = vdd / 2
    periods = FIRST_PERIODS
    try:
        while True:
            t_stop = T_CLOSE + periods * T_REF
            data = session.run_to(t_stop, 3600)
            t = data[:, 0]
            if t[-1] < t_stop:
                sys.exit(f"the {name} run ended at {t[-1] * 1e6:.3f} us, before its stop")
            t_refd, err = phase_errors(rising_edges(t, data[:, 2], level),
                                                  rising_edges(t, data[:, 3], level),
                                                  T_CLOSE)
            # an edge is judged only once a half period may follow it
            err = err[t_refd < t[-1] - 20e-9]
            start = None
            if len(err) >= SETTLE_EDGES:
                start, mean = settled(err[-SETTLE_EDGES:])
                if start is not None:
                    break
            if periods >= MAX_PERIODS:
                break
            periods = min(periods + STEP_PERIODS, MAX_PERIODS)
    finally:
        session.close()
    last = err[-SETTLE_EDGES:]
    if len(last) < SETTLE_EDGES:
        sys.exit(f"the {name} run shows {len(err)} REF_D edges after the close")
    return {"t": t, "vctrl": data[:, 4], "vc1": data[:, 5], "t_end": float(t_stop),
            "close_error": float(err[0]), "settled": start is not None,
            "offset": mean if start is not None else float(last.mean()),
            "wander": float(np.ptp(last)), "i_hold": i_hold, "span": t_stop - T_CLOSE}


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def main(held=False):
    """The locked run at signoff's N; held=True runs the +-1 ns held runs (R1)
    in its place, at HELD_N unless SIGNOFF_N is given (make spur-held)."""
    started = time.time()
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    if held:
        n = int(os.environ.get("SIGNOFF_N", str(HELD_N)))
        if n not in N_VALUES:
            sys.exit(f"N = {n} is not one of {N_VALUES}")
    else:
        n = signoff_n(N_VALUES)
    sim = Sim(env("SIGNOFF_DIR"))
    note(f"schematic figures at {corner}, N {n}: detector, pump, filter, non-overlap clocks, "
         "bias and monitor in transistors, REF from a kit inverter; ring and dividers a phase "
         "integrator fitted to the loaded band measured at this corner")

    # band, its gain and the trim on counts; the dividers' release beside
    with beside() as side:
        release_run = side.submit(measure_release, sim, vdd)
        cal = calibrate(sim, vdd, n, loaded=True, lane=bands.LUMPED_LANE)
        tlat = release_run.result()
    print_calibration(cal, figure)
    band_fit = (cal["coeff"], cal["vmid"], cal["span"])
    code, v_lock, kvco = cal["code"], cal["v_lock"], cal["kvco"]
    figure("band_cpu_min", Sim.cpu_s / 60)

    # REF_D's delay, so that the close lands near its aim
    figure("release_latency_ns", tlat * 1e9)
    t_d = ref_d_delay(sim, vdd, n, band_fit, code, v_lock, tlat)
    figure("ref_d_delay_ns", t_d * 1e9)

    # locked, or held at +-1 ns by a leakage
    for prefix, offset in (HELD_RUNS if held else LOCKED_RUNS):
        cpu0 = Sim.cpu_s
        name = prefix.rstrip("_") or "locked"
        r = locked_run(sim, name, vdd, n, band_fit, code, v_lock, t_d, tlat, offset)
        figure(f"{prefix}settled", int(r["settled"]))
        if not r["settled"]:
            # the locked run gives the row; a held run is an own figure
            if not offset:
                sys.exit(f"the {name} run did not settle within {MAX_PERIODS} REF periods")
            note(f"the {name} run did not settle within {MAX_PERIODS} REF periods (its last "
                 f"{SETTLE_EDGES} errors spread {r['wander'] * 1e12:.0f} ps); its "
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
