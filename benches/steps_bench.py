# ------------------------------------------------------------------------------
# steps_bench.py  model against transistors after REF steps
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np

import bands
import loop_runs
import pll
from blocks import calibrate, measure_noc, measure_release, print_calibration, tau_at
from settle import phase_errors
from sim import (ROOT, Sim, beside, env, figure, header, note, read_raw, rising_edges,
                 signoff_n, vco_drawn)

# ------------------------------------------------------------------------------
# steps and windows
# ------------------------------------------------------------------------------
PHASE_STEP_S   = 1e-9        # REF edges later from the step on
FREQ_STEP      = 0.005       # REF faster from the step on
STEP_EDGES     = 30          # REF edges compared after the step
OFFSET_EDGES   = 4           # last pre-step edges averaged for the offset
PRE_EDGES      = 4           # REF edges from the close to the step, all in the offset
FINAL_EDGES    = 2000        # model edges to its final value
SETTLE_SPAN_S  = 13e-6       # at most, as lock's; stopped at the first check that holds
RAMP           = loop_runs.RAMP

RING_FROM_S    = 100e-9      # DIVCLK edges counted from here to T_PRE, the hold open
LANE           = bands.LUMPED_LANE
LANE_TOL_PCT   = 2.0
LANE_CYCLES    = 4           # 5 to 10 ns at 800 MHz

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
# lumped lane load against the trunk
# ------------------------------------------------------------------------------
def lane_deck(vdd):
    """A converter and driver on each load, from one ring-like pair through
    500 ohm; each driver on its own supply."""
    level = vdd / 2
    lo = 1.0 * vdd / 1.8
    leaves = [f".include {ROOT}/build/xschem/{leaf}.spice" for leaf in ("conv", "pbuf_drv")] \
        if vco_drawn() else []
    return "\n".join([
        header(vdd),
        *leaves,
        f".include {ROOT}/benches/lane_load.spice",
        f".include {ROOT}/benches/{LANE}.spice",
        "Vdd  vdd  0 {vdd}",
        "Vdda vdda 0 {vdd}",
        "Vddb vddb 0 {vdd}",
        "Vddl vddl 0 {vdd}",
        "* ring-like pair at 800 MHz",
        f"Vp sp 0 pulse({lo:.4f} {vdd} 0 150p 150p 475p 1.25n)",
        f"Vn sn 0 pulse({vdd} {lo:.4f} 0 150p 150p 475p 1.25n)",
        "Rp sp inp 500",
        "Rn sn inn 500",
        "* a on the trunk, b on the lumped load",
        "xca inp inn mida mida_c vdd 0 conv",
        "xda mida pha vdda 0 pbuf_drv",
        "xla pha vddl 0 lane_load",
        "xcb inp inn midb midb_c vdd 0 conv",
        "xdb midb phb vddb 0 pbuf_drv",
        f"xlb phb vddl 0 {LANE}",
        f".options {bands.SPICE_OPTIONS}",
        ".control",
        "set num_threads=1",
        "tran 5p 12n 0 5p",
        "* the driver is two inverters: each PH edge follows MID's edge alike",
        f"meas tran mr when v(mida)={level} rise=4",
        f"meas tran mf when v(mida)={level} fall=4",
        f"meas tran ar when v(pha)={level} rise=1 td=$&mr",
        f"meas tran af when v(pha)={level} fall=1 td=$&mf",
        f"meas tran br when v(phb)={level} rise=1 td=$&mr",
        f"meas tran bf when v(phb)={level} fall=1 td=$&mf",
        "meas tran qa integ i(vdda) from=5n to=10n",
        "meas tran qb integ i(vddb) from=5n to=10n",
        "echo lane $&mr $&mf $&af $&bf $&ar $&br $&qa $&qb",
        ".endc",
        ".end", ""])


def lane_errors(log_text):
    """From the lane run's line: the worse edge's delay error and the charge
    error, percent, then the trunk's mean delay (s) and charge a cycle (C)."""
    rows = [l.split()[1:] for l in log_text.splitlines() if l.startswith("lane ")]
    if len(rows) != 1 or len(rows[0]) != 8:
        raise ValueError(f"{len(rows)} comparison lines of 8 values, not 1")
    mr, mf, af, bf, ar, br, qa, qb = (float(x) for x in rows[0])
    if min(ar - mr, af - mf, br - mr, bf - mf) <= 0 or qa >= 0 or qb >= 0:
        raise ValueError("a driver edge comes before its input, or a supply gives no charge")
    delay = max(abs(br - ar) / (ar - mr), abs(bf - af) / (af - mf)) * 100
    charge = abs(qb - qa) / abs(qa) * 100
    return delay, charge, (ar - mr + af - mf) / 2, -qa / LANE_CYCLES


def lane_check(sim, vdd):
    """Driver delay (each edge) and supply charge on the lumped load against
    the trunk, within LANE_TOL_PCT."""
    try:
        delay, charge, t_trunk, q_trunk = lane_errors(sim.run("lane", lane_deck(vdd), 900))
    except ValueError as e:
        sys.exit(f"the lane run: {e}")
    figure("lane.delay_trunk_ps", t_trunk * 1e12)
    figure("lane.charge_trunk_fc", q_trunk * 1e15)
    figure("lane_delay_err_pct", delay)
    figure("lane_charge_err_pct", charge)
    return delay <= LANE_TOL_PCT and charge <= LANE_TOL_PCT


# ------------------------------------------------------------------------------
# ring on frequency
# ------------------------------------------------------------------------------
def ring_frequency(data, level):
    """The open transistor loop's DIVCLK rate from RING_FROM_S on."""
    edges = rising_edges(data["time"], data["v(xpll.divclk)"], level)
    edges = edges[edges > RING_FROM_S]
    if len(edges) < 20:
        sys.exit(f"{len(edges)} DIVCLK edges after {RING_FROM_S * 1e9:.0f} ns, not 20")
    return (len(edges) - 1) / (edges[-1] - edges[0])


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
    n = signoff_n((32,))
    sim = Sim(env("SIGNOFF_DIR"))
    vmid = bands.vc_mid(vdd)
    level = vdd / 2

    # band, fit and trim on counts on the lumped lanes the steps run on; beside
    # them the lanes against the trunk, the dividers' release and the clocks
    with beside() as side:
        lane_run = side.submit(lane_check, sim, vdd)
        release_run = side.submit(measure_release, sim, vdd)
        noc_run = side.submit(measure_noc, sim, vdd)
        cal = calibrate(sim, vdd, n, loaded=True, lane=LANE)
        lane_ok, tlat, timing = lane_run.result(), release_run.result(), noc_run.result()
    print_calibration(cal, figure)
    band, code, coeff = cal["band"], cal["code"], cal["coeff"]
    if not lane_ok:
        note(f"the lumped lane load misses the trunk by more than {LANE_TOL_PCT} %; "
             "the steps still run on it (rows lane_delay, lane_charge)")

    # settling run, the open ring's pre-run beside it
    deck = {"lane": LANE}
    figure("release_latency_ns", tlat * 1e9)
    with beside() as side:
        pre_run = side.submit(loop_runs.shared_pre_run, sim, vdd, n, band, code, cal["v_lock"],
                              **deck)
        start = loop_runs.settling_run_until_settled(sim, vdd, n, (coeff, vmid, cal["span"]),
                                                     code, tlat, SETTLE_SPAN_S)
        pre = pre_run.result()
    figure("settling.close_error_ns", start["close_error"] * 1e9)
    figure("settling.settled", int(start["offset"] is not None))
    figure("settling.span_us", (start["span"] - start["t_close"]) * 1e6)
    figure("settling.drift_ps", start["drift"] * 1e12)
    figure("settling.cpu_min", start["cpu"] / 60)
    if start["offset"] is None:
        sys.exit("the settling run did not settle, so the steps cannot start in lock")
    figure("settling.static_offset_ps", start["offset"] * 1e12)
    figure("settling.vctrl_end_v", start["vctrl"])
    figure("settling.vc1_end_v", start["vc1"])

    # model from the blocks at this corner
    v_lock = start["vctrl"]
    kvco = bands.kvco_at(coeff, v_lock - vmid)
    caps, pump = cal["caps"], cal["pump"]
    i_up, i_dn = pump.i_up(code, v_lock), pump.i_dn(code, v_lock)
    # the control line's pole at the settled VCTRL, from the fit levels' AC runs
    tau = tau_at(cal["tau_vctrl"], cal["taus"], v_lock)
    figure("model.control_pole_mhz", 1e-6 / (2 * math.pi * tau))
    loop = pll.Loop(icp=(i_up + i_dn) / 2, kvco=kvco, n=n, c1=caps["c1"], c2=caps["c2"],
                    csc=caps["csc"], t_d=timing["tup"], t_ph1=timing["p1on"],
                    t_ph1_off=timing["p1off"], t_ph2_on=timing["p2on"],
                    t_ph2_off=timing["p2off"], duty=timing["duty"],
                    ring_poles=(1 / (2 * math.pi * tau),))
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

    # the open ring at the fit's lock point, then REF timing in lock
    f_ring = ring_frequency(pre, level)
    figure("ring.f_mhz", f_ring / 1e6)
    figure("ring.start_error_ppm", (f_ring / (n * pll.F_REF) - 1) * 1e6)
    aligned = loop_runs.align(sim, vdd, n, band, code, start, start["offset"], pre, **deck)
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
        decks[f"{kind}_step"] = loop_runs.transistor_deck(
            vdd, n, band, code, start["vctrl"], start["vc1"], t_ref, aligned["t_close"],
            t_stop, ref_lines=reference_pwl(vdd, rises, highs), saved=STEP_SAVED, **deck)
    cpu = sim.run_side_by_side(decks, 4 * 3600)

    # settling error of each step
    for kind, tag in KINDS.items():
        data = read_raw(os.path.join(sim.workdir, f"{kind}_step.raw"), STEP_SAVED)
        t = data["time"]
        t_refd, err = phase_errors(rising_edges(t, data["v(xpll.ref_d)"], level),
                                   rising_edges(t, data["v(fb)"], level), aligned["t_close"])
        keep = t_refd < t[-1] - 5e-9
        offset, x_transistor, before = step_response(t_refd[keep], err[keep], steps[kind])
        x_model = model_response(loop, kind, STEP_EDGES)
        x_final = float(model_response(loop, kind, FINAL_EDGES)[-1])
        error = settling_error(x_transistor, x_model, x_final)
        np.savetxt(os.path.join(sim.workdir, f"{kind}_step.txt"),
                   np.column_stack([np.arange(STEP_EDGES), x_transistor, x_model]),
                   fmt="%.6e", header=f"{kind} step at {corner}: REF edge, phase error less "
                   f"the offset (s), transistors then model")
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
    source = "schematic, the vco extracted" if vco_drawn() else "schematic"
    note(f"phase_err_pct and freq_err_pct compare the whole transistor loop ({source}; lane "
         "loads lumped, started from the settling run's VCTRL and VC1 as they are) with the "
         "model over the 30 REF edges from the step")
    figure("cpu_min", Sim.cpu_s / 60)


if __name__ == "__main__":
    main()
