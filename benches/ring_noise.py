# ------------------------------------------------------------------------------
# ring_noise.py  ring's impulse sensitivity and device noise at lock
# ------------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

import bands
import noise
import pll
from blocks import BIAS_LOADS, bits, parse_tagged, run_deck
from sim import env, header, inner, read_raw, ring_leaf

# ------------------------------------------------------------------------------
# kicks
# ------------------------------------------------------------------------------
# Sites of stage 0, as (node the charge leaves, node it enters). The other stages
# and the complementary side are the same sites shifted in time by the ring's
# symmetry, so their devices count as copies. The pair's site (out of O0P into T0)
# is the node's less the tail's: the phase is linear in small charges.
def sites():
    return {"node": ("xvco.o0p", "0"), "tail": (inner("xvco.xring.t0"), "0")}
KICK_Q       = 1e-15         # C, the small kick
KICK_SIZES   = (1, 2)        # kicks of 1 and 2 fC: the function's linearity
KICK_WIDTH   = 20e-12        # s, triangle
KICK_PHASES  = 20            # kicks a site, spread over the cycle
KICK_SPACING = 4             # periods between kicks
SETTLE       = 2.0           # periods from a kick to its read-out window
KICK_START   = 10e-9         # s, the ring settled from its .ic
STEP_MAX     = "10p"

PROBED = ("xvco.o0p", "xvco.o0n", "xvco.o3p", "xvco.o3n", "xvco.xring.t0",
          "xvco.xring.vbp", "xvco.xring.vbnf", "xvco.xring.vbnv")


def probes():
    return [f"v({inner(node)})" for node in PROBED]

# ------------------------------------------------------------------------------
# devices of stage 0's P side: ring instance, site, (drain, gate, source, body), copies
# ------------------------------------------------------------------------------
DEVICES = {
    "pair":      ("XM02", "pair", ("o0p", "o3p", "t0", "0"), 8),
    "load_diode": ("XM05", "node", ("o0p", "o0p", "vdd", "vdd"), 8),
    "load_bias": ("XM06", "node", ("o0p", "vbp", "vdd", "vdd"), 8),
    "tail_fixed": ("XM07", "tail", ("t0", "vbnf", "0", "0"), 4),
    "tail_ctrl": ("XM08", "tail", ("t0", "vbnv", "0", "0"), 4),
}
BIAS_POINTS  = 16
F_WHITE      = 1e9           # Hz, channel noise read where flicker is gone


def kick_times(period):
    """(time, site) of every kick: the sites take turns, each walking the cycle."""
    names = list(sites())
    kicks = []
    for k in range(KICK_PHASES * len(names)):
        site = names[k % len(names)]
        step = (k // len(names) + (k % len(names)) / len(names)) / KICK_PHASES
        kicks.append((KICK_START + k * KICK_SPACING * period + step * period, site))
    return kicks


def pulse_train(times):
    points = ["0 0"]
    for t in times:
        points += [f"{t:.6e} 0", f"{t + KICK_WIDTH / 2:.6e} 1", f"{t + KICK_WIDTH:.6e} 0"]
    return " ".join(points)


def ring_lines(vdd, band, v_lock):
    lines = [header(vdd),
             "Vdd vdd 0 {vdd}",
             f"Vct vctrl 0 dc {v_lock:.5f}"]
    lines += [f"Vb{i} b{i} 0 {vdd if b else 0}" for i, b in enumerate(bits(band, 4))]
    lines += ["xbias ib_cp ib_ugb ib_ring ib_mon vdd 0 bias_cgm", *BIAS_LOADS,
              "Vth tail_hold 0 0",
              "xvco vctrl b0 b1 b2 b3 ib_ring tail_hold ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk"
              " vdd vdd 0 vco",
              "* lane stand-ins"]
    lines += [f"CL{i} ph{i} 0 150f" for i in range(8)]
    lines += [bands.ring_start("xvco", vdd), ".options rshunt=1e12"]
    return lines


def isf_decks(vdd, band, v_lock, period):
    """One transient without kicks and one a kick size, side by side, the same
    breakpoints in each: the kicks are transconductors on unit pulse trains, scaled
    by kq."""
    kicks = kick_times(period)
    t_stop = kicks[-1][0] + (KICK_SPACING + 1) * period
    decks = {}
    for size in (0,) + KICK_SIZES:
        lines = ring_lines(vdd, band, v_lock) + [f".param kq={size}"]
        for site, (source, sink) in sites().items():
            times = [t for t, s in kicks if s == site]
            peak = KICK_Q / (KICK_WIDTH / 2)
            lines += [f"Vk_{site} k_{site} 0 PWL({pulse_train(times)})",
                      f"Gk_{site} {source} {sink} k_{site} 0 {{kq*{peak:.4e}}}"]
        lines += [".save " + " ".join(probes()[:2] if size else probes()),
                  f".tran 2p {t_stop:.5e} 0 {STEP_MAX}", ".end", ""]
        decks[f"isf_{size}"] = "\n".join(lines)
    return decks, kicks


# ------------------------------------------------------------------------------
# device noise at bias points of the cycle
# ------------------------------------------------------------------------------
def ring_instances(netlist_path):
    """Instance lines of the ring subcircuit, by name."""
    text = open(netlist_path).read()
    match = re.search(r"^\.subckt ring .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        sys.exit("the ring subcircuit is missing from the netlist")
    lines = match.group(0).replace("\n+", " ").splitlines()
    return {line.split()[0].upper(): line for line in lines if line[:1] in "xX"}


def bias_point_deck(vdd, points):
    """Every device of DEVICES at every bias point, terminals on sources, its drain
    current read as a voltage on 1 ohm; one noise run a device and point.
    points: {probe name: voltages at the bias points}."""
    instances = ring_instances(ring_leaf())
    lines = [header(vdd)]
    runs = []
    for name, (instance, _, nodes, _) in DEVICES.items():
        fields = instances.get(instance)
        if fields is None:
            sys.exit(f"ring instance {instance} is missing")
        fields = fields.split()
        for k in range(BIAS_POINTS):
            tag = f"{name}_{k}"
            level = lambda node: vdd if node == "vdd" else 0.0 if node == "0" else \
                float(points[node][k])
            drain, gate, source, body = (level(node) for node in nodes)
            lines += [f"Vd_{tag} d_{tag} 0 dc {drain:.5f}",
                      f"Vm_{tag} d_{tag} dm_{tag} 0",
                      f"Vg_{tag} g_{tag} 0 dc {gate:.5f} ac 1",
                      f"Vs_{tag} s_{tag} 0 dc {source:.5f}",
                      f"Vb_{tag} b_{tag} 0 dc {body:.5f}",
                      " ".join([f"X{tag}", f"dm_{tag}", f"g_{tag}", f"s_{tag}", f"b_{tag}"]
                               + fields[5:]),
                      f"H_{tag} o_{tag} 0 Vm_{tag} 1"]
            runs.append(tag)
    lines += [".control", "set num_threads=1"]
    for tag in runs:
        lines += [f"noise v(o_{tag}) vg_{tag} dec 10 {noise_band()[0]:.4g} {noise_band()[1]:.4g}",
                  "setplot noise1",
                  "let sv = onoise_spectrum^2",
                  "let fr = frequency",
                  f"echo dn_f $&fr >> @OUT",
                  f"echo dn_{tag} $&sv >> @OUT",
                  "destroy all",
                  f"noise v(o_{tag}) vg_{tag} lin 1 {F_WHITE:.4g} {F_WHITE:.4g}",
                  "setplot noise1",
                  "let sv = onoise_spectrum^2",
                  f"echo dw_{tag} $&sv >> @OUT",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_band():
    return pll.F_LOW / 2, pll.F_HIGH * 2


def device_spectra(values, f_hz):
    """Each device's drain-current noise at every bias point, from the deck's echo
    lines: white (A^2/Hz, one a point) and the flicker excess on f_hz (rows: points)."""
    f_dev = parse_tagged(values, "dn_f")
    if len(f_dev) < 1 or len(f_dev[0]) < 2:
        sys.exit("device noise wrote no frequencies")
    f_dev = f_dev[0]
    if f_dev[0] > f_hz[0] * 1.001 or f_dev[-1] < f_hz[-1] * 0.999:
        sys.exit("device noise does not span the integration band")
    spectra = {}
    for name in DEVICES:
        rows, rows_w = [], []
        for k in range(BIAS_POINTS):
            row, row_w = parse_tagged(values, f"dn_{name}_{k}"), parse_tagged(values, f"dw_{name}_{k}")
            if len(row) != 1 or len(row[0]) != len(f_dev) or len(row_w) != 1 or len(row_w[0]) != 1:
                sys.exit(f"device noise of {name} at bias point {k} is missing")
            rows.append(row[0])
            rows_w.append(row_w[0][0])
        rows, white = np.array(rows), np.array(rows_w)
        if not (np.all(np.isfinite(rows)) and np.all(rows >= 0) and np.all(white >= 0)
                and np.all(np.isfinite(white))):
            sys.exit(f"device noise of {name} is not a spectrum")
        excess = np.clip(rows - white[:, None], 0, None)
        flicker = np.array([np.exp(np.interp(np.log(f_hz), np.log(f_dev), np.log(row + 1e-60)))
                            for row in excess])
        spectra[name] = (white, flicker)
    return spectra


# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------
def measure_ring_noise(sim, vdd, band, v_lock, f_target, f_hz):
    """The function at each site (both kick sizes), the bias points, and each device
    kind's free-running phase PSD on f_hz (rad^2/Hz one-sided, every copy in)."""
    period = 1 / f_target
    decks, kicks = isf_decks(vdd, band, v_lock, period)
    sim.run_side_by_side(decks, 1800)
    runs = {}
    for size in (0,) + KICK_SIZES:
        names = probes()[:2] if size else probes()
        runs[size] = read_raw(os.path.join(sim.workdir, f"isf_{size}.raw"), names)
    cross = {size: noise.rising_crossings(run["time"], run["v(xvco.o0p)"] - run["v(xvco.o0n)"])
             for size, run in runs.items()}
    isf = {size: noise.isf_from_kicks(cross[0], cross[size], kicks, size * KICK_Q,
                                      settle=SETTLE, width=KICK_WIDTH)
           for size in KICK_SIZES}
    for run in isf.values():
        run["pair"] = noise.superpose(run["node"], run["tail"], -1.0)
    small, large = isf[KICK_SIZES[0]], isf[KICK_SIZES[1]]
    linearity = {site: noise.linearity(small[site], large[site]) for site in small}

    # bias points over one cycle before the first kick
    ref, t = runs[0], runs[0]["time"]
    first = cross[0][(cross[0] > KICK_START - 3 * period) & (cross[0] < KICK_START)]
    if len(first) < 2:
        sys.exit("no whole cycle before the first kick")
    start, end = first[-2], first[-1]
    bias_phase = np.arange(BIAS_POINTS) / BIAS_POINTS
    times = start + bias_phase * (end - start)
    points = {node.split(".")[-1]: np.interp(times, t, ref[probe])
              for node, probe in zip(PROBED, probes())}

    values = run_deck(sim, "device_noise", bias_point_deck(vdd, points), 900)
    devices = {}
    for name, (white, flicker) in device_spectra(values, f_hz).items():
        site, copies = DEVICES[name][1], DEVICES[name][3]
        devices[name] = noise.device_phase_psd(f_hz, small[site], bias_phase, white, flicker,
                                               copies=copies)
    return {"isf": small, "isf_large": large, "linearity": linearity, "devices": devices,
            "bias_phase": bias_phase, "points": points}
