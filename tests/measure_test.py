#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure_test.py  tests of the benches' own measurement code
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bands  # noqa: E402
import blocks  # noqa: E402
import cp_post  # noqa: E402
import logic_trim  # noqa: E402
import osc_post  # noqa: E402
import phases_post  # noqa: E402
import spur_bench  # noqa: E402
import pll  # noqa: E402
import settle  # noqa: E402
import steps_bench  # noqa: E402
import sim  # noqa: E402
from sim import failures, read_raw, rising_edges  # noqa: E402

results = []


def check(name, ok):
    results.append((name, bool(ok)))
    print(f"{'pass' if ok else 'FAIL'}  {name}")


def fails(function, *args):
    try:
        function(*args)
    except (ValueError, IndexError, SystemExit, TypeError, OSError):
        return True
    return False


def errors_of(name):
    return np.loadtxt(os.path.join(CASES, name), comments="#") * 1e-12


# ------------------------------------------------------------------------------
# lock criterion
# ------------------------------------------------------------------------------
start, mean = settle.settled(errors_of("settling_errors_ps.txt"))
check("settles at edge 11", start == 11)
check("static offset 100 ps", mean is not None and abs(mean - 100e-12) < 0.5e-12)

start, mean = settle.settled(errors_of("wide_errors_ps.txt"))
check("30 ps either side does not settle", start is None)
start, _ = settle.settled(errors_of("wide_errors_ps.txt") * 0.8)
check("24 ps either side settles", start == 0)
check("31 edges do not settle", settle.settled(np.zeros(31))[0] is None)
check("NaN error fails", fails(settle.settled, [0.0] * 40 + [float("nan")]))
check("garbled list fails", fails(settle.settled, [[0.0, 1.0]] * 40))

# a slow tail: 40 ps over 32 edges stays within +-25 ps of its mean but drifts
tail = 100e-12 + np.linspace(40e-12, 0.0, 32)
check("a 40 ps tail over 32 edges does not settle", settle.settled(tail)[0] is None)
check("the same tail rising does not settle", settle.settled(tail[::-1])[0] is None)
check("an 8 ps drift settles", settle.settled(100e-12 + np.linspace(8e-12, 0.0, 32))[0] == 0)
check("a tail that flattens settles once flat",
      settle.settled(np.concatenate([tail, np.full(40, 100e-12)]))[0] is not None)
check("drift of a rising tail is positive",
      abs(settle.drift_of(tail[::-1]) - 30.97e-12) < 0.1e-12)
check("drift of a short list fails", fails(settle.drift_of, np.zeros(15)))

# ------------------------------------------------------------------------------
# phase error: FB less REF_D
# ------------------------------------------------------------------------------
t_refd = np.arange(10) * 40e-9 + 5e-9
t_fb = t_refd + 100e-12
_, err = settle.phase_errors(t_refd, t_fb, 0.0)
check("FB late reads +100 ps", np.allclose(err, 100e-12))
_, err = settle.phase_errors(t_fb, t_refd, 0.0)
check("FB early reads -100 ps", np.allclose(err, -100e-12))
_, err = settle.phase_errors(t_refd, t_fb, 100e-9)
check("edges before the close left out", len(err) == 7)

t = np.linspace(0, 10e-9, 10001)
v = np.where(t > 3e-9, 1.8, 0.0)
edges = rising_edges(t, v, 0.9)
check("one rising edge at 3 ns", len(edges) == 1 and abs(edges[0] - 3e-9) < 2e-12)
check("no edge in a falling step", len(rising_edges(t, 1.8 - v, 0.9)) == 0)

# ------------------------------------------------------------------------------
# transistor run: count, sign and shrink
# ------------------------------------------------------------------------------
t_div = np.arange(32 * 5) * 1.25e-9
t_fb = t_div[::32]
check("32 DIVCLK edges a FB period", settle.counts_per_period(t_fb, t_div) == [32] * 4)
check("a missing DIVCLK edge counts 31",
      settle.counts_per_period(t_fb, np.delete(t_div, 40))[1] == 31)

check("shrink 300 -> 50 ps passes", settle.right_correction(400e-12, 150e-12, 100e-12))
check("shrink 300 -> 160 ps fails", not settle.right_correction(400e-12, 260e-12, 100e-12))
check("growth fails", not settle.right_correction(150e-12, 400e-12, 100e-12))
check("shrink below the offset passes", settle.right_correction(-200e-12, 0.0, -50e-12))

# f falls as VCTRL rises: a late FB needs VCTRL down
check("late FB, VCTRL down, Kvco < 0", settle.right_sign(-1e-3, 400e-12, 100e-12, -280e6))
check("late FB, VCTRL up, Kvco < 0", not settle.right_sign(1e-3, 400e-12, 100e-12, -280e6))
check("early FB, VCTRL up, Kvco < 0", settle.right_sign(1e-3, -200e-12, 100e-12, -280e6))
check("late FB, VCTRL up, Kvco > 0", settle.right_sign(1e-3, 400e-12, 100e-12, 280e6))
check("no error, no sign", not settle.right_sign(1e-3, 100e-12, 100e-12, -280e6))

# ------------------------------------------------------------------------------
# raw files
# ------------------------------------------------------------------------------
# a header promising 100 points over a 16-byte body
garbled = os.path.join(tempfile.mkdtemp(), "garbled.raw")
with open(garbled, "wb") as f:
    f.write(b"Title: * garbled\nNo. Variables: 3\nNo. Points: 100\nVariables:\n"
            b"\t0\ttime\ttime\n\t1\tv(fb)\tvoltage\n\t2\tv(ref_d)\tvoltage\n"
            b"Binary:\n0123456789abcdef")
check("garbled raw fails", fails(read_raw, garbled, ["v(fb)"]))

# the same header over a whole body reads back column by column
whole = os.path.join(os.path.dirname(garbled), "whole.raw")
table = np.arange(300, dtype="<f8").reshape(100, 3)
with open(whole, "wb") as f:
    f.write(b"Title: * whole\nNo. Variables: 3\nNo. Points: 100\nVariables:\n"
            b"\t0\ttime\ttime\n\t1\tv(fb)\tvoltage\n\t2\tv(ref_d)\tvoltage\n"
            b"Binary:\n" + table.tobytes())
vectors = read_raw(whole, ["v(ref_d)", "v(fb)"])
check("raw columns in their order", np.array_equal(vectors["v(fb)"], table[:, 1])
      and np.array_equal(vectors["v(ref_d)"], table[:, 2]))
check("a vector not in the raw fails", fails(read_raw, whole, ["v(vctrl)"]))
check("missing raw fails", fails(read_raw, os.path.join(CASES, "none.raw"), ["v(fb)"]))

# ------------------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------------------
rescued = ("Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
           "Note: Starting source stepping\n"
           "Warning: singular matrix:  check node xpll.xcore.xref.t1\n\n"
           "Warning: source stepping failed\nNote: Transient op started\n"
           "Note: Transient op finished successfully\n")
check("a singular matrix on the way to a found operating point passes", failures(rescued) == [])
check("a singular matrix with no operating point after it fails",
      len(failures(rescued.rsplit("Note: Transient op finished", 1)[0])) == 1)
check("a singular matrix whose search ends unfound fails though a later search succeeds",
      len(failures(rescued.rsplit("Note: Transient op finished", 1)[0]
                   + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"))
      == 1)
check("timestep too small fails", len(failures("doAnalyses: TRAN:  Timestep too small\n")) == 1)
check("an error line fails", len(failures("x\nError: no such vector v(fb)\n")) == 1)
check("an aborted run fails after a found operating point",
      len(failures(rescued + "tran simulation(s) aborted\n")) == 1)


# ------------------------------------------------------------------------------
# band search: nearest band at VC_MID
# ------------------------------------------------------------------------------
class FakeRing:
    """A ring whose band b runs at scale*1000/(1.06 + 0.13 b) MHz; counts its points."""

    def __init__(self, scale):
        self.vdd, self.scale, self.points = 1.8, scale, []

    def measure(self, runs, f_floor=450e6):
        self.points.extend(band for _, band, _ in runs)
        self.floors = getattr(self, "floors", []) + [f_floor]
        return {tag: self.scale * 1000 / (1.06 + 0.13 * band) * 1e6
                for tag, band, _ in runs}

    def sweep(self, band, runs, f_floor):
        self.floor = f_floor
        return self.measure([(tag, band, vc) for tag, vc in runs])


for scale, target in ((1.0, 800e6), (1.25, 800e6), (0.8, 600e6), (1.0, 2e9), (1.0, 1e8)):
    ring = FakeRing(scale)
    freqs, band = bands.search(ring, target)
    best = min(range(16), key=lambda b: abs(scale * 1000 / (1.06 + 0.13 * b) * 1e6 - target))
    check(f"band search at {target / 1e6:.0f} MHz, ring x{scale}: band {band} is {best}",
          band == best and len(set(ring.points)) == len(ring.points) and len(ring.points) <= 6)
    check(f"band search at {target / 1e6:.0f} MHz: every point's window holds "
          f"{bands.FIT_FLOOR} of the target", ring.floors == [bands.FIT_FLOOR * target] * len(ring.points))
ring = FakeRing(1.0)
vctrl, freq = bands.tuning(ring, 5, 800e6)
check("the fit steps through every point of its band in order, from the bottom up",
      ring.points == [5] * len(bands.FIT_OFFSETS) and list(np.diff(vctrl) > 0) == [True] * 4)
check("the fit's windows are sized for FIT_FLOOR of the band's frequency",
      abs(ring.floor - bands.FIT_FLOOR * 800e6) < 1)
check("a sweep below zero frequency fails", fails(bands.sweep_plan, [0.6], [1e-8], 16, 0.0))
_, starts_fast, stop_fast = bands.sweep_plan([0.6, 0.9], [1e-8, 1e-8], 16, 600e6)
check("a higher floor shortens the windows",
      stop_fast < bands.sweep_plan([0.6, 0.9], [1e-8, 1e-8], 16)[2])
check("a sweep without a time constant at every level fails",
      fails(bands.sweep_plan, [0.6, 0.9], [1e-8], 16))
# settling: five time constants for a 0.25 V step, 5 + ln(dV/0.25) for others, at least
# three, never under the ring's own SETTLE_AFTER_S, either direction of the step
check("a 0.25 V step waits five time constants", abs(bands.settle_time(0.25, 20e-9) - 100e-9) < 1e-15)
check("a falling step waits as long", abs(bands.settle_time(-0.25, 20e-9) - 100e-9) < 1e-15)
check("a 0.15 V step waits 5 + ln(0.6) time constants",
      abs(bands.settle_time(0.15, 20e-9) - (5 + np.log(0.6)) * 20e-9) < 1e-15)
check("a small step waits at least three time constants",
      abs(bands.settle_time(0.005, 20e-9) - 60e-9) < 1e-15)
check("a fast line waits the ring's own settling",
      abs(bands.settle_time(0.15, 0.1e-9) - bands.SETTLE_AFTER_S) < 1e-18)
check("a time constant of zero or below fails", fails(bands.settle_time, 0.15, 0.0)
      and fails(bands.settle_time, 0.15, -1e-9))
taus = "tau_1 1.2e-08\ntau_0 2.5e-08\n"
check("time constants read back by level", bands.read_taus(taus, 2, "x") == [2.5e-08, 1.2e-08])
check("a missing time constant fails", fails(bands.read_taus, taus, 3, "x"))
check("a negative time constant (a failed measure) fails",
      fails(bands.read_taus, taus.replace("1.2e-08", "-1.6e-10"), 2, "x"))
check("a repeated time constant fails", fails(bands.read_taus, taus + "tau_1 1.2e-08\n", 2, "x"))
check("a garbled time constant fails", fails(bands.read_taus, taus.replace("e-08", "e-0x"), 2, "x"))
check("a stray line among time constants fails", fails(bands.read_taus, taus + "Note: x\n", 2, "x"))
points = "f_b03 8.08134E+08\nf_p0 8.9e+08\n"
check("band points read back by tag",
      bands.read_points(points, ["p0", "b03"], "x") == {"b03": 808.134e6, "p0": 890e6})
check("a missing point fails", fails(bands.read_points, points, ["p0", "b03", "p1"], "x"))
tags = ["p0", "b03"]
check("a repeated point fails", fails(bands.read_points, points + "f_p0 8.9e+08\n", tags, "x"))
check("a NaN point fails", fails(bands.read_points, points.replace("8.9e+08", "nan"), tags, "x"))
check("a garbled point fails",
      fails(bands.read_points, points.replace("8.9e+08", "8.9e+0x"), tags, "x"))
check("a stray line fails", fails(bands.read_points, points + "Note: x\n", tags, "x"))
check("the first guess for 800 MHz is tt's band 1", bands.guess(800e6) == 1)
check("a faster corner moves the guess up", bands.guess(800e6, 780e6, 7) > bands.guess(800e6))
pwl, starts, t_stop = bands.sweep_plan([0.6, 0.9, 1.2], [5e-9, 10e-9, 20e-9], 16)
window = 17 / 450e6
check("the first level is read from READ_FROM_S, the others after their step and settling",
      abs(starts[0] - bands.READ_FROM_S) < 1e-15
      and all(abs(starts[k] - (starts[k - 1] + window + bands.STEP_RAMP_S
                               + (5 + np.log(0.3 / 0.25)) * tau)) < 1e-15
              for k, tau in ((1, 10e-9), (2, 20e-9)))
      and abs(t_stop - (starts[-1] + window)) < 1e-15)
check("each level holds from its read-out start to the next step",
      [v for _, v in pwl] == [0.6, 0.6, 0.9, 0.9, 1.2]
      and all(pwl[2 * k - 1][0] >= starts[k - 1] + window for k in (1, 2)))
check("an empty sweep fails", fails(bands.sweep_plan, [], [], 16))
os.environ.setdefault("SIGNOFF_HEADER", "header.spice")


def use_netlist(text):
    """A netlist file of text as the bench's SIGNOFF_NETLIST, the cached cell names cleared."""
    cells = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
    cells.write(text)
    cells.close()
    os.environ["SIGNOFF_NETLIST"] = cells.name
    sim.netlist_cells.cache_clear()
    return cells.name


schematic_cells = use_netlist(".subckt ring VCTRL VDD VSS\n.ends\n")
deck = bands.sweep_deck(1.8, True, 6, [("p0", 0.6), ("p1", 0.9)], [1e-8, 1e-8], "out.txt", 16)
check("the sweep deck sets band 6 and reads each level once",
      "Vb1 b1 0 1.8" in deck and "Vb0 b0 0 0" in deck and deck.count("echo f_") == 2
      and deck.rstrip().endswith(".end") and deck.count(".control") == 1)
check("a schematic netlist takes spice/vco.spice and keeps the ring's own nets",
      "spice/vco.spice" in sim.header(1.8) and sim.inner("xvco.xring.t0") == "xvco.xring.t0")
use_netlist(".subckt vco VCTRL VDD VSS\nX1 o0n o3n xring_t0 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.3\n"
            ".ends\n")
check("the drawn vco leaves spice/vco.spice out and names the ring's nets flat",
      "spice/vco.spice" not in sim.header(1.8) and sim.inner("xvco.xring.t0") == "xvco.xring_t0"
      and sim.inner("xpll.xvco.xring.vbp") == "xpll.xvco.xring_vbp")
check("stage 0's pair device is found in the drawn vco",
      blocks.pair_probe() == "@m.xvco.x1.msky130_fd_pr__nfet_01v8")
use_netlist(".subckt ring VCTRL VDD VSS\n.ends\n.subckt vco VCTRL VDD VSS\n"
            "xring VCTRL VDD VSS ring\n.ends\n")
check("the vco simulated as its schematic keeps the ring's nets and its own vco",
      not sim.vco_drawn() and "spice/vco.spice" not in sim.header(1.8)
      and sim.inner("xvco.xring.vbnv") == "xvco.xring.vbnv")
os.environ["SIGNOFF_NETLIST"] = schematic_cells
sim.netlist_cells.cache_clear()
check("ff_cold's first guess for 800 MHz is its band 3", bands.guess(800e6, corner="ff_cold") == 3)
check("ss_hot's first guess lies below tt's",
      bands.guess(800e6, corner="ss_hot") < bands.guess(800e6))


# ------------------------------------------------------------------------------
# band overlap
# ------------------------------------------------------------------------------
low = [700.0, 600.0, 500.0]
high = [800.0, 720.0, 610.0]
check("least overlap 10 of 110 MHz", abs(osc_post.overlap(low, high) - 10 / 110 * 100) < 1e-9)
check("overlap order reversed", abs(osc_post.overlap(low[::-1], high[::-1])
                                    - 10 / 110 * 100) < 1e-9)
check("a gap is negative", osc_post.overlap([700.0, 550.0], [800.0, 690.0]) < 0)
check("a pair under 600 MHz does not count",
      abs(osc_post.overlap([700.0, 590.0, 400.0, 100.0], [800.0, 720.0, 595.0, 300.0])
          - 5 / 130 * 100) < 1e-9)
check("missing band fails", fails(osc_post.overlap, [700.0, 600.0], [800.0]))

# ------------------------------------------------------------------------------
# phase spacing and duty
# ------------------------------------------------------------------------------
PERIOD = 1.25e-9
VDD = 1.8


def phase_wave(t, delay, duty, edge=40e-12):
    """Trapezoid from 0 to VDD, its rising mid-point at delay and its falling one duty periods later."""
    u = np.mod(t - delay + edge, PERIOD) - edge
    up = (u + edge / 2) / edge
    down = (duty * PERIOD - u + edge / 2) / edge
    return VDD * np.clip(np.minimum(up, down), 0.0, 1.0)


def eight_phases(shift_ps=None, duty_pct=None, span=30e-9):
    shift_ps, duty_pct = shift_ps or {}, duty_pct or {}
    t = np.arange(0.0, span, 1e-12)
    waves = [phase_wave(t, 2e-9 + k * PERIOD / 8 + shift_ps.get(k, 0.0) * 1e-12,
                        duty_pct.get(k, 50.0) / 100) for k in range(8)]
    return t, waves


def lanes_of(shift_ps=None, duty_pct=None, span=30e-9):
    t, waves = eight_phases(shift_ps, duty_pct, span)
    return phases_post.lane_figures(t, waves, VDD, 3e-9)


t = np.linspace(0.0, 1e-9, 1001)
edge = phases_post.crossings(t, np.clip((t - 0.3e-9) / 0.1e-9, 0.0, 1.0) * VDD, VDD / 2)
check("mid-level crossing at 350 ps", len(edge) == 1 and abs(edge[0] - 350e-12) < 1e-15)

ideal = lanes_of()
check("even phases: period 1250 ps", abs(ideal["period"] - PERIOD) < 1e-15)
check("even phases: no spacing error", ideal["spacing_err"] < 1e-15)
check("even phases: 50 % duty", abs(ideal["duty_min"] - 50) < 1e-9 and abs(ideal["duty_max"] - 50) < 1e-9)

late = lanes_of({3: 10.0})
check("PH3 10 ps late reads 10 ps", abs(late["spacing_err"] - 10e-12) < 1e-15)
check("PH3 early reads 10 ps", abs(lanes_of({3: -10.0})["spacing_err"] - 10e-12) < 1e-15)

# the worst pair, larger error first and last
first = lanes_of({1: 12.0, 2: 4.0})
last = lanes_of({1: 4.0, 2: 12.0})
check("worst of +12, -8, -4 ps is 12 at pair 0", abs(first["spacing_err"] - 12e-12) < 1e-15
      and first["worst_pair"] == 0)
check("worst of +4, +8, -12 ps is 12 at pair 2", abs(last["spacing_err"] - 12e-12) < 1e-15
      and last["worst_pair"] == 2)
check("pair 7 to 0 counted", lanes_of({0: -9.0})["worst_pair"] in (7, 0)
      and abs(lanes_of({0: -9.0})["spacing_err"] - 9e-12) < 1e-15)

# spacing from rising edges only: a short high time moves no rising edge
short = lanes_of(duty_pct={3: 45.0})
check("duty leaves spacing alone", short["spacing_err"] < 1e-15)
check("45 % duty reads 45 %, not 55", abs(short["duty_min"] - 45) < 1e-9)

wide = lanes_of(duty_pct={2: 47.0, 6: 53.5})
wide_swapped = lanes_of(duty_pct={2: 53.5, 6: 47.0})
check("duty extremes 47 and 53.5 %", abs(wide["duty_min"] - 47) < 1e-9
      and abs(wide["duty_max"] - 53.5) < 1e-9)
check("duty extremes, phases swapped", abs(wide_swapped["duty_min"] - 47) < 1e-9
      and abs(wide_swapped["duty_max"] - 53.5) < 1e-9)

# too few cycles, a phase missing, a stopped lane, a glitch, NaN
t_short, w_short = eight_phases(span=22e-9)
check("15 cycles fail", fails(phases_post.lane_figures, t_short, w_short, VDD, 3e-9))
t_all, w_all = eight_phases()
check("seven phases fail", fails(phases_post.lane_figures, t_all, w_all[:7], VDD, 3e-9))
check("a stopped lane fails", fails(phases_post.lane_figures, t_all,
                                    w_all[:4] + [np.zeros_like(t_all)] + w_all[5:], VDD, 3e-9))
glitch = w_all[2].copy()
glitch[(t_all > 10.30e-9) & (t_all < 10.31e-9)] = 0.0
check("a glitch in a high time fails", fails(phases_post.lane_figures, t_all,
                                             w_all[:2] + [glitch] + w_all[3:], VDD, 3e-9))
nan = w_all[6].copy()
nan[5000] = float("nan")
check("NaN fails", fails(phases_post.lane_figures, t_all, w_all[:6] + [nan, w_all[7]], VDD, 3e-9))

# the deck's run file
folder = tempfile.mkdtemp()
for name, text in [("good", "vdd 1.71\ntmeas 9.3e-09\n"), ("lacking", "vdd 1.71\n"),
                   ("garbled", "vdd 1.71\ntmeas\n"), ("unparsed", "vdd 1.71\ntmeas 9.3e-09x\n")]:
    with open(os.path.join(folder, name), "w") as f:
        f.write(text)
check("run file read", phases_post.read_run(os.path.join(folder, "good")) == (1.71, 9.3e-09))
check("run file without tmeas fails", fails(phases_post.read_run, os.path.join(folder, "lacking")))
check("garbled run file fails", fails(phases_post.read_run, os.path.join(folder, "garbled")))
check("unparsed value fails", fails(phases_post.read_run, os.path.join(folder, "unparsed")))
check("missing run file fails", fails(phases_post.read_run, os.path.join(folder, "none")))

# ------------------------------------------------------------------------------
# band ranges between the monitor's trip points
# ------------------------------------------------------------------------------
def osc_raw(trip=(0.5701, 1.0523, 0.5902, 1.0321), levels=None, drop_trip=False, late=False,
            cycles=8, hold=150e-9, taus=(4e-9, 5e-9, 6e-9, 8e-9, 9e-9), rails=None):
    """An osc_raw.txt of 16 bands at 1.71 V; band b runs at 1000 - 25 b - 300 (VCTRL - 0.5) MHz,
    each window `cycles` long (no cycles line where None); control-line time constants `taus` (a
    None drops that level's row); `rails` replaces the dvdd, dvddr and dvddc rows."""
    if levels is None:
        levels = [0.5225, trip[0], 0.85, trip[1], 1.0925]
    rows = ["# vdd 1.71"]
    if hold is not None:
        rows.append("# hold %.6g" % hold)
    if not drop_trip:
        rows.append("trip %.6g %.6g %.6g %.6g 4" % trip)
    for k, tau in enumerate(taus):
        if tau is not None:
            rows.append("tau %d %.6g %.6g %.6g" % (k, levels[k], tau, 5 * abs(tau)))
    if cycles is not None:
        rows.append("# cycles %d" % cycles)
    n = cycles or 8
    for b in range(16):
        for k, vctrl in enumerate(levels):
            per = 1e-6 / (1000.0 - 25.0 * b - 300.0 * (vctrl - 0.5))
            t1 = 20e-9 * (k + 1)
            # a window that ran past its segment's end
            end = t1 + (n - 1 if late and b == 6 and k == 0 else n + 1) * per
            rows.append("%d %d %.6g %.9e %.9e %.9e %.9e %.9e 2e-3 2e-5 5e-9 1e-3"
                        % (b, k, vctrl, t1, t1 + per, t1 + n * per, t1 - 1e-9, end))
    rows += ["dib 6 1e-6 0.85 1e-9 2.2e-9 1.06e-8 0 2e-8 0 2e-5 5e-9",
             "dib 6 -1e-6 0.85 1e-9 2.2e-9 1.08e-8 0 2e-8 0 2e-5 5e-9"]
    if rails is None:
        # every rail 8 cycles in 9.6 against 9.8 ns over 20 mV; the ring's rail alone the same
        # the other way round; the converters' rail 9.7 against 9.75 ns
        rails = ["dvdd 6 0.01 0.86 1e-9 2.2e-9 1.06e-8 0 2e-8 1.72",
                 "dvdd 6 -0.01 0.84 1e-9 2.2e-9 1.08e-8 0 2e-8 1.70",
                 "dvddr 6 0.01 0.86 1e-9 2.2e-9 1.08e-8 0 2e-8 1.72",
                 "dvddr 6 -0.01 0.84 1e-9 2.2e-9 1.06e-8 0 2e-8 1.70",
                 "dvddc 6 0.01 0.85 1e-9 2.2e-9 1.07e-8 0 2e-8 1.72",
                 "dvddc 6 -0.01 0.85 1e-9 2.2e-9 1.075e-8 0 2e-8 1.70"]
    rows += rails
    path = os.path.join(tempfile.mkdtemp(), "osc_raw.txt")
    with open(path, "w") as f:
        f.write("\n".join(rows) + "\n")
    return path


def post_figures(script, path):
    """A post script's printed figures, run on one file; None where it exits non-zero."""
    env = dict(os.environ, SIGNOFF_DIR=os.path.dirname(path))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                          capture_output=True, text=True, env=env)
    if done.returncode != 0:
        return None
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in done.stdout.splitlines()) if value}


def osc_figures(path):
    return post_figures("osc_post.py", path)


check("an osc file without its hold line fails", fails(osc_post.read, osc_raw(hold=None)))
raw = osc_post.read(osc_raw())
check("trip points read", raw["trip"] == (0.5701, 1.0523, 0.5902, 1.0321))
check("levels read from the rows", np.allclose(raw["levels"], [0.5225, 0.5701, 0.85, 1.0523, 1.0925]))
figures = osc_figures(osc_raw())
check("post runs on a whole raw file", figures is not None)
figures = figures or {}
check("trip points printed", figures.get("trip_lo_v") == 0.5701 and figures.get("trip_hi_v") == 1.0523)
check("floor at the high trip", abs(figures.get("fmin_mhz", 0) - (625.0 - 300.0 * 0.5523)) < 0.01)
check("ceiling at the low trip", abs(figures.get("fmax_mhz", 0) - (1000.0 - 300.0 * 0.0701)) < 0.01)
check("window figures at the window's ends",
      abs(figures.get("fmin_win_mhz", 0) - (625.0 - 300.0 * 0.5925)) < 0.01)
check("missing trip points fail", fails(osc_post.read, osc_raw(drop_trip=True))
      and osc_figures(osc_raw(drop_trip=True)) is None)
check("bands not run at the trip points fail",
      fails(osc_post.read, osc_raw(levels=[0.5225, 0.60, 0.85, 1.0523, 1.0925])))
check("trip outside the window fails",
      fails(osc_post.read, osc_raw(trip=(0.51, 1.0523, 0.53, 1.0321))))
check("edges read", raw["edges"] == 4 and figures.get("monitor_edges") == 4)
check("an unclean window fails the run", osc_figures(osc_raw(late=True)) is None)
check("trips out of order fail", fails(osc_post.read, osc_raw(trip=(0.5902, 1.0523, 0.5701, 1.0321))))
three = osc_figures(osc_raw(cycles=3)) or {}
check("3-cycle windows read the same floor",
      abs(three.get("fmin_mhz", 0) - (625.0 - 300.0 * 0.5523)) < 0.01)
check("a raw file without its cycles line fails", fails(osc_post.read, osc_raw(cycles=None)))


def kicked(path, level, kick):
    """The raw file with one level's V(VBNF) - V(IB_RING) set in every band."""
    rows = []
    for line in open(path).read().splitlines():
        f = line.split()
        if len(f) == 12 and f[0].isdigit() and f[1] == str(level):
            f[11] = kick
        rows.append(" ".join(f))
    with open(path, "w") as out:
        out.write("\n".join(rows) + "\n")
    return path


# the kick after the hold opens is the earliest window's in each band, whichever level runs first
opened = osc_figures(kicked(osc_raw(), 0, "3e-3")) or {}
check("kick after the hold read from the earliest window",
      abs(opened.get("vbnf_open_max_mv", 0) - 3.0) < 1e-6)
opened = osc_figures(kicked(osc_raw(), 4, "3e-3")) or {}
check("a later window's kick is not the opening's", abs(opened.get("vbnf_open_max_mv", 0) - 1.0) < 1e-6
      and abs(opened.get("vbnf_kick_max_mv", 0) - 3.0) < 1e-6)
# df/dVDD: 8 cycles in 9.6 ns against 9.8 ns over 20 mV, against the bands' Kvco of -300 MHz/V
dfdvdd = (8e3 / 9.6 - 8e3 / 9.8) / 20e-3
check("supply ratio is |df/dVDD| over |Kvco| at 800 MHz",
      abs(figures.get("dfdvdd_mhz_per_v", 0) - dfdvdd) < 0.1
      and abs(figures.get("supply_ratio", 0) - dfdvdd / 300.0) < 1e-3)
check("the ring's rail alone keeps its sign and size",
      abs(figures.get("dfdvdd_ring_mhz_per_v", 0) + dfdvdd) < 0.1
      and abs(figures.get("supply_ratio_ring", 0) - dfdvdd / 300.0) < 1e-3)
dfdvddc = (8e3 / 9.7 - 8e3 / 9.75) / 20e-3
check("the converters' rail alone",
      abs(figures.get("dfdvdd_conv_mhz_per_v", 0) - dfdvddc) < 0.1
      and abs(figures.get("supply_ratio_conv", 0) - dfdvddc / 300.0) < 1e-3)
# rails swapped: each figure follows its own rows, not their order in the file
swapped = osc_figures(osc_raw(rails=[
    "dvddc 6 0.01 0.85 1e-9 2.2e-9 1.07e-8 0 2e-8 1.72",
    "dvddr 6 -0.01 0.84 1e-9 2.2e-9 1.06e-8 0 2e-8 1.70",
    "dvdd 6 -0.01 0.84 1e-9 2.2e-9 1.08e-8 0 2e-8 1.70",
    "dvddc 6 -0.01 0.85 1e-9 2.2e-9 1.075e-8 0 2e-8 1.70",
    "dvddr 6 0.01 0.86 1e-9 2.2e-9 1.08e-8 0 2e-8 1.72",
    "dvdd 6 0.01 0.86 1e-9 2.2e-9 1.06e-8 0 2e-8 1.72"])) or {}
check("rails read by name in any order",
      abs(swapped.get("supply_ratio_conv", 0) - dfdvddc / 300.0) < 1e-3
      and abs(swapped.get("dfdvdd_ring_mhz_per_v", 0) + dfdvdd) < 0.1)
check("a missing rail fails the run", osc_figures(osc_raw(rails=[
    "dvdd 6 0.01 0.86 1e-9 2.2e-9 1.06e-8 0 2e-8 1.72",
    "dvdd 6 -0.01 0.84 1e-9 2.2e-9 1.08e-8 0 2e-8 1.70",
    "dvddr 6 0.01 0.86 1e-9 2.2e-9 1.08e-8 0 2e-8 1.72",
    "dvddr 6 -0.01 0.84 1e-9 2.2e-9 1.06e-8 0 2e-8 1.70"])) is None)
# control line: the slowest level's time constant, in either order of the levels
check("slowest control-line time constant", abs(figures.get("vbnv_tau_max_ns", 0) - 9.0) < 1e-6
      and abs(figures.get("vbnv_pole_min_mhz", 0) - 1e3 / (2 * np.pi * 9.0)) < 0.01)
rev = osc_figures(osc_raw(taus=(9e-9, 8e-9, 6e-9, 5e-9, 4e-9))) or {}
check("slowest time constant at the first level", abs(rev.get("vbnv_tau_max_ns", 0) - 9.0) < 1e-6)
check("a missing pole fails", fails(osc_post.read, osc_raw(taus=(4e-9, 5e-9, -1.6e-10, 8e-9, 9e-9))))
check("a missing level's settling fails",
      fails(osc_post.read, osc_raw(taus=(4e-9, 5e-9, None, 8e-9, 9e-9))))

# ------------------------------------------------------------------------------
# reference spur: VCTRL's component at fref, and the sideband
# ------------------------------------------------------------------------------
F_REF = 25e6
periods = 16
t_end = 2e-6
# uneven steps, as a transient's
rng = np.random.default_rng(7)
t = np.cumsum(rng.uniform(20e-12, 100e-12, 40000))
t = t[t <= t_end + 1e-9]
tone = 2e-3 * np.sin(2 * np.pi * F_REF * t + 0.3)
a = spur_bench.fourier_amplitude(t, 0.85 + tone, F_REF, t_end, periods)
check("2 mV tone reads 2 mV peak", abs(a - 2e-3) < 1e-6)
a = spur_bench.fourier_amplitude(t, 0.85 + tone + 5e3 * (t - 1e-6), F_REF, t_end, periods)
check("a 5 mV/us drift leaves the tone within 1 %", abs(a - 2e-3) < 2e-5)
a = spur_bench.fourier_amplitude(t, 0.85 + 2e-3 * np.sin(4 * np.pi * F_REF * t), F_REF, t_end,
                                 periods)
check("a tone at 2 fref reads nothing at fref", a < 1e-6)
saw = 10e-3 * ((t * F_REF) % 1.0 - 0.5)
a = spur_bench.fourier_amplitude(t, saw, F_REF, t_end, periods)
check("10 mV sawtooth reads 10/pi mV", abs(a - 10e-3 / np.pi) < 1e-5)
check("unequal lengths fail", fails(spur_bench.fourier_amplitude, t, tone[:-1], F_REF, t_end,
                                    periods))
check("NaN in VCTRL fails", fails(spur_bench.fourier_amplitude, t,
                                  np.where(t > 1.5e-6, np.nan, tone), F_REF, t_end, periods))
check("window before the waveform fails", fails(spur_bench.fourier_amplitude, t, tone, F_REF,
                                                t_end, 60))
check("window after the waveform fails", fails(spur_bench.fourier_amplitude, t, tone, F_REF,
                                               t_end + 10e-9, periods))
check("half a period fails", fails(spur_bench.fourier_amplitude, t, tone, F_REF, t_end, 15.5))
check("falling time fails", fails(spur_bench.fourier_amplitude, t[::-1], tone, F_REF, t_end,
                                  periods))

# 276 MHz/V and 1 mV: 20 log10(276e6 * 1e-3 / 50e6) = -45.16 dBc
check("1 mV at 276 MHz/V is -45.16 dBc",
      abs(spur_bench.spur_dbc(-276e6, 1e-3, F_REF) - (-45.1611)) < 1e-3)
check("the sign of Kvco does not count",
      spur_bench.spur_dbc(276e6, 1e-3, F_REF) == spur_bench.spur_dbc(-276e6, 1e-3, F_REF))
check("half the tone is 6.02 dB less",
      abs(spur_bench.spur_dbc(-276e6, 1e-3, F_REF) - spur_bench.spur_dbc(-276e6, 0.5e-3, F_REF)
          - 6.0206) < 1e-3)
check("no tone fails", fails(spur_bench.spur_dbc, -276e6, 0.0, F_REF))
check("no gain fails", fails(spur_bench.spur_dbc, 0.0, 1e-3, F_REF))
check("missing gain fails", fails(spur_bench.spur_dbc, None, 1e-3, F_REF))
check("NaN tone fails", fails(spur_bench.spur_dbc, -276e6, float("nan"), F_REF))
check("garbled fref fails", fails(spur_bench.spur_dbc, -276e6, 1e-3, "25e6"))

# FB late by 1 ns at code 40: 10 uA for 1 ns of 40 ns
check("hold current 250 nA into VCTRL for +1 ns",
      abs(spur_bench.hold_current(40, 1e-9) - 250e-9) < 1e-15)
check("hold current out of VCTRL for -1 ns", spur_bench.hold_current(40, -1e-9) < 0)

# ------------------------------------------------------------------------------
# steps: response after the step and settling error
# ------------------------------------------------------------------------------
# 10 edges drifting to +100 ps, then 30 edges of a known response about it
t_refd = np.arange(40) * 40e-9 + 5e-9
t_step = t_refd[10] - 4e-9
drift = np.array([300, 250, 200, 150, 120, 110, 96, 104, 98, 102]) * 1e-12
shape = np.linspace(-1e-9, 0.0, 30)
err = np.concatenate([drift, 100e-12 + shape])
offset, x, before = steps_bench.step_response(t_refd, err, t_step)
check("offset from the last 4 edges before the step", abs(offset - 100e-12) < 1e-15)
check("response is the error less the offset", np.allclose(x, shape, rtol=0, atol=1e-15))
check("10 edges before the step", len(before) == 10)
check("9 edges before the step fail with 10 asked",
      fails(steps_bench.step_response, t_refd[1:], err[1:], t_step, 10))
check("29 edges after the step fail",
      fails(steps_bench.step_response, t_refd[:-1], err[:-1], t_step))
check("a missing edge after the step fails",
      fails(steps_bench.step_response, np.delete(t_refd, 20), np.delete(err, 20), t_step, 4, 29))
check("NaN error fails", fails(steps_bench.step_response, t_refd,
                               np.append(err[:-1], np.nan), t_step))
check("lists of two lengths fail", fails(steps_bench.step_response, t_refd, err[:-1], t_step))
check("edge times out of order fail",
      fails(steps_bench.step_response, t_refd[::-1], err, t_step))

model = np.array([-1000.0, -800.0, -500.0, -200.0, 0.0, 100.0]) * 1e-12
check("agreement reads 0 %", steps_bench.settling_error(model, model, 0.0) == 0.0)
check("transistors 10 % larger read 10 %",
      abs(steps_bench.settling_error(1.1 * model, model, 0.0) - 10.0) < 1e-9)
check("transistors of half the size read 50 %",
      abs(steps_bench.settling_error(0.5 * model, model, 0.0) - 50.0) < 1e-9)
check("a swapped sign reads 200 %",
      abs(steps_bench.settling_error(-model, model, 0.0) - 200.0) < 1e-9)
# rms(x_model - x_final) is 1 ns here and rms of the difference 0.1 ns
final = np.full(4, 500e-12)
swing = np.array([1, -1, 1, -1]) * 1e-9
check("the final value comes off the span",
      abs(steps_bench.settling_error(final + 1.1 * swing, final + swing, 500e-12) - 10.0) < 1e-9)
check("a model that does not move fails",
      fails(steps_bench.settling_error, model, np.zeros(6), 0.0))
check("responses of two lengths fail", fails(steps_bench.settling_error, model[:-1], model, 0.0))
check("NaN response fails",
      fails(steps_bench.settling_error, np.append(model[:-1], np.nan), model, 0.0))
check("empty responses fail", fails(steps_bench.settling_error, [], [], 0.0))

# REF steps: 1 ns later, and +0.5 % in the model's sense
rises, highs = steps_bench.reference_edges(5e-9, 40, 10, "phase")
nominal = 5e-9 + np.arange(40) * pll.T
check("phase step moves REF 1 ns later from the step on",
      np.allclose(rises - nominal, np.r_[np.zeros(10), np.full(30, 1e-9)], atol=1e-18))
rises, highs = steps_bench.reference_edges(5e-9, 40, 10, "frequency")
k = np.arange(30)
check("frequency step moves edge k by -k T 0.005/1.005, as the model",
      np.allclose(rises[10:] - nominal[10:], -k * pll.T * 0.005 / 1.005, atol=1e-18)
      and np.allclose(rises[:10], nominal[:10], atol=1e-18))
check("REF stays half high after the frequency step",
      np.allclose(highs[10:], pll.T / 1.005 / 2, atol=1e-18))
check("a step at the first edge fails", fails(steps_bench.reference_edges, 5e-9, 40, 0, "phase"))
check("an unknown step fails", fails(steps_bench.reference_edges, 5e-9, 40, 10, "ramp"))

# a transistor loop that follows the model reads 0 % either way
loop = pll.Loop(icp=13e-6, kvco=-276e6, n=32)
for kind in ("phase", "frequency"):
    x_model = steps_bench.model_response(loop, kind, 30)
    err = np.concatenate([np.full(10, -25e-12), -25e-12 + x_model])
    _, x, _ = steps_bench.step_response(t_refd, err, t_step)
    check(f"{kind} step: the model against itself reads 0 %",
          steps_bench.settling_error(x, x_model, 0.0) < 1e-9)

# ------------------------------------------------------------------------------
# lumped lane load against the trunk
# ------------------------------------------------------------------------------
# MID rises at 1.0 ns and falls at 1.6 ns; the trunk's PH follows each 0.7 ns
# later; lumped 2.0 % late on the falling edge, 1.0 % early on the rising;
# charge 2.5 % more. Order: mr mf af bf ar br qa qb.
lane_line = "lane 1.0e-9 1.6e-9 2.3e-9 2.314e-9 1.7e-9 1.693e-9 -1.6e-12 -1.64e-12"
delay, charge, t_trunk, q_trunk = steps_bench.lane_errors("x\n" + lane_line + "\ny")
check("lane delay error 2.0 % (worse edge)", abs(delay - 2.0) < 1e-6)
check("lane charge error 2.5 %", abs(charge - 2.5) < 1e-6)
check("trunk delay 0.7 ns, charge 0.4 pC a cycle",
      abs(t_trunk - 0.7e-9) < 1e-15 and abs(q_trunk - 0.4e-12) < 1e-18)
swapped = "lane 1.0e-9 1.6e-9 2.3e-9 2.293e-9 1.7e-9 1.714e-9 -1.6e-12 -1.64e-12"
check("lane delay error 2.0 % with the edges' errors the other way round",
      abs(steps_bench.lane_errors(swapped)[0] - 2.0) < 1e-6)
check("no lane line fails", fails(steps_bench.lane_errors, "x\ny"))
check("two lane lines fail", fails(steps_bench.lane_errors, lane_line + "\n" + lane_line))
check("a garbled lane value fails",
      fails(steps_bench.lane_errors, lane_line.replace("2.314e-9", "nan-ish")))
check("a short lane line fails", fails(steps_bench.lane_errors, lane_line.rsplit(" ", 1)[0]))
check("PH before MID fails",
      fails(steps_bench.lane_errors, "lane 1.8e-9 1.6e-9 2.3e-9 2.314e-9 1.7e-9 1.693e-9 "
                                     "-1.6e-12 -1.64e-12"))
check("no supply charge fails", fails(steps_bench.lane_errors, lane_line.replace("-1.6e-12", "0")))

# ------------------------------------------------------------------------------
# block read-outs of the model bench
# ------------------------------------------------------------------------------
coeff = [800e6, -300e6, 0.0, 0.0]
check("lock point of a line", abs(blocks.lock_point(coeff, 770e6, 0.3) - 0.1) < 1e-9)
# the control line's time constant between fit levels, given from the top down or up
check("time constant between two fit levels",
      abs(blocks.tau_at([1.15, 1.0, 0.85], [20e-9, 12e-9, 9e-9], 0.925) - 10.5e-9) < 1e-15
      and abs(blocks.tau_at([0.85, 1.0, 1.15], [9e-9, 12e-9, 20e-9], 0.925) - 10.5e-9) < 1e-15)
check("no lock point outside the span", blocks.lock_point(coeff, 500e6, 0.3) is None)
log = "noc_td 4.6e-09\nother 1\npn_f 1 2 3\n"
check("one tagged value", blocks.one(log, "noc_td") == 4.6e-9)
check("a tagged row", list(blocks.parse_tagged(log, "pn_f")[0]) == [1, 2, 3])
check("a missing tag fails", fails(blocks.one, log, "noc_tup"))
check("a NaN value fails", fails(blocks.one, "noc_td nan\n", "noc_td"))
check("a garbled row fails", fails(blocks.parse_tagged, "pn_f 1 x\n", "pn_f"))
# pump charge per ps of UP and DN pulse
# ------------------------------------------------------------------------------
def cp_slope(up=0.0100, dn=0.0110, idc=(10.25, 10.25), tail=0.1, drop=None, swap=False, extra="",
             bad_tail_at=None):
    """A cp_slope.txt: UP side q = -up e, DN side q = -dn e (fC, e in ps), a 5 fC offset and the
    errors off the grid by up to 1.5 ps (but the zero), as the detector's inputs read them;
    2 warm-up rows."""
    rows = ["# vdd 1.8"] + (["dc %g %g" % idc] if idc else [])
    for k, target in enumerate([-1200.0, -1100.0] + [100.0 * j for j in range(-10, 11)]):
        if drop is not None and target == drop:
            continue
        e = target + (1.5 * np.sin(k) if target else 0.0)
        q = 5.0 - (up if e >= 0 else dn) * e
        if swap:
            q = 10.0 - q
        t = 1.2 if bad_tail_at == target else tail
        rows.append("period %d %.4f %.6f %.4f" % (k, e, q, t))
    path = os.path.join(tempfile.mkdtemp(), "cp_slope.txt")
    with open(path, "w") as f:
        f.write("\n".join(rows) + "\n" + extra)
    return path


def cp_figures(path):
    return post_figures("cp_post.py", path)


figures = cp_figures(cp_slope()) or {}
check("UP 0.0100 fC/ps read back", abs(figures.get("up_slope_fc_per_ps", 0) - 0.0100) < 1e-6)
check("DN 0.0110 fC/ps read back", abs(figures.get("dn_slope_fc_per_ps", 0) - 0.0110) < 1e-6)
check("mismatch 100 x 0.001 / 0.0105 %",
      abs(figures.get("slope_mismatch_pct", 0) - 100 * 0.001 / 0.0105) < 1e-3)
check("10.25 uA is 0.01025 fC a ps", abs(figures.get("dc_fc_per_ps", 0) - 0.01025) < 1e-9)
other = cp_figures(cp_slope(up=0.0110, dn=0.0100)) or {}
check("mismatch the same with the legs the other way round",
      abs(other.get("slope_mismatch_pct", 0) - figures.get("slope_mismatch_pct", -1)) < 1e-3
      and abs(other.get("up_slope_fc_per_ps", 0) - 0.0110) < 1e-6)
check("a leg at half its charge reads 66.7 %",
      abs((cp_figures(cp_slope(up=0.0050, dn=0.0100)) or {}).get("slope_mismatch_pct", 0)
          - 100 * 0.005 / 0.0075) < 1e-3)
check("charge rising with the error (a swapped sign) fails", cp_figures(cp_slope(swap=True)) is None
      and fails(cp_post.slopes, [-100.0, 0.0, 100.0] * 4, [1.0, 0.0, -1.0] * 4))
check("a missing period fails", cp_figures(cp_slope(drop=300.0)) is None)
check("a period off the grid fails", fails(cp_post.on_grid, [(-1000.0 + 100 * k + 30, 0.0, 0.0)
                                                             for k in range(21)]))
check("an unsettled period fails", cp_figures(cp_slope(bad_tail_at=-500.0)) is None)
check("a tail under 0.5 % of the DC current passes", cp_figures(cp_slope(tail=0.5)) is not None)
check("no dc line fails",
      fails(cp_post.read, cp_slope(idc=None)) and cp_figures(cp_slope(idc=None)) is None)
check("a second dc line fails", fails(cp_post.read, cp_slope(extra="dc 1 2\n")))
check("a DC current of 0 fails", fails(cp_post.read, cp_slope(idc=(10.25, 0.0))))
check("a garbled row fails", cp_figures(cp_slope(extra="period 30 12.5 nan-ish 0\n")) is None)
check("a NaN charge fails", cp_figures(cp_slope(extra="period 30 1500 nan 0\n")) is None)
check("a detector that never fires (no charge) fails",
      cp_figures(cp_slope(up=1e-12, dn=1e-12)) is None)
check("a leg at 5 times the DC current fails", cp_figures(cp_slope(up=0.0513)) is None)
check("a missing file fails", cp_figures(os.path.join(tempfile.mkdtemp(), "cp_slope.txt")) is None)

# ------------------------------------------------------------------------------
# ring's device noise read-out
# ------------------------------------------------------------------------------
import ring_noise  # noqa: E402


def device_noise_text(drop=None, garble=None, f_top=25e6):
    f_dev = np.logspace(np.log10(5e3), np.log10(f_top), 12)
    lines = ["dn_f " + " ".join(f"{f:.6e}" for f in f_dev)]
    for name in ring_noise.DEVICES:
        for k in range(ring_noise.BIAS_POINTS):
            tag = f"{name}_{k}"
            if tag == drop:
                continue
            spectrum = 1e-24 + 1e-16 / f_dev
            row = " ".join(f"{v:.6e}" for v in spectrum)
            if tag == garble:
                row = row.replace("e-", "e-x", 1)
            lines += [f"dn_{tag} {row}", f"dw_{tag} 1.0e-24"]
    return "\n".join(lines) + "\n"


class NoFileSim:
    workdir = tempfile.mkdtemp()

    def run(self, name, text, timeout_s):
        pass


f_band = pll.noise_grid()
spectra = ring_noise.device_spectra(device_noise_text(), f_band)
white, flicker = spectra["pair"]
check("device noise: white part and 1/f excess read back",
      np.allclose(white, 1e-24) and np.allclose(flicker[0], 1e-16 / f_band, rtol=1e-3))
check("device noise: a missing bias point fails",
      fails(ring_noise.device_spectra, device_noise_text(drop="tail_ctrl_7"), f_band))
check("device noise: a garbled line fails",
      fails(ring_noise.device_spectra, device_noise_text(garble="pair_3"), f_band))
check("device noise: a run short of the band fails",
      fails(ring_noise.device_spectra, device_noise_text(f_top=5e6), f_band))
check("device noise: an empty output fails", fails(ring_noise.device_spectra, "", f_band))
check("device noise: a deck that writes no file fails",
      fails(blocks.run_deck, NoFileSim(), "device_noise", "* deck\n", 10))

# ------------------------------------------------------------------------------
# the logic's calibration on the RNMs
# ------------------------------------------------------------------------------
logic_log = """# table read
logic_pass 1 0 3 40 4038 4246 45
logic_pass 1 1 3 45 4024 4258 45
logic_result trimmed 2 3 45 1 0
- logic_trim.sv:170: Verilog $finish
"""
logic = logic_trim.read_result(logic_log, 32)
check("logic run: band, code and passes read back",
      (logic["outcome"], logic["band"], logic["code"], logic["trims"]) == ("trimmed", 3, 45, 1)
      and [record["dc"] for record in logic["passes"]] == [208, 234])
check("logic run: NSEL of another N fails", fails(logic_trim.read_result, logic_log, 24))
check("logic run: a garbled result fails",
      fails(logic_trim.read_result, logic_log.replace("trimmed 2 3 45", "trimmed 2 3 x5"), 32))
check("logic run: an unknown outcome fails",
      fails(logic_trim.read_result, logic_log.replace("trimmed", "locked"), 32))
check("logic run: no result fails",
      fails(logic_trim.read_result, logic_log.replace("logic_result", "logic_rest"), 32))
check("logic run: two results fail",
      fails(logic_trim.read_result, logic_log + "logic_result trimmed 2 3 45 1 0\n", 32))
check("logic run: a short pass line fails",
      fails(logic_trim.read_result, logic_log.replace("4024 4258 45", "4024 4258"), 32))
check("logic run: a failed assertion fails",
      fails(logic_trim.read_result, "%Error: rnm_osc.sv:60: Assertion failed\n" + logic_log, 32))

# tt's bands 2 to 4 at VC_MID and band 3's line give back rnm_tt.txt's sixteen rows
tt_rows = [[float(x) for x in line.split()[2:]]
           for line in open(os.path.join(CASES, "rnm_tt.txt")) if line.startswith("band ")]
rows, shape = logic_trim.band_rows({b: tt_rows[b][2] * 1e6 for b in (2, 3, 4)},
                                   [tt_rows[3][2] * 1e6, -280.9e6, 0.0, 0.0], 0.85, "tt")
check("corner table: unmeasured bands from the stored shape",
      np.max(np.abs(np.array(rows) - np.array(tt_rows))) < 0.015 and abs(shape["a"] - 0.05435) < 1e-4)
check("corner table: bands out of order fail",
      fails(logic_trim.band_rows, {2: 760e6, 4: 860e6}, [800e6, -280e6, 0.0, 0.0], 0.85, "tt"))
check("corner table: a corner of no known process fails",
      fails(logic_trim.stored_corner, "xx_hot", "xx"))
check("corner table: a crossing takes its process's stored corner",
      logic_trim.stored_corner("ss_cold_lowv", "ss") == "ss_hot")


class LinearPump:
    def i_up(self, code, v):
        return 0.25e-6 * code * (1 + 0.01 * (v - 0.9))


check("pump unit through the passes' first count points",
      abs(logic_trim.pump_unit(LinearPump(), [{"code_test": 40, "v1": 0.9},
                                              {"code_test": 45, "v1": 0.9}]) - 0.25e-6) < 1e-15)

failed = [name for name, ok in results if not ok]
print(f"{len(results) - len(failed)} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
