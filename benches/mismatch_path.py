# ------------------------------------------------------------------------------
# mismatch_path.py  one phase path's spread by device
# ------------------------------------------------------------------------------
import os
import re
import sys

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from phases_post import LANES, MIN_CYCLES, crossings
from sim import ROOT, Sim, env, figure, note, read_raw

# ------------------------------------------------------------------------------
# the path and its devices
# ------------------------------------------------------------------------------
# Path 0: ring stage 0 (its pair, loads and tail: every device with a drain or
# source on O0P, O0N or T0 and its gate off the band bits), the converter of
# PH0 and PH4 (both sides, which its cross-coupled inverters tie) and the
# driver of PH0. The band switches are left out: off in the bands the bench
# tunes to, their threshold moves no node that switches.
RING_NODES  = {"O0P", "O0N", "T0"}
BAND_BITS   = {"B0", "B1", "B2", "B3"}
MODELS      = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
               "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")
WORKERS     = 6             # runs side by side


def subckt(text, name):
    """The lines of .subckt name, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", joined, re.M | re.S | re.I)
    if not m:
        sys.exit(f"the netlist has no .subckt {name}")
    return m.group(0).splitlines()


def devices(lines):
    """(name, drain, gate, source, model, W, L, nf, mult) of each MOSFET of the kit."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MODELS:
            continue
        params = {k.lower(): v for k, v in re.findall(r"(\w+)=([^\s']+|'[^']*')", line)}
        # xschem writes m (the instance count) and the kit's mult alike
        try:
            w, l = float(params["w"]), float(params["l"])
            mult = float(params.get("m", params.get("mult", "1")))
        except (KeyError, ValueError):
            sys.exit(f"no W, L or multiplier on {words[0]}")
        found.append({"name": words[0], "d": words[1], "g": words[2], "s": words[3],
                      "model": words[5], "w": w, "l": l, "mult": mult})
    return found


# ------------------------------------------------------------------------------
# the kit's threshold mismatch
# ------------------------------------------------------------------------------
def matching_constants():
    """sw_mm_vth0 of each model (V um), read from the kit's global parameters."""
    path = os.path.join(env("PDK_ROOT"), "sky130A", "libs.tech", "combined", "continuous",
                        "models_global.spice")
    try:
        text = open(path).read()
    except OSError:
        sys.exit(f"{path} is missing")
    got = {m: float(v) for m, v in re.findall(r"sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([0-9.eE+-]+)",
                                               text)}
    missing = [m for m in MODELS if m not in got]
    if missing:
        sys.exit(f"the kit gives no threshold matching constant for {missing}")
    return got


def sigma_vt(dev, constants):
    """1 sigma of delvto as the kit's model computes it (mismatch_factor 1); the
    nfet_01v8 scales it by its size terms, the pfets do not."""
    w, l, m = dev["w"], dev["l"], dev["mult"]
    sigma = constants[dev["model"]] / np.sqrt(l * w * m)
    if dev["model"] == "sky130_fd_pr__nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


# ------------------------------------------------------------------------------
# a copy of the path with one device's threshold moved
# ------------------------------------------------------------------------------
def shifted(lines, name, dev, dvt, new_name):
    """The subckt renamed, dev's gate through a source that moves its threshold
    by dvt (the gate sees less drive: lower for an nfet, higher for a pfet)."""
    out = []
    sign = -1 if "nfet" in dev["model"] else 1
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = new_name
            out.append(" ".join(words))
        elif words and words[0] == dev["name"]:
            words[2] = "GSHIFT_"
            out.append(" ".join(words))
            out.append(f"VSHIFT_ GSHIFT_ {dev['g']} {sign * dvt:.6e}")
        else:
            out.append(line)
    return out


def vco_text(ring_name, conv_name, drv_name):
    """spice/vco.spice with PH0's path on the named copies."""
    text = open(os.path.join(ROOT, "spice", "vco.spice")).read()
    body = [l for l in text.splitlines() if not l.startswith("*")]
    out = []
    for line in body:
        words = line.split()
        if words[:1] == ["XRING"]:
            words[-1] = ring_name
        if words[:1] == ["XPP0"]:
            words[-1] = "phase_pair_0"
        out.append(" ".join(words))
    out += [".subckt phase_pair_0 INP INN PH PHC VDD VSS",
            f"XC INP INN MID MIDC VDD VSS {conv_name}",
            f"XD MID PH VDD VSS {drv_name}",
            "XDC MIDC PHC VDD VSS pbuf_drv",
            ".ends phase_pair_0"]
    return "\n".join(out)


def deck(vdd, extra, vco):
    """benches/phases.sp on this path: the band tuned to 800 MHz, then 16 cycles."""
    text = open(os.path.join(ROOT, "benches", "phases.sp")).read().splitlines()[1:]
    body = []
    for line in text:
        if line.strip().lower() == ".include $root/spice/vco.spice":
            body += extra + [vco]
        else:
            body.append(line.replace("$ROOT", ROOT))
    return "\n".join([f"* mismatch path run\n.include {env('SIGNOFF_HEADER')}\n"
                      f".include {env('SIGNOFF_NETLIST')}\n.param vdd={vdd}"] + body) + "\n"


# ------------------------------------------------------------------------------
# PH0 against the others
# ------------------------------------------------------------------------------
def path_figures(raw, vdd):
    """PH0's rising edge less the mean of the eight phases' edges each less k T/8
    (s), and PH0's duty (%), at the farthest lane input, over 16 cycles."""
    data = read_raw(raw, LANES)
    t = data["time"]
    level = vdd / 2
    rises = [crossings(t, data[v], level) for v in LANES]
    falls = crossings(t, data[LANES[0]], level, rising=False)
    first = rises[0][-MIN_CYCLES - 1]
    period = (rises[0][-1] - first) / MIN_CYCLES
    if not np.isfinite(period) or period <= 0:
        sys.exit(f"no period in {raw}")
    offsets = []
    for k, r in enumerate(rises):
        after = r[r >= first - 0.5 * period + k * period / 8]
        if len(after) < MIN_CYCLES:
            sys.exit(f"PH{k} has {len(after)} edges in the window, not {MIN_CYCLES}")
        offsets.append(np.mean(after[:MIN_CYCLES] - first - np.arange(MIN_CYCLES) * period)
                       - k * period / 8)
    offsets = np.array(offsets)
    skew = offsets[0] - offsets.mean()
    high = [f - r for r, f in zip(rises[0][:-1], falls[falls > rises[0][0]])][-MIN_CYCLES:]
    duty = 100 * np.mean(high) / period
    return skew, duty


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def main():
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    workdir = env("SIGNOFF_DIR")
    netlist = open(env("SIGNOFF_NETLIST")).read()
    constants = matching_constants()
    parts = {"ring": subckt(netlist, "ring"), "conv": subckt(netlist, "conv"),
             "pbuf_drv": subckt(netlist, "pbuf_drv")}
    path = []
    for block, lines in parts.items():
        for dev in devices(lines):
            if block == "ring" and (not ({dev["d"], dev["s"]} & RING_NODES)
                                    or dev["g"] in BAND_BITS):
                continue
            path.append((block, dev))
    if not path:
        sys.exit("no device found on the path")

    def run(tag, block=None, dev=None, dvt=0.0):
        names = {"ring": "ring", "conv": "conv", "pbuf_drv": "pbuf_drv"}
        extra = []
        if block is not None:
            names[block] = f"{block}_shifted"
            extra = shifted(parts[block], block, dev, dvt, names[block])
        folder = os.path.join(workdir, tag)
        os.makedirs(folder, exist_ok=True)
        Sim(folder).run("run", deck(vdd, extra, vco_text(names["ring"], names["conv"],
                                                         names["pbuf_drv"])), 1800)
        return path_figures(os.path.join(folder, "phases.raw"), vdd)

    # runs side by side, one ngspice thread each
    with ThreadPoolExecutor(WORKERS) as pool:
        nominal = pool.submit(run, "nominal")
        shifts = [(block, dev, sigma_vt(dev, constants)) for block, dev in path]
        runs = [pool.submit(run, f"{block}_{dev['name']}", block, dev, sigma)
                for block, dev, sigma in shifts]
        skew0, duty0 = nominal.result()
        results = [r.result() for r in runs]
    figure("nominal_skew_ps", skew0 * 1e12)
    figure("nominal_duty_pct", duty0)
    rows, sum_skew, sum_duty = [], 0.0, 0.0
    for (block, dev, sigma), (skew, duty) in zip(shifts, results):
        d_skew, d_duty = (skew - skew0) * 1e12, duty - duty0
        sum_skew += d_skew ** 2
        sum_duty += d_duty ** 2
        rows.append((block, dev, sigma, d_skew, d_duty))
        tag = f"{block}.{dev['name'].lower()}"
        figure(f"{tag}.sigma_vt_mv", sigma * 1e3)
        figure(f"{tag}.delay_ps", d_skew)
        figure(f"{tag}.duty_pct", d_duty)
    figure("rss_delay_ps", float(np.sqrt(sum_skew)))
    figure("rss_duty_pct", float(np.sqrt(sum_duty)))
    with open(os.path.join(workdir, "contributions.md"), "w") as f:
        f.write(f"Path 0 at {corner}: PH0's delay and duty at the farthest lane input for "
                "1 sigma of each device's threshold (schematic)\n\n")
        f.write("| block | device | model | W/L x m | sigma Vt, mV | delay, ps | duty, % |\n")
        f.write("|---|---|---|---|---|---|---|\n")
        for block, dev, sigma, d_skew, d_duty in sorted(rows, key=lambda r: -abs(r[3])):
            f.write(f"| {block} | {dev['name']} | {dev['model'].replace('sky130_fd_pr__', '')} "
                    f"| {dev['w']:g}/{dev['l']:g} x {dev['mult']:g} | {sigma * 1e3:.2f} "
                    f"| {d_skew:+.2f} | {d_duty:+.3f} |\n")
        f.write(f"| root sum of squares | | | | | {np.sqrt(sum_skew):.2f} "
                f"| {np.sqrt(sum_duty):.3f} |\n")
    note("one run a device, its threshold moved by the kit's 1 sigma (delvto's matching "
         "term) through a gate source; the kit models no current-factor mismatch (deltox "
         "and mulu0 are commented out in its FET models)")


if __name__ == "__main__":
    main()
