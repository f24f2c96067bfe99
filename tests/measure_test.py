#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure_test.py  tests of the benches' own measurement code
# ------------------------------------------------------------------------------
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lock_bench  # noqa: E402
import osc_post  # noqa: E402
import pll  # noqa: E402
import steps_bench  # noqa: E402
from sim import read_raw, rising_edges  # noqa: E402

results = []


def check(name, ok):
    results.append((name, bool(ok)))
    print(f"{'pass' if ok else 'FAIL'}  {name}")


def fails(function, *args):
    try:
        function(*args)
    except (ValueError, IndexError, SystemExit, TypeError):
        return True
    return False


def errors_of(name):
    return np.loadtxt(os.path.join(CASES, name), comments="#") * 1e-12


# ------------------------------------------------------------------------------
# lock criterion
# ------------------------------------------------------------------------------
start, mean = lock_bench.settled(errors_of("settling_errors_ps.txt"))
check("settles at edge 11", start == 11)
check("static offset 100 ps", mean is not None and abs(mean - 100e-12) < 0.5e-12)

start, mean = lock_bench.settled(errors_of("wide_errors_ps.txt"))
check("30 ps either side does not settle", start is None)
start, _ = lock_bench.settled(errors_of("wide_errors_ps.txt") * 0.8)
check("24 ps either side settles", start == 0)
check("31 edges do not settle", lock_bench.settled(np.zeros(31))[0] is None)
check("NaN error fails", fails(lock_bench.settled, [0.0] * 40 + [float("nan")]))
check("garbled list fails", fails(lock_bench.settled, [[0.0, 1.0]] * 40))

# ------------------------------------------------------------------------------
# phase error: FB less REF_D
# ------------------------------------------------------------------------------
t_refd = np.arange(10) * 40e-9 + 5e-9
t_fb = t_refd + 100e-12
_, err = lock_bench.phase_errors(t_refd, t_fb, 0.0)
check("FB late reads +100 ps", np.allclose(err, 100e-12))
_, err = lock_bench.phase_errors(t_fb, t_refd, 0.0)
check("FB early reads -100 ps", np.allclose(err, -100e-12))
_, err = lock_bench.phase_errors(t_refd, t_fb, 100e-9)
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
check("32 DIVCLK edges a FB period", lock_bench.counts_per_period(t_fb, t_div) == [32] * 4)
check("a missing DIVCLK edge counts 31",
      lock_bench.counts_per_period(t_fb, np.delete(t_div, 40))[1] == 31)

check("shrink 300 -> 50 ps passes", lock_bench.right_correction(400e-12, 150e-12, 100e-12))
check("shrink 300 -> 160 ps fails", not lock_bench.right_correction(400e-12, 260e-12, 100e-12))
check("growth fails", not lock_bench.right_correction(150e-12, 400e-12, 100e-12))
check("shrink below the offset passes", lock_bench.right_correction(-200e-12, 0.0, -50e-12))

# f falls as VCTRL rises: a late FB needs VCTRL down
check("late FB, VCTRL down, Kvco < 0", lock_bench.right_sign(-1e-3, 400e-12, 100e-12, -280e6))
check("late FB, VCTRL up, Kvco < 0", not lock_bench.right_sign(1e-3, 400e-12, 100e-12, -280e6))
check("early FB, VCTRL up, Kvco < 0", lock_bench.right_sign(1e-3, -200e-12, 100e-12, -280e6))
check("late FB, VCTRL up, Kvco > 0", lock_bench.right_sign(1e-3, 400e-12, 100e-12, 280e6))
check("no error, no sign", not lock_bench.right_sign(1e-3, 100e-12, 100e-12, -280e6))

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

failed = [name for name, ok in results if not ok]
print(f"{len(results) - len(failed)} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
