# ------------------------------------------------------------------------------
# edge_noise.py  white timing noise of the REF and FB edges
# ------------------------------------------------------------------------------
import math
import os

import numpy as np

import pll
from blocks import parse_tagged, run_deck
from sim import env, header, read_raw

# ------------------------------------------------------------------------------
# bench constants
# ------------------------------------------------------------------------------
K_BOLTZMANN = 1.380649e-23   # J/K
GAMMA       = 1.0            # channel noise factor, short-channel devices
F_CAP       = 1e6            # Hz, capacitance read-out
T_REF_EDGE  = 4e-9           # s, REF's rising edge in the deck
T_RELEASE   = 0.5e-9         # s, the dividers' HOLD falls
T_STOP      = 13e-9          # s
AC_GROUPS   = 3              # nodes read out together, every third along a path
EDGE        = 100e-12        # s, REF edges
DIV_EDGE    = 50e-12         # s, DIVCLK edges
SEARCH_BACK = 3e-9           # s, a stage's crossing before its output's
SEARCH_AHD  = 0.3e-9         # s, and after it
C_CLOCK     = 40e-15         # F, SC filter switches on each noc clock
C_PUMP      = 10e-15         # F, pump gates on UP, UPB, DN, DNB
C_FB_LOGIC  = 8e-15          # F, the logic's flip-flops on FB

# Stages in path order: (path, node, edge, kind). The edge is the node's own
# direction on the edge that reaches the detector; kind "rc" marks a linear RC
# node whose noise comes from its own .noise run, "gate" a node charged by a
# transistor.
#
# The REF_D delay's slow node (cd) is the largest single stage at tt, ss_hot and
# ff_cold, and with its inverter (rd0) it gives about 40 % of the REF path's
# variance. It does not dominate alone: the two lead delays of the non-overlap
# chain (c1, c2) sit on the same edge and are nearly as slow, and the three RC
# nodes with their inverters give about 85 %.
REF_STAGES = [
    ("noc", "xnoc.refb",  "fall", "gate"),
    ("noc", "xnoc.refp",  "rise", "gate"),
    ("noc", "xnoc.r1",    "fall", "gate"),
    ("noc", "xnoc.a1b",   "rise", "gate"),
    ("noc", "xnoc.a1",    "fall", "gate"),
    ("noc", "xnoc.x1",    "rise", "gate"),
    ("noc", "xnoc.c1",    "rise", "rc"),
    ("noc", "xnoc.b1",    "fall", "gate"),
    ("noc", "xnoc.p1n",   "rise", "gate"),
    ("noc", "xnoc.p1",    "fall", "gate"),
    ("noc", "xnoc.sp1i",  "rise", "gate"),
    ("noc", "ph1",        "fall", "gate"),
    ("noc", "xnoc.r2",    "rise", "gate"),
    ("noc", "xnoc.a2b",   "fall", "gate"),
    ("noc", "xnoc.a2",    "rise", "gate"),
    ("noc", "xnoc.x2",    "fall", "gate"),
    ("noc", "xnoc.c2",    "fall", "rc"),
    ("noc", "xnoc.b2",    "rise", "gate"),
    ("noc", "xnoc.p2n",   "fall", "gate"),
    ("noc", "xnoc.p2",    "rise", "gate"),
    ("noc", "xnoc.sp2i",  "fall", "gate"),
    ("noc", "ph2",        "rise", "gate"),
    ("noc", "xnoc.d0",    "fall", "gate"),
    ("noc", "xnoc.dx",    "rise", "gate"),
    ("noc", "xnoc.xd",    "fall", "gate"),
    ("noc", "xnoc.cd",    "fall", "rc"),
    ("noc", "xnoc.rd0",   "rise", "gate"),
    ("noc", "xnoc.rd1",   "fall", "gate"),
    ("noc", "ref_d",      "rise", "gate"),
    ("pfd", "xpu.yu",     "fall", "gate"),
    ("pfd", "xpu.upi",    "rise", "gate"),
    ("pfd", "xpu.sui",    "fall", "gate"),
    ("pfd", "up",         "rise", "gate"),
]

FB_STAGES = [
    ("tspc_div4", "xd4.cka",              "rise", "gate"),
    ("tspc_div4", "xd4.qa",               "fall", "gate"),
    ("tspc_div4", "xd4.ckb",              "rise", "gate"),
    ("tspc_div4", "xd4.qb",               "fall", "gate"),
    ("tspc_div4", "divout",               "rise", "gate"),
    ("div678",    "xd8.xfb.a_27_47#",     "fall", "gate"),
    ("div678",    "xd8.xfb.a_193_47#",    "rise", "gate"),
    ("div678",    "xd8.xfb.a_1108_47#",   "rise", "gate"),
    ("div678",    "xd8.xfb.a_1283_21#",   "fall", "gate"),
    ("div678",    "fb",                   "rise", "gate"),
    ("pfd",       "xpd.yd",               "fall", "gate"),
    ("pfd",       "xpd.dni",              "rise", "gate"),
    ("pfd",       "xpd.sdi",              "fall", "gate"),
    ("pfd",       "dn",                   "rise", "gate"),
]

# a device of each type at the rail, for the overdrive of the charging devices
VTH_N = "@m.xnoc.xm72.msky130_fd_pr__nfet_01v8[vth]"
VTH_P = "@m.xnoc.xm71.msky130_fd_pr__pfet_01v8[vth]"


class PathBroken(SystemExit):
    """A stage inside a path has no crossing where the edge should pass it: the
    edge reaches the path's end another way, and the path's noise is not known."""


def tag(node):
    return node.replace(".", "_").replace("#", "")


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def edge_deck(vdd):
    stages = REF_STAGES + FB_STAGES
    t_div = 1 / (32 * pll.F_REF)
    lines = [header(vdd),
             "Vdd vdd 0 {vdd}",
             "",
             "* REF path: noc into a detector whose FB stays low",
             f"Vsrc refs 0 pulse(0 {vdd} {T_REF_EDGE} {EDGE} {EDGE} {20e-9 - EDGE} 40n) ac 1",
             "Rsrc refs ref 50",
             "xnoc ref ref_d ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd 0 noc",
             "xpu ref_d 0 up upb dn_idle dnb_idle vdd 0 pfd"]
    lines += [f"Cl{name} {name} 0 {C_CLOCK:.0e}"
              for name in ("ph1", "ph1b", "ph2", "ph2b", "ph1e", "ph1eb", "ph2e", "ph2eb")]
    lines += [f"Cl{name} {name} 0 {C_PUMP:.0e}"
              for name in ("up", "upb", "dn_idle", "dnb_idle")]
    lines += ["",
              "* FB path: DIVCLK at 32 fref through both dividers (N = 32) into a second detector",
              f"Vdiv divclk 0 pulse(0 {vdd} 0.3n {DIV_EDGE} {DIV_EDGE} "
              f"{t_div / 2 - DIV_EDGE:.4e} {t_div:.4e})",
              f"Vhold hold 0 pwl(0 {vdd} {T_RELEASE} {vdd} {T_RELEASE + DIV_EDGE} 0)",
              "xd4 divclk hold divout vdd 0 tspc_div4",
              "xd8 divout hold 0 vdd fb vdd 0 div678",
              "xpd 0 fb up_idle upb_idle dn dnb vdd 0 pfd",
              f"Clfb fb 0 {C_FB_LOGIC:.0e}"]
    lines += [f"Cl{name} {name} 0 {C_PUMP:.0e}"
              for name in ("up_idle", "upb_idle", "dn", "dnb")]
    lines += ["",
              "* the detectors held idle and precharged until the dividers' release: left",
              "* free, the op can settle each reset loop at its metastable point",
              f"Vfree free 0 pwl(0 {vdd} {T_RELEASE} {vdd} {T_RELEASE + DIV_EDGE} 0)",
              ".model hold sw vt={vdd / 2:.3f} ron=1k roff=1e12",
              "Shyu xpu.yu vdd free 0 hold", "Shru xpu.rst 0 free 0 hold",
              "Shyd xpd.yd vdd free 0 hold", "Shrd xpd.rst 0 free 0 hold",
              "", "* capacitance read-out"]
    lines += [f"Ic{k} 0 {node} dc 0 ac 0" for k, (_, node, _, _) in enumerate(stages)]
    lines += [".control", "set num_threads=1", "op",
              f"let vthn = {VTH_N}", f"let vthp = {VTH_P}",
              "echo vth_n $&vthn >> @OUT", "echo vth_p $&vthp >> @OUT"]

    # node capacitance at the state before the edges
    # Every third node of a path is read out in the same run. Each node sits at
    # a rail, held by a conductance far above its susceptance, so only direct
    # neighbours would disturb each other. At this frequency a node that drives
    # an RC delay (x1, x2, xd) also reads the capacitor behind the resistor,
    # which understates its own small share.
    omega = 2 * math.pi * F_CAP
    groups = [[] for _ in range(AC_GROUPS)]
    for k in range(len(REF_STAGES)):
        groups[k % AC_GROUPS].append(k)
    for k in range(len(FB_STAGES)):
        groups[k % AC_GROUPS].append(len(REF_STAGES) + k)
    for group in groups:
        lines += [f"alter @ic{k}[acmag]=1" for k in group]
        lines.append(f"ac lin 1 {F_CAP} {F_CAP}")
        for k in group:
            node = stages[k][1]
            lines += [f"let cap = imag(1/v({node}))/{omega}",
                      f"echo cap_{tag(node)} $&cap >> @OUT"]
        lines += [f"alter @ic{k}[acmag]=0" for k in group]
        lines.append("destroy all")
    lines.append("")

    # RC nodes: integrated output noise
    for _, node, _, kind in stages:
        if kind == "rc":
            lines += [f"noise v({node}) vsrc dec 10 1e3 1e11",
                      "let vn2 = onoise_total^2",
                      f"echo noise_{tag(node)} $&vn2 >> @OUT",
                      "destroy all"]

    # one transient for both paths
    saved = " ".join(f"v({node})" for _, node, _, _ in stages)
    lines += [f"tran 5p {T_STOP} 0 10p",
              f"write @RAW {saved}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------------------------
def crossing(t, v, level, edge, after, before, name, pick="last", missing=SystemExit):
    """Time and slew (V/s) of a crossing of level in the edge's direction
    between after and before, the first or the last there; none raises missing."""
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[idx], t[idx + 1]
    at = t0 + (level - v[idx]) * (t1 - t0) / (v[idx + 1] - v[idx])
    inside = np.nonzero((at > after) & (at < before))[0]
    if inside.size == 0:
        raise missing(f"{name} has no {edge} crossing of {level:.3f} V between "
                         f"{after * 1e9:.3f} and {before * 1e9:.3f} ns")
    k = inside[-1] if pick == "last" else inside[0]
    slew = abs(v[idx[k] + 1] - v[idx[k]]) / (t1[k] - t0[k])
    if not (math.isfinite(slew) and slew > 0):
        raise SystemExit(f"{name} has no slew at its {edge} crossing")
    return float(at[k]), float(slew)


def node_noise(kind, cap, vdd, temp_k, vov, noise_v2=None):
    """Voltage variance (V^2) of a node as it crosses."""
    if kind == "rc":
        if noise_v2 is None or not noise_v2 > 0:
            raise SystemExit("an RC node has no .noise figure")
        return noise_v2
    if not (cap > 0 and vov > 0):
        raise SystemExit(f"no kT/C estimate: C {cap!r} F, Vov {vov!r} V")
    return K_BOLTZMANN * temp_k / cap * (1 + 2 * GAMMA * vdd / vov)


def path_sigma(t, waves, stages, end_after, vdd, temp_k, caps, noise, vov):
    """Each stage's timing sigma along one path, traced back from the end node's
    first crossing after end_after, and the path's rms sum."""
    level = vdd / 2
    _, last, last_edge, _ = stages[-1]
    if last not in waves:
        raise SystemExit(f"{last} has no waveform")
    before, _ = crossing(t, waves[last], level, last_edge, end_after, t[-1], last, "first")
    rows = []
    for path, node, edge, kind in reversed(stages):
        if node not in waves:
            raise SystemExit(f"{node} has no waveform")
        # A stage after a slow node can cross mid-rail a little before its
        # input does, so the search runs on past the later crossing.
        at, slew = crossing(t, waves[node], level, edge, before - SEARCH_BACK,
                            before + SEARCH_AHD, node,
                            missing=SystemExit if node == last else PathBroken)
        variance = node_noise(kind, caps.get(node, 0.0), vdd, temp_k,
                              vov[edge], noise.get(node))
        rows.append((path, node, math.sqrt(variance) / slew, at, slew))
        before = at
    rows.reverse()
    total = math.sqrt(sum(row[2] ** 2 for row in rows))
    return total, rows


# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------
def measure_edge_noise(sim, vdd):
    temp_k = float(env("SIGNOFF_TEMP")) + 273.15
    raw = os.path.join(sim.workdir, "edge_noise.raw")
    if os.path.exists(raw):
        os.remove(raw)
    values = run_deck(sim, "edge_noise", edge_deck(vdd).replace("@RAW", raw), 300)

    def read(name):
        rows = parse_tagged(values, name)
        if len(rows) != 1 or len(rows[0]) != 1 or not math.isfinite(rows[0][0]):
            raise SystemExit(f"the edge noise run gave no single {name}")
        return float(rows[0][0])

    stages = REF_STAGES + FB_STAGES
    caps = {node: read(f"cap_{tag(node)}") for _, node, _, _ in stages}
    noise = {node: read(f"noise_{tag(node)}") for _, node, _, kind in stages if kind == "rc"}
    for node, cap in caps.items():
        if not 0.1e-15 < cap < 1e-12:
            raise SystemExit(f"{node} reads {cap!r} F")

    # a rising node is charged by its pmos, a falling one by its nmos
    vov = {"rise": vdd - abs(read("vth_p")), "fall": vdd - abs(read("vth_n"))}
    waves = read_raw(raw, [f"v({node})" for _, node, _, _ in stages])
    t = waves.pop("time")
    waves = {name[2:-1]: v for name, v in waves.items()}
    ref_s, ref_rows = path_sigma(t, waves, REF_STAGES, T_REF_EDGE, vdd, temp_k, caps, noise, vov)
    fb_s, fb_rows = path_sigma(t, waves, FB_STAGES, T_RELEASE, vdd, temp_k, caps, noise, vov)
    detail = {row[1]: {"c": caps[row[1]], "slew": row[4], "i": caps[row[1]] * row[4],
                       "t": row[3]} for row in ref_rows + fb_rows}
    return {"ref_s": ref_s, "fb_s": fb_s,
            "stages": [row[:3] for row in ref_rows + fb_rows],
            "nodes": detail, "vov": vov}
