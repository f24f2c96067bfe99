# ------------------------------------------------------------------------------
# steps_bench.py  model against transistors after REF steps
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

import bands
import lock_bench
import model_bench
import pll
from sim import Sim, env, figure, note, read_raw, rising_edges

# ------------------------------------------------------------------------------
# steps and windows
# ------------------------------------------------------------------------------
PHASE_STEP_S   = 1e-9        # REF edges later from the step on
FREQ_STEP      = 0.005       # REF faster from the step on
STEP_EDGES     = 30          # REF edges compared after the step
OFFSET_EDGES   = 4           # last pre-step edges averaged for the offset
FINAL_EDGES    = 2000        # model edges to its final value
RAMP           = lock_bench.RAMP

# The whole loop does not start settled. At tt its FB period grew from 39.996
# to 40.012 ns over the ten edges before the step with VCTRL and VC1 held, and
# the error drifted from -15 to +65 ps, still about 10 ps an edge at the step;
# that drift stays in both responses.
PRE_EDGES      = 10

STEP_SAVED = ["v(ref)", "v(xpll.ref_d)", "v(fb)", "v(vctrl)", "v(xpll.vc1)"]
KINDS = {"phase": "phase", "frequency": "freq"}


# ------------------------------------------------------------------------------
# REF with a step
# ------------------------------------------------------------------------------
def reference_edges(t_first, edges, step_index, kind):
    """REF rise times and high times. From edge step_index on, REF rises
    PHASE_STEP_S later (phase) or runs FREQ_STEP faster (frequency)."""
    if not 0 < step_index < edges:
        raise ValueError(f"step edge {step_index!r} is outside 1..{edges - 1}")
    k = np.arange(edges)
    rises = t_first + k * pll.T
    highs = np.full(edges, pll.T / 2)
    after = k >= step_index
    if kind == "phase":
        rises[after] += PHASE_STEP_S
    elif kind == "frequency":
        period = pll.T / (1 + FREQ_STEP)
        rises[after] = rises[step_index] + (k[after] - step_index) * period
        highs[after] = period / 2
    else:
        raise ValueError(f"no step of kind {kind!r}")
    return rises, highs


def reference_pwl(vdd, rises, highs):
    """REF from the kit inverter, as the lock bench's, its input a PWL of the edges."""
    points = [f"0 {vdd}"]
    for rise, high in zip(rises, highs):
        points += [f"{rise:.6e} {vdd}", f"{rise + RAMP:.6e} 0",
                   f"{rise + high:.6e} 0", f"{rise + high + RAMP:.6e} {vdd}"]
    lines = ["Vrefi refi 0 pwl("]
    lines += ["+ " + " ".join(points[i:i + 4]) for i in range(0, len(points), 4)]
    lines += ["+ )",
              "xrefdrv refi 0 0 vddr vddr ref sky130_fd_sc_hd__clkinv_4"]
    return lines


# ------------------------------------------------------------------------------
# settling error
# ------------------------------------------------------------------------------
def step_response(t_refd, err, t_step, offset_edges=OFFSET_EDGES, edges=STEP_EDGES):
    """Static offset (mean of the last offset_edges errors before t_step), the
    errors of the first `edges` REF_D edges from t_step on less that offset, and
    the errors before the step."""
    t_refd = np.asarray(t_refd, dtype=float)
    err = np.asarray(err, dtype=float)
    if t_refd.ndim != 1 or t_refd.shape != err.shape:
        raise ValueError("edge times and errors must be lists of one length")
    if not (np.all(np.isfinite(t_refd)) and np.all(np.isfinite(err))):
        raise ValueError("edge times and errors must be finite")
    if np.any(np.diff(t_refd) <= 0):
        raise ValueError("edge times must rise")
    before = err[t_refd < t_step]
    after = err[t_refd >= t_step]
    if len(before) < offset_edges:
        raise ValueError(f"{len(before)} edges before the step, not {offset_edges}")
    if len(after) < edges:
        raise ValueError(f"{len(after)} edges after the step, not {edges}")
    gaps = np.diff(t_refd[t_refd >= t_step][:edges])
    if np.any(np.abs(gaps - pll.T) > 0.1 * pll.T):
        raise ValueError("a REF_D edge after the step is missing or doubled")
    offset = float(before[-offset_edges:].mean())
    return offset, after[:edges] - offset, before


def settling_error(x_transistor, x_model, x_final):
    """100 rms(x_transistor - x_model) / rms(x_model - x_final), percent."""
    x_transistor = np.asarray(x_transistor, dtype=float)
    x_model = np.asarray(x_model, dtype=float)
    if x_transistor.ndim != 1 or x_transistor.shape != x_model.shape or len(x_model) < 2:
        raise ValueError("transistor and model responses must be lists of one length")
    if not (np.all(np.isfinite(x_transistor)) and np.all(np.isfinite(x_model))
            and np.isfinite(x_final)):
        raise ValueError("responses must be finite")
    span = np.sqrt(np.mean((x_model - x_final) ** 2))
    if span == 0:
        raise ValueError("the model's response does not move")
    return 100 * np.sqrt(np.mean((x_transistor - x_model) ** 2)) / span


def model_response(loop, kind, edges):
    if kind == "phase":
        return pll.phase_step(loop, PHASE_STEP_S, edges)
    return pll.frequency_step(loop, FREQ_STEP, edges)


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def main():
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    n = int(os.environ.get("SIGNOFF_N", "32"))
    sim = Sim(env("SIGNOFF_DIR"))
    vmid = bands.vc_mid(vdd)
    level = vdd / 2

    # band and pump code, as the lock bench
    freqs, band = bands.search(sim, vdd, n * pll.F_REF, loaded=True)
    vctrl_points, f_points = bands.tuning(sim, vdd, band, loaded=True)
    coeff, residual = bands.fit(vctrl_points, f_points, vmid)
    code = lock_bench.pump_code(n, bands.kvco_at(coeff, 0.0))
    figure("band", band)
    figure("fit_residual_pct", residual * 100)
    figure("icp_code", code)

    # settling run
    span = max(abs(d) for d in bands.FIT_OFFSETS)
    start = lock_bench.settling_run(sim, vdd, n, (coeff, vmid, span), code)
    figure("settling.close_error_ns", start["close_error"] * 1e9)
    figure("settling.settled", int(start["offset"] is not None))
    figure("settling.cpu_min", start["cpu"] / 60)
    if start["offset"] is None:
        sys.exit("the settling run did not settle, so the steps cannot start in lock")
    figure("settling.static_offset_ps", start["offset"] * 1e12)
    figure("settling.vctrl_end_v", start["vctrl"])
    figure("settling.vc1_end_v", start["vc1"])

    # model from the blocks at this corner
    v_lock = start["vctrl"]
    kvco = bands.kvco_at(coeff, v_lock - vmid)
    timing = model_bench.measure_noc(sim, vdd)
    caps = model_bench.measure_caps(sim, vdd, v_lock, band)
    pump = model_bench.Pump(sim, vdd)
    i_up, i_dn = pump.i_up(code, v_lock), pump.i_dn(code, v_lock)
    loop = pll.Loop(icp=(i_up + i_dn) / 2, kvco=kvco, n=n, c1=caps["c1"], c2=caps["c2"],
                    csc=caps["csc"], t_d=timing["tup"], t_ph1=timing["p1on"],
                    t_ph1_off=timing["p1off"], t_ph2_on=timing["p2on"],
                    t_ph2_off=timing["p2off"], duty=timing["duty"])
    if not pll.stable(loop):
        sys.exit("the model's loop is not stable")
    result = pll.figures_of(loop)
    figure("model.kvco_mhz_per_v", kvco / 1e6)
    figure("model.icp_ua", loop.icp * 1e6)
    for name in ("c1", "c2", "csc"):
        figure(f"model.{name}_pf", caps[name] * 1e12)
    figure("model.alpha", loop.alpha)
    if result["bw"] is not None:
        figure("model.bw_khz", result["bw"] / 1e3)
        figure("model.pm_deg", result["pm"])
    note(f"model at {corner}: Kvco from the loaded band's fit at the settling run's VCTRL, "
         f"Icp the mean of UP and DN at code {code} and that VCTRL, caps and non-overlap "
         f"timing measured as the model bench does (pump table, AC read-out, noc transient)")

    # REF timing in lock
    aligned = lock_bench.align(sim, vdd, n, band, code, start, start["offset"])
    t_ref = aligned["t_ref"]
    first = int(round((aligned["first_fb"] - start["offset"] - aligned["t_d"] - t_ref)
                      / pll.T))
    step_index = first + PRE_EDGES
    edges = step_index + STEP_EDGES
    figure("ref_d_delay_ns", aligned["t_d"] * 1e9)

    # one transistor run a step, side by side
    decks, steps = {}, {}
    for kind in KINDS:
        rises, highs = reference_edges(t_ref, edges, step_index, kind)
        if rises[0] <= RAMP:
            sys.exit(f"REF's first edge at {rises[0] * 1e9:.2f} ns leaves no room for its PWL")
        t_stop = rises[-1] + aligned["t_d"] + 10e-9
        steps[kind] = rises[step_index]
        decks[f"{kind}_step"] = lock_bench.transistor_deck(
            vdd, n, band, code, start["vctrl"], start["vc1"], t_ref, aligned["t_close"],
            t_stop, ref_lines=reference_pwl(vdd, rises, highs), saved=STEP_SAVED)
    cpu = sim.run_side_by_side(decks, 4 * 3600)

    # settling error of each step
    for kind, tag in KINDS.items():
        data = read_raw(os.path.join(sim.workdir, f"{kind}_step.raw"), STEP_SAVED)
        t = data["time"]
        t_refd, err = lock_bench.phase_errors(rising_edges(t, data["v(xpll.ref_d)"], level),
                                              rising_edges(t, data["v(fb)"], level),
                                              aligned["t_close"])
        keep = t_refd < t[-1] - 5e-9
        offset, x_transistor, before = step_response(t_refd[keep], err[keep], steps[kind])
        x_model = model_response(loop, kind, STEP_EDGES)
        x_final = float(model_response(loop, kind, FINAL_EDGES)[-1])
        error = settling_error(x_transistor, x_model, x_final)
        np.savetxt(os.path.join(sim.workdir, f"{kind}_step.txt"),
                   np.column_stack([np.arange(STEP_EDGES), x_transistor, x_model]),
                   fmt="%.6e", header=f"{kind} step at {corner}: REF edge, phase error less "
                   f"the offset (s), schematic then model")
        figure(f"{tag}.first_error_ps", before[0] * 1e12)
        figure(f"{tag}.offset_ps", offset * 1e12)
        figure(f"{tag}.offset_spread_ps", np.ptp(before[-OFFSET_EDGES:]) * 1e12)
        peak = np.argmax(np.abs(x_model))
        figure(f"{tag}.model_peak_ps", x_model[peak] * 1e12)
        figure(f"{tag}.transistor_peak_ps", x_transistor[peak] * 1e12)
        figure(f"{tag}.model_end_ps", x_model[-1] * 1e12)
        figure(f"{tag}.transistor_end_ps", x_transistor[-1] * 1e12)
        figure(f"{tag}_err_pct", error)
        figure(f"{tag}.span_ns", t[-1] * 1e9)
        figure(f"{tag}.cpu_min", cpu[f"{kind}_step"] / 60)
    note("phase_err_pct and freq_err_pct compare the schematic's whole transistor loop, lane "
         "loads included, with the model over the 30 REF edges from the step")
    figure("cpu_min", Sim.cpu_s / 60)


if __name__ == "__main__":
    main()
