# ------------------------------------------------------------------------------
# loop_runs.py  settling and transistor decks of the whole loop
# ------------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np

import bands
import pll
import store
from settle import SETTLE_EDGES, drift_of, phase_errors, settled
from sim import ROOT, Session, Sim, header, note, read_raw, rising_edges

# ------------------------------------------------------------------------------
# spans
# ------------------------------------------------------------------------------
EARLY_FB_S       = 1e-9        # FB gains this on REF_D a period in the second settling run ...
EARLY_SPAN_S     = 3.2e-6      # ... for its close and acquisition, beside the first
T_CLOSE          = 120e-9      # PRECHARGE until here (transistor runs); spans count from it
SETTLE_SPAN_S    = 13e-6       # at most; LOCKED comes after 5 windows of 64 REF cycles
SETTLE_MIN_S     = 3.2e-6      # first check of a run stopped once settled ...
SETTLE_CHECK_S   = 0.4e-6      # ... and the checks after it
STEP_SETTLE      = "100p"
KICK_OFFSET_S    = 300e-12     # transistor run starts this far from the offset
TRANSISTOR_EDGES = 14          # REF cycles of the transistor run
T_PRE            = 150e-9      # pre-run span, FB edges only
POWER_SPAN_S     = 0.5e-6
REF_DELAY_S      = 10e-9
RAMP             = 100e-12

SETTLE_SAVED = ["v(ref)", "v(ref_d)", "v(fb)", "v(vctrl)", "v(vc1)", "v(locked)",
                "v(vc_low)", "v(vc_high)", "v(cp_en)", "v(hold)"]
TRAN_SAVED = ["v(ref)", "v(xpll.ref_d)", "v(fb)", "v(xpll.divclk)", "v(vctrl)",
              "v(xpll.vc1)", "i(vdd)", "v(cp_en)"]


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
# The ring starts from .ic with TAIL_HOLD high, as in the logic's BIAS_WAIT, and
# the hold opens at TAIL_RELEASE_S, once the start's kick on IB_RING has
# decayed (about 40 ns), so the tail filter is left at its settled value.
TAIL_RELEASE_S   = 90e-9


def supplies_and_controls(vdd, code, t_close, vc_force):
    icp = [(code >> i) & 1 for i in range(7)]
    lines = ["Vdd  vdd  0 {vdd}",
             "* reference driver on its own supply",
             "Vddr vddr 0 {vdd}"]
    lines += [f"Vi{i} icp{i} 0 {vdd if bit else 0}" for i, bit in enumerate(icp)]
    lines += ["Vfu force_up   0 0",
              "Vfd force_dn   0 0",
              "Vts trim_short 0 0",
              "Vdh div_hold   0 0",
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


def core_and_oscillator(n, band_fit, tlat, hold, speed=1.0):
    """Detector, pump, filter, clocks, bias and monitor in transistors, the
    divider's release flip-flop among them; the ring and dividers a phase
    integrator fitted to the band, held while `hold` is high. speed scales the
    fitted f(VCTRL)."""
    coeff = np.asarray(band_fit[0]) * speed
    vmid, span = band_fit[1], band_fit[2]
    return ["xcore ref icp0 icp1 icp2 icp3 icp4 icp5 icp6 cp_en force_up force_dn"
            " vc_force trim_short fb vc_low vc_high vctrl vc1 ref_d ib_ring div_hold hold"
            " vdd 0 pll_core",
            "",
            "* ring and dividers, fitted to the band at this corner",
            f"xosc vctrl ib_ring {hold} fb vdd 0 osc_fb"
            f" f0={coeff[0]:.9e} f1={coeff[1]:.9e} f2={coeff[2]:.9e} f3={coeff[3]:.9e}"
            f" vmid={vmid:.5f} vlo={vmid - span:.5f} vhi={vmid + span:.5f}"
            f" n={n} fref={pll.F_REF:.6e} tlat={tlat:.6e}"]


def settling_deck(vdd, n, band_fit, code, tlat, speed=1.0, span=SETTLE_SPAN_S):
    """Precharged to VC_MID; the sequencer closes the loop through the
    divider's release on REF_D, and detects lock."""
    vmid = band_fit[1]
    icp = [(code >> i) & 1 for i in range(7)]
    lines = [header(vdd),
             f".include {ROOT}/spice/pll.spice",
             f".include {ROOT}/behav/osc_fb.spice",
             "Vdd  vdd  0 {vdd}",
             "* reference driver on its own supply",
             "Vddr vddr 0 {vdd}"]
    lines += [f"Vi{i} icp{i} 0 {vdd if bit else 0}" for i, bit in enumerate(icp)]
    lines += ["Vfu force_up 0 0",
              "Vfd force_dn 0 0"]
    lines += reference(vdd, REF_DELAY_S)
    lines += core_and_oscillator(n, band_fit, tlat, "hold", speed)
    lines += ["",
              "* sequencer and lock detection, the RTL through Icarus",
              f"Vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 5n 0 5.1n {vdd})",
              f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f}"
              " rise_delay=1p fall_delay=1p)",
              f".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0"
              " t_rise=100p t_fall=100p)",
              ".model close_logic d_cosim simulation=\"ivlng\" sim_args=[\"close_cosim.vvp\"]",
              "aadc [ref fb rst vc_low vc_high] [dref dfb drst dlow dhigh] to_logic",
              "adut [dref dfb drst dlow dhigh] [dcp dvf dts ddh dlocked] close_logic",
              "adac [dcp dvf dts ddh dlocked] [cp_en vc_force trim_short div_hold locked]"
              " to_analog",
              "",
              f".ic v(vctrl)={vmid:.6f} v(vc1)={vmid:.6f}",
              f".options {bands.SPICE_OPTIONS}",
              f".save {' '.join(SETTLE_SAVED)}",
              f".tran 50p {T_CLOSE + span:.6e} 0 {STEP_SETTLE}",
              ".end", ""]
    return "\n".join(lines)


def transistor_deck(vdd, n, band, code, vctrl, vc1, t_ref, t_close, t_stop,
                    ref_lines=None, saved=TRAN_SAVED, lane="lane_load", edit=None):
    """Whole PLL with its lane loads; VCTRL = None precharges to VCM. ref_lines
    replace the periodic REF that starts at t_ref; edit, if given, rewrites the
    deck's lines (a bench's own copy of the top level)."""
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
    lines += ["* the logic's tail hold opens after BIAS_WAIT",
              f"Vthi thi 0 pwl(0 0 {TAIL_RELEASE_S:.6e} 0 {TAIL_RELEASE_S + RAMP:.6e} {vdd})",
              "xthdrv thi 0 0 vddr vddr tail_hold sky130_fd_sc_hd__clkinv_4"]
    lines += ["xpll ref b0 b1 b2 b3 icp0 icp1 icp2 icp3 icp4 icp5 icp6 nsel0 nsel1 cp_en"
              " force_up force_dn vc_force trim_short div_hold tail_hold"
              " ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vc_low vc_high vctrl vdd 0 pll"]
    lines += [f"xl{k} ph{k} vddl 0 {lane}" for k in range(8)]
    lines += [bands.ring_start("xpll.xvco", vdd)]
    if vctrl is not None:
        lines.append(f".ic v(vctrl)={vctrl:.6f} v(xpll.vc1)={vc1:.6f}")
    lines += [
              f".options {bands.SPICE_OPTIONS}",
              f".save {' '.join(saved)}",
              f".tran 25p {t_stop:.6e} 0 {bands.STEP_LIMIT}",
              ".end", ""]
    if edit is not None:
        lines = edit(lines)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def cosim_model(workdir):
    """The RTL of the settling decks, compiled once a run folder (runs beside
    each other load the same file)."""
    vvp = os.path.join(workdir, "close_cosim.vvp")
    if os.path.exists(vvp):
        return
    sources = [os.path.join(ROOT, "rtl", name)
               for name in ("fb_count.sv", "lock_detect.sv", "pll_seq.sv", "close_cosim.sv")]
    proc = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "rtl"), "-o", vvp]
                          + sources,
                          capture_output=True, text=True)
    if proc.returncode != 0 or not os.path.exists(vvp):
        sys.exit(f"iverilog failed: {proc.stderr.strip()[:400]}")


def settling_figures(t, data, vdd):
    """Phase error from the close (CP_EN's rise), the lock criterion and the run's end state."""
    level = vdd / 2
    closes = rising_edges(t, data["v(cp_en)"], level)
    if len(closes) == 0:
        return None
    t_close = float(closes[0])
    t_fb = rising_edges(t, data["v(fb)"], level)
    t_refd, err = phase_errors(rising_edges(t, data["v(ref_d)"], level), t_fb, t_close)
    # the last edge is judged only once a whole half period may follow it
    keep = t_refd < t[-1] - 20e-9
    t_refd, err = t_refd[keep], err[keep]
    if len(err) < SETTLE_EDGES:
        return None
    # settled from the first window that holds; the offset is the last window's
    start, _ = settled(err)
    end, offset = settled(err[-SETTLE_EDGES:])
    if end is None:
        start = offset = None
    locked_up = rising_edges(t, data["v(locked)"], level)
    after = t > t_close + 40e-9
    first_fb = t_fb[t_fb > t_close]
    return {
        "t_close": t_close,
        "t_refd": t_refd,
        "err": err,
        "close_error": float(err[0]),
        "first_up": float(first_fb[0] - t_close) if len(first_fb) else None,
        "cp_en_rises": len(closes),
        "settle_index": start,
        "settle_t": float(t_refd[start + SETTLE_EDGES - 1]) if start is not None else None,
        "offset": offset,
        "drift": drift_of(err[-SETTLE_EDGES:]),
        "locked_t": float(locked_up[0]) if len(locked_up) else None,
        "locked_end": bool(data["v(locked)"][-1] > level),
        "locked_rises": len(locked_up),
        "vctrl": float(data["v(vctrl)"][-1]),
        "vc1": float(data["v(vc1)"][-1]),
        "vctrl_min": float(data["v(vctrl)"][after].min()),
        "vctrl_max": float(data["v(vctrl)"][after].max()),
        "vc_low_rises": len(rising_edges(t[after], data["v(vc_low)"][after], level)),
        "vc_high_rises": len(rising_edges(t[after], data["v(vc_high)"][after], level)),
        "span": float(t[-1]),
    }


def write_errors(sim, name, s):
    with open(os.path.join(sim.workdir, name + "_error.txt"), "w") as f:
        for tr, e in zip(s["t_refd"], s["err"]):
            f.write(f"{tr:.6e} {e:.6e}\n")


def settling_result(sim, name, s, cpu):
    """A settling run's figures with its CPU time; its errors written for the plot."""
    if s is None:
        sys.exit(f"the {name} run shows no close or fewer than {SETTLE_EDGES} REF_D edges "
                 "after it")
    write_errors(sim, name, s)
    return dict(s, cpu=cpu)


def settling_run_until_settled(sim, vdd, n, band_fit, code, tlat, span=SETTLE_SPAN_S,
                               name="settling"):
    """The settling run, stopped at the first check after SETTLE_MIN_S at which
    its last SETTLE_EDGES errors hold, or at the end of its span. The steps and
    lock benches of a corner run the same deck, so it runs once for both."""
    deck = settling_deck(vdd, n, band_fit, code, tlat, 1.0, span)
    arguments = (vdd, n, [float(c) for c in band_fit[0]], float(band_fit[1]),
                 float(band_fit[2]), code, float(tlat), span)
    s, run = store.shared(name, arguments, [deck],
                          lambda: settling_session(sim, vdd, name, deck, span))
    if run != sim.workdir:
        write_errors(sim, name, s)
        note(f"the {name} run is the one made in {run}")
    return s


def settling_session(sim, vdd, name, deck, span):
    cosim_model(sim.workdir)
    session = Session(sim.workdir, name, deck, SETTLE_SAVED)
    t_stop = T_CLOSE + SETTLE_MIN_S
    try:
        while True:
            table = session.run_to(t_stop, 3 * 3600)
            t = table[:, 0]
            if t[-1] < t_stop:
                sys.exit(f"the {name} run ended at {t[-1] * 1e6:.3f} us, before its stop")
            data = {vector: table[:, k + 1] for k, vector in enumerate(SETTLE_SAVED)}
            s = settling_figures(t, data, vdd)
            if s is not None and s["offset"] is not None:
                break
            if t_stop >= T_CLOSE + span:
                break
            t_stop = min(t_stop + SETTLE_CHECK_S, T_CLOSE + span)
    finally:
        cpu = session.close()
    return settling_result(sim, name, s, cpu)


def pre_deck(vdd, n, band, code, vctrl, vc1, **deck):
    """The loop open from VCTRL and VC1 for T_PRE, REF from REF_DELAY_S."""
    return transistor_deck(vdd, n, band, code, vctrl, vc1, REF_DELAY_S, 1.0, T_PRE, **deck)


def pre_run(sim, name, vdd, n, band, code, vctrl, vc1, **deck):
    sim.run(name, pre_deck(vdd, n, band, code, vctrl, vc1, **deck), 3600, raw=True)
    return read_raw(os.path.join(sim.workdir, name + ".raw"), TRAN_SAVED)


def shared_pre_run(sim, vdd, n, band, code, v_lock, **deck):
    """The pre-run from the band fit's lock point, run once for the steps and
    lock benches of a corner (start_pre_run tells why it starts there)."""
    pre, run = store.shared("prerun", (vdd, n, band, code, v_lock, sorted(deck.items())),
                            [pre_deck(vdd, n, band, code, v_lock, v_lock, **deck)],
                            lambda: pre_run(sim, "prerun", vdd, n, band, code, v_lock, v_lock,
                                            **deck))
    if run != sim.workdir:
        note(f"the pre-run is the one made in {run}")
    return pre


def start_pre_run(sim, name, vdd, n, band, code, v_lock, **deck):
    """The pre-run from the band fit's lock point, started beside the settling
    run: FB's timing over T_PRE moves by about 25 ps for the 0.4 mV between
    that point and the settled VCTRL, which align's second pre-run takes out."""
    return sim.start(name, pre_deck(vdd, n, band, code, v_lock, v_lock, **deck))


def finish_pre_run(sim, run):
    sim.finish(run, 3600)
    return read_raw(os.path.join(sim.workdir, run["name"] + ".raw"), TRAN_SAVED)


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

    # REF_D leads the first judged FB edge by the settling run's offset
    k = int(np.ceil((T_PRE - 20e-9 - fb[-1]) / period))
    first_fb = fb[-1] + max(k, 1) * period
    t_ref = (first_fb - start["offset"] - t_d) % 40e-9
    while t_ref < 2e-9:
        t_ref += 40e-9
    t_close = first_fb - period / 2

    # second pre-run: the same deck up to the first judged edge, REF then
    # moved by what that edge missed the aim by. The loop closes only half a
    # period before that edge, so REF moves it little (the lock bench's first
    # error lands within 5 ps of its aim), and the steps and lock benches of a
    # corner share one run at the offset.
    stop = first_fb + 3e-9
    text = transistor_deck(vdd, n, band, code, start["vctrl"], start["vc1"], t_ref, t_close,
                           stop, **deck)
    measure = lambda: second_pre_run(sim, text, level, t_close)
    if "edit" in deck:
        miss = measure()
    else:
        arguments = (vdd, n, band, code, start["vctrl"], start["vc1"], t_ref, t_close, stop,
                     sorted(deck.items()))
        miss, run = store.shared("prerun2", arguments, [text], measure)
        if run != sim.workdir:
            note(f"the second pre-run is the one made in {run}")
    t_ref -= aim - miss
    return {"t_ref": t_ref, "t_close": t_close, "first_fb": first_fb, "t_d": t_d,
            "fb_period": period}


def second_pre_run(sim, text, level, t_close):
    """The first judged edge's phase error."""
    sim.run("prerun2", text, 3600, raw=True)
    pre = read_raw(os.path.join(sim.workdir, "prerun2.raw"), TRAN_SAVED)
    _, err = phase_errors(rising_edges(pre["time"], pre["v(xpll.ref_d)"], level),
                          rising_edges(pre["time"], pre["v(fb)"], level), t_close)
    if len(err) != 1:
        sys.exit(f"the second pre-run shows {len(err)} REF_D edges after the close, not 1")
    return float(err[0])
