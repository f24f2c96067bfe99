# ------------------------------------------------------------------------------
# power_blocks.py  locked loop's supply power by block
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

from blocks import calibrate, measure_release, print_calibration
from loop_runs import (POWER_SPAN_S, SETTLE_SPAN_S, TRAN_SAVED, TRANSISTOR_EDGES, align,
                       finish_pre_run, settling_run_until_settled, start_pre_run,
                       transistor_deck)
from settle import counts_per_period, phase_errors
from sim import (ROOT, Sim, beside, env, figure, note, read_raw, rising_edges, subcircuits,
                 vco_drawn)

SUM_TOLERANCE = 0.01          # blocks' sum against the main supply
LOCK_ERROR_S  = 100e-12       # every error of the run this near the static offset
SLAVE_NODE    = "a_891_413#"  # sky130_fd_sc_hd__dfxtp_1 slave latch, low with Q
START_KEYS    = ("vctrl", "vc1", "band", "code")

# figure names where the cell's own will not do, by cell and supply pin
LABELS = {("vco", "VDDR"): "ring",
          ("vco", "VDD"): "phase_path",
          ("sky130_fd_sc_hd__dfxtp_1", None): "hold_ff"}


# ------------------------------------------------------------------------------
# bench copy of the top levels, a supply node for each block
# ------------------------------------------------------------------------------
def pin_names():
    """Pins of every subcircuit the deck can reach, by lower-case cell name."""
    texts = [open(env("SIGNOFF_NETLIST")).read()]
    if not vco_drawn():
        texts.append(open(os.path.join(ROOT, "spice", "vco.spice")).read())
    pins = {}
    for text in texts:
        for name, cell in subcircuits(text).items():
            pins[name] = [p.upper() for p in cell["pins"]]
    return pins


def label_of(cell, pin):
    return LABELS.get((cell, pin)) or LABELS.get((cell, None)) or cell


def split_instance(line, pins):
    """An instance line with each VDD net moved to a node of the block's own;
    returns the line and [(node, label)]."""
    words = line.split()
    last = max(k for k, w in enumerate(words) if "=" not in w)
    name, nets, cell = words[0], words[1:last], words[last]
    known = pins.get(cell.lower())
    if known is not None and len(known) != len(nets):
        sys.exit(f"{name} has {len(nets)} nets, {cell} has {len(known)} pins")
    supplies = []
    for k, net in enumerate(nets):
        if net.upper() != "VDD":
            continue
        pin = known[k] if known is not None else None
        label = label_of(cell.lower(), pin if pin in ("VDD", "VDDR") else None)
        node = f"vdd_{label}"
        nets[k] = node
        if (node, label) not in supplies:
            supplies.append((node, label))
    return " ".join([name] + nets + [cell] + words[last + 1:]), supplies


def split_supplies():
    """pll_core and pll from spice/pll.spice as pll_core_power and pll_power,
    every block's supply a port; the product netlist itself is not touched."""
    cells = subcircuits(open(os.path.join(ROOT, "spice", "pll.spice")).read())
    pins = pin_names()
    text, supplies = [], {}
    for name in ("pll_core", "pll"):
        body, own = [], []
        for line in cells[name]["body"]:
            words = line.split()
            if words[0].lower().startswith("x") and words[-1].lower() == "pll_core":
                extra = [node for node, _ in supplies["pll_core"]]
                body.append(" ".join(words[:-1] + extra + ["pll_core_power"]))
                own += supplies["pll_core"]
                continue
            if words[0].lower().startswith("x"):
                line, found = split_instance(line, pins)
                own += found
            body.append(line)
        nodes = [node for node, _ in own]
        if len(set(nodes)) != len(nodes):
            sys.exit(f"two blocks of {name} share a supply name: {nodes}")
        supplies[name] = own
        text += [f".subckt {name}_power {' '.join(cells[name]['pins'] + nodes)}"] + body
        text += [f".ends {name}_power", ""]
    return "\n".join(text), supplies["pll"]


def block_meters(workdir):
    """The deck edit that puts pll_power in place of pll with a 0 V source from
    VDD into each block's supply, and the sources' names and blocks."""
    text, supplies = split_supplies()
    path = os.path.join(workdir, "pll_power.spice")
    with open(path, "w") as f:
        f.write(text)
    meters = [f"vp_{label}" for _, label in supplies]
    include = f".include {ROOT}/spice/pll.spice"

    def edit(lines):
        top = [k for k, line in enumerate(lines) if line.startswith("xpll ")]
        if lines.count(include) != 1 or len(top) != 1 or not lines[top[0]].endswith(" vdd 0 pll"):
            sys.exit("the transistor deck no longer has the include and xpll line this bench edits")
        lines = list(lines)
        lines[lines.index(include)] = f".include {path}"
        k = top[0]
        lines[k] = lines[k][:-len("pll")] + " ".join(node for node, _ in supplies) + " pll_power"
        lines[k + 1:k + 1] = ["* each block's supply through its own ammeter"] + \
            [f"{m} vdd {node} 0" for m, (node, _) in zip(meters, supplies)] + \
            ["* The hold flip-flop's operating point lands either way. With the ammeters it",
             "* gave HOLD high, so the dividers waited for REF_D and FB followed REF. HOLD",
             "* starts low, as in the lock bench's deck, set at the kit cell's slave latch",
             "* too, because the output alone returns high.",
             f".ic v(xpll.hold)=0 v(xpll.xcore.xhold.{SLAVE_NODE})=0"]
        return lines

    return edit, meters, [label for _, label in supplies]


# ------------------------------------------------------------------------------
# start in lock
# ------------------------------------------------------------------------------
def given_start():
    """VCTRL, VC1, band and code from --at, all four or none."""
    values = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in START_KEYS}
    if not any(values.values()):
        return None
    if not all(values.values()):
        sys.exit(f"give all of {', '.join(START_KEYS)} with --at, or none")
    try:
        return {"vctrl": float(values["vctrl"]), "vc1": float(values["vc1"]),
                "band": int(float(values["band"])), "code": int(float(values["code"])),
                "offset": 0.0}
    except ValueError:
        sys.exit(f"unreadable start values {values}")


def settled_start(sim, vdd, n, edit):
    """Band and code from the lock bench's calibration, VCTRL and VC1 from its
    settling run, and the pre-run beside that run."""
    with beside() as side:
        release_run = side.submit(measure_release, sim, vdd)
        cal = calibrate(sim, vdd, n, loaded=True)
        tlat = release_run.result()
    print_calibration(cal, figure)
    band, code = cal["band"], cal["code"]
    band_fit = (cal["coeff"], cal["vmid"], cal["span"])
    pre_run = start_pre_run(sim, "prerun", vdd, n, band, code, cal["v_lock"], edit=edit)
    try:
        s = settling_run_until_settled(sim, vdd, n, band_fit, code, tlat, SETTLE_SPAN_S)
        pre = finish_pre_run(sim, pre_run)
    finally:
        sim.stop([pre_run])
    figure("settling.cpu_min", s["cpu"] / 60)
    if s["offset"] is None:
        sys.exit("the settling run did not settle")
    return {"vctrl": s["vctrl"], "vc1": s["vc1"], "band": band, "code": code,
            "offset": s["offset"]}, pre


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def mean_over(t, x, span):
    return np.trapezoid(x[span], t[span]) / (t[span][-1] - t[span][0])


def main():
    vdd = float(env("SIGNOFF_VDD"))
    n = int(os.environ.get("SIGNOFF_N", "32"))
    sim = Sim(env("SIGNOFF_DIR"))
    level = vdd / 2

    edit, meters, labels = block_meters(sim.workdir)
    start = given_start()
    if start is None:
        start, pre = settled_start(sim, vdd, n, edit)
        note("start: band and code from the calibration, VCTRL and VC1 from the settling run")
    else:
        pre = None
        note("start: VCTRL, VC1, band and code as given, FB aimed at REF_D")
    figure("start.vctrl_v", start["vctrl"])
    figure("start.vc1_v", start["vc1"])
    figure("start.band", start["band"])
    figure("start.icp_code", start["code"])
    figure("start.offset_ps", start["offset"] * 1e12)

    # REF placed so that FB's first judged edge meets the static offset, the
    # pre-runs on the same deck
    band, code = start["band"], start["code"]
    timing = align(sim, vdd, n, band, code, start, start["offset"], pre, edit=edit)
    t_stop = timing["first_fb"] + TRANSISTOR_EDGES * 40e-9 + 10e-9
    deck = transistor_deck(vdd, n, band, code, start["vctrl"], start["vc1"], timing["t_ref"],
                           timing["t_close"], t_stop,
                           saved=TRAN_SAVED + [f"i({m})" for m in meters], edit=edit)

    cpu0 = Sim.cpu_s
    sim.run("power", deck, 4 * 3600, raw=True)
    figure("power_run.cpu_min", (Sim.cpu_s - cpu0) / 60)
    data = read_raw(os.path.join(sim.workdir, "power.raw"),
                    TRAN_SAVED + [f"i({m})" for m in meters])
    t = data["time"]

    # still in lock: N DIVCLK edges a FB period, the error near the offset
    t_refd, err = phase_errors(rising_edges(t, data["v(xpll.ref_d)"], level),
                               rising_edges(t, data["v(fb)"], level), timing["t_close"])
    err = err[t_refd < t[-1] - 5e-9]
    t_fb = rising_edges(t, data["v(fb)"], level)
    t_div = rising_edges(t, data["v(xpll.divclk)"], level)
    counts = counts_per_period(t_fb[t_fb > timing["t_close"]], t_div)
    counted = len(counts) >= TRANSISTOR_EDGES - 2 and all(c == n for c in counts)
    near = bool(np.max(np.abs(err - start["offset"])) <= LOCK_ERROR_S)
    span = t >= t[-1] - POWER_SPAN_S
    inside = t_div[t_div >= t[span][0]]
    figure("err_first_ps", err[0] * 1e12)
    figure("err_last_ps", err[-1] * 1e12)
    figure("divclk_mhz", (len(inside) - 1) / (inside[-1] - inside[0]) / 1e6)
    figure("err_from_offset_ps", float(np.max(np.abs(err - start["offset"]))) * 1e12)
    figure("count_ok", int(counted))
    figure("locked", int(counted and near))
    figure("span_ns", (t[span][-1] - t[span][0]) * 1e9)

    # power by block
    blocks = {label: vdd * mean_over(t, data[f"i({m})"], span) for m, label in zip(meters, labels)}
    whole = -vdd * mean_over(t, data["i(vdd)"], span)
    total = sum(blocks.values())
    for label, watts in blocks.items():
        figure(f"{label}_mw", watts * 1e3)
    figure("sum_mw", total * 1e3)
    figure("whole_mw", whole * 1e3)
    figure("sum_error_pct", (total - whole) / whole * 100)
    figure("cpu_min", Sim.cpu_s / 60)
    if not (counted and near):
        sys.exit("the run left lock: see count_ok and err_from_offset_ps")
    if abs(total - whole) > SUM_TOLERANCE * abs(whole):
        sys.exit(f"the blocks add to {total * 1e3:.3f} mW against {whole * 1e3:.3f} mW "
                 "from the main supply")
