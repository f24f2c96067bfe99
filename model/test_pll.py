# ------------------------------------------------------------------------------
# test_pll.py  known answers for the loop, trim and noise equations
# ------------------------------------------------------------------------------
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pll           # noqa: E402
import trim_target   # noqa: E402


def design_loop(**changes):
    values = {"icp": 11.5e-6, "kvco": pll.KVCO, "n": 32}
    values.update(changes)
    return pll.Loop(**values)


def linear_ring(kvco, f_mid, v_mid=pll.VC_MID):
    return lambda v: f_mid + kvco * (v - v_mid)


def ideal_pump(code, v):
    return code * pll.I_UNIT


# ------------------------------------------------------------------------------
# sampled loop
# ------------------------------------------------------------------------------
class LoopGain(unittest.TestCase):

    def test_sampled_against_continuous(self):
        loop = design_loop()
        sampled, continuous = pll.figures_of(loop), pll.figures_ct(loop)
        self.assertAlmostEqual(sampled["bw"] / continuous["bw"], 1.0, delta=0.03)
        self.assertAlmostEqual(sampled["pm"], continuous["pm"], delta=2.0)

    def test_design_point(self):
        result = pll.figures_of(design_loop())
        self.assertTrue(780e3 < result["bw"] < 840e3, result)
        self.assertTrue(60 < result["pm"] < 70, result)
        self.assertTrue(result["f3db"] > result["bw"])

    def test_gain_scales_bandwidth(self):
        base = pll.figures_of(design_loop())["bw"]
        double_n = pll.figures_of(design_loop(n=64))["bw"]
        double_icp = pll.figures_of(design_loop(icp=25e-6))["bw"]
        self.assertTrue(0.4 < double_n / base < 0.65)
        self.assertTrue(1.5 < double_icp / base < 2.5)

    def test_alpha_moves_bandwidth(self):
        loop = design_loop()
        self.assertAlmostEqual(pll.with_alpha(loop, 0.45).alpha, 0.45, places=9)
        low = pll.figures_of(pll.with_alpha(loop, 0.15))["bw"]
        high = pll.figures_of(pll.with_alpha(loop, 0.45))["bw"]
        self.assertTrue(low < 0.85 * high)

    def test_pulse_inside_phi1(self):
        # REF_D's delay gone: the pulse meets phi1 at once
        loop = design_loop()
        early = design_loop(t_d=0.2e-9)
        self.assertEqual(early.alpha, 0.0)
        ratio = pll.figures_of(early)["bw"] / pll.figures_of(loop)["bw"]
        self.assertTrue(0.6 < ratio < 0.85, ratio)

    def test_wrong_sign_is_unstable(self):
        self.assertTrue(pll.stable(design_loop()))
        self.assertFalse(pll.stable(design_loop(up_sinks=False)))

    def test_garbled_values_fail(self):
        for bad in ({"icp": -1e-6}, {"icp": float("nan")}, {"kvco": 0.0}, {"n": 32.0},
                    {"t_d": 25e-9}, {"duty": 0.9}):
            with self.assertRaises(ValueError):
                design_loop(**bad)


# ------------------------------------------------------------------------------
# the ring's control pole
# ------------------------------------------------------------------------------
class RingPole(unittest.TestCase):

    def test_period_with_a_settling_pole(self):
        # every node at 1 V, the pole's output at 0: it rises as 1 - exp(-t/tau)
        pole = 17.8e6
        tau = 1 / (2 * math.pi * pole)
        a, b, c, d = pll.period_matrices(design_loop(ring_poles=(pole,)))
        x = np.array([1.0, 1.0, 1.0, 0.0])
        rise = 1 - math.exp(-pll.T / tau)
        self.assertAlmostEqual((a @ x)[3], rise, places=9)
        self.assertAlmostEqual((c @ x) / (pll.T - tau * rise), 1.0, places=9)
        self.assertTrue(np.allclose((a @ x)[:3], 1.0, atol=1e-12))

    def test_far_pole_changes_nothing(self):
        plain, far = design_loop(), design_loop(ring_poles=(1e13,))
        self.assertAlmostEqual(pll.figures_of(far)["pm"], pll.figures_of(plain)["pm"], places=4)
        self.assertAlmostEqual(pll.figures_of(far)["bw"] / pll.figures_of(plain)["bw"], 1.0,
                               places=6)
        self.assertTrue(np.allclose(pll.phase_step(far), pll.phase_step(plain), atol=1e-15))

    def test_pole_costs_margin(self):
        plain, slow = design_loop(), design_loop(ring_poles=(17.8e6,))
        loss = pll.figures_of(plain)["pm"] - pll.figures_of(slow)["pm"]
        self.assertGreater(loss, 1.0)
        self.assertLess(loss, math.degrees(math.atan(pll.FC / 17.8e6)) + 0.5)
        self.assertTrue(pll.stable(slow))

    def test_control_pole_read(self):
        f_hz = np.logspace(4, 9, 101)
        pole, misfit = pll.control_pole(f_hz, -3.0 / (1 + 1j * f_hz / 17.8e6))
        self.assertAlmostEqual(pole / 17.8e6, 1.0, delta=0.005)
        self.assertLess(misfit, 0.05)
        two = 1 / ((1 + 1j * f_hz / 17.8e6) * (1 + 1j * f_hz / 30e6))
        self.assertGreater(pll.control_pole(f_hz, two)[1], 1.0)

    def test_control_pole_garbled(self):
        f_hz = np.logspace(4, 9, 101)
        good = 1 / (1 + 1j * f_hz / 17.8e6)
        for f, h in ((f_hz[:3], good[:3]), (f_hz, good[:-1]), (f_hz[::-1], good),
                     (f_hz, np.where(f_hz > 1e6, np.nan, good)),
                     (f_hz, 1 / (1 + 1j * f_hz / 1e10))):
            with self.assertRaises(ValueError):
                pll.control_pole(f, h)
        with self.assertRaises(ValueError):
            design_loop(ring_poles=(-1e6,))


# ------------------------------------------------------------------------------
# steps at REF edges
# ------------------------------------------------------------------------------
class Steps(unittest.TestCase):

    def test_phase_step_settles_with_its_sign(self):
        errors = pll.phase_step(design_loop(), 1e-9, 30)
        self.assertAlmostEqual(errors[0], -1e-9, delta=1e-15)
        self.assertTrue(abs(errors[1]) < 1e-9)
        self.assertTrue(abs(errors[-1]) < 0.1e-9)

    def test_frequency_step_sign(self):
        errors = pll.frequency_step(design_loop(), 0.005, 30)
        self.assertEqual(errors[0], 0.0)
        self.assertTrue(errors[1] > 0)
        peak = errors.max()
        self.assertTrue(peak > 0.1e-9)
        self.assertTrue(abs(errors[-1]) < peak)

    def test_step_scales(self):
        one = pll.phase_step(design_loop(), 1e-9, 20)
        two = pll.phase_step(design_loop(), 2e-9, 20)
        np.testing.assert_allclose(two, 2 * one, rtol=1e-12)


# ------------------------------------------------------------------------------
# trim
# ------------------------------------------------------------------------------
class FirstCode(unittest.TestCase):

    def test_first_code_is_the_registers_reset_code(self):
        import re
        text = open(os.path.join(pll.ROOT, "rtl", "pll_regs.sv")).read()
        codes = set(re.findall(r"(?:shadow_code|code_setting)\s*<=\s*7'd(\d+)", text))
        self.assertEqual(codes, {str(pll.CODE_TEST)})


class PulseSlopes(unittest.TestCase):

    def test_mean_slope_sets_the_gain(self):
        uneven = pll.figures_of(design_loop(up_slope=0.8, dn_slope=1.2))
        even = pll.figures_of(design_loop())
        self.assertAlmostEqual(uneven["bw"], even["bw"], delta=1.0)
        weak = pll.figures_of(design_loop(up_slope=0.8, dn_slope=0.8))
        self.assertAlmostEqual(weak["bw"], pll.figures_of(design_loop(icp=0.8 * 11.5e-6))["bw"],
                               delta=1.0)

    def test_frequency_step_acts_by_up(self):
        # REF faster: FB late, UP pulses
        base = pll.frequency_step(design_loop(), edges=8)
        self.assertTrue(np.all(base[1:] > 0))
        np.testing.assert_allclose(pll.frequency_step(design_loop(dn_slope=0.5), edges=8), base)
        slow = pll.frequency_step(design_loop(up_slope=0.75), edges=8)
        self.assertGreater(slow[7], base[7])

    def test_phase_step_acts_by_dn(self):
        # REF later: FB early, DN pulses
        base = pll.phase_step(design_loop(), edges=5)
        self.assertTrue(np.all(base < 0))
        np.testing.assert_allclose(pll.phase_step(design_loop(up_slope=0.5), edges=5), base)
        strong = pll.phase_step(design_loop(dn_slope=1.5), edges=5)
        self.assertGreater(strong[4], base[4])

    def test_garbled_slope_fails(self):
        for bad in (0.0, -1.0, float("nan"), "1"):
            with self.assertRaises(ValueError):
                design_loop(up_slope=bad)


class Trim(unittest.TestCase):

    def test_count_quantisation(self):
        self.assertEqual(pll.count(32 * pll.F_REF, 32), pll.M_COUNT)
        self.assertEqual(pll.count(32 * pll.F_REF * (1 - 1e-6), 32), pll.M_COUNT - 1)
        with self.assertRaises(ValueError):
            pll.count(float("nan"), 32)

    def test_code_rule(self):
        target = 230
        self.assertEqual(pll.trim_code(52, target, target), (52, True))
        self.assertEqual(pll.trim_code(52, 2 * target, target), (26, True))
        self.assertEqual(pll.trim_code(52, 200, target)[0], round(52 * target / 200))
        self.assertEqual(pll.trim_code(40, 209, target), (44, True))      # 44.02, down
        self.assertEqual(pll.trim_code(41, 20, 10), (21, True))           # 20.5, half up
        self.assertEqual(pll.trim_code(52, 0, target), (None, False))
        self.assertEqual(pll.trim_code(52, -5, target), (None, False))
        self.assertFalse(pll.trim_code(52, 50, target)[1])
        self.assertFalse(pll.trim_code(52, 2000, target)[1])
        with self.assertRaises(ValueError):
            pll.trim_code(52, 200.0, target)

    def test_trim_on_counts_replays_trim(self):
        ring = linear_ring(-300e6, 800e6)
        target = pll.rtl_dc_target()
        code, ok, records = pll.trim(ring, ideal_pump, ideal_pump, 32, code_test=40)
        counts = [(r["c1"], r["c2"]) for r in records]
        self.assertEqual(pll.trim_on_counts(40, counts, target)[:2], (code, ok))
        self.assertEqual(pll.trim_on_counts(40, [(4000, 4000), (4000, 4200)], target)[:2],
                         (40, False))
        replayed = pll.trim_on_counts(40, [(4000, 4210), (4000, 4230)], target)
        self.assertEqual([r["code_test"] for r in replayed[2]], [40, replayed[2][0]["code"]])

    def test_trim_centres_bandwidth(self):
        for kvco in (-150e6, -400e6, -240e6):
            ring = linear_ring(kvco, 800e6)
            code, ok, passes = pll.trim(ring, ideal_pump, ideal_pump, 32)
            self.assertTrue(ok, passes)
            self.assertEqual(len(passes), pll.PASSES)
            bw = pll.figures_of(design_loop(icp=code * pll.I_UNIT, kvco=kvco))["bw"]
            self.assertAlmostEqual(bw / pll.FC, 1.0, delta=0.06)

    def test_trim_follows_n(self):
        codes = {n: pll.trim(linear_ring(pll.KVCO, n * pll.F_REF), ideal_pump, ideal_pump, n)[0]
                 for n in (24, 32)}
        self.assertAlmostEqual(codes[32] / codes[24], 32 / 24, delta=0.06)

    def test_failed_trim_keeps_test_code(self):
        flat = lambda v: 800e6
        code, ok, passes = pll.trim(flat, ideal_pump, ideal_pump, 32)
        self.assertEqual((code, ok, len(passes)), (pll.CODE_TEST, False, 1))
        rising = linear_ring(+240e6, 800e6)
        self.assertEqual(pll.trim(rising, ideal_pump, ideal_pump, 32)[:2], (pll.CODE_TEST, False))


# ------------------------------------------------------------------------------
# count target: tt measurements, the model's equation, the RTL's generated file
# ------------------------------------------------------------------------------
GENERATED = pll.RTL_MARK + " (make trim-target): do not edit.\n"


class Target(unittest.TestCase):

    def write(self, text, name="file.txt"):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as out:
            out.write(text)
        return path

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_target_puts_unity_gain_at_fc(self):
        values, _ = pll.tt_point()
        target = pll.dc_target_for(**values)
        icp = target * 32 * pll.F_REF * values["c_trim"] / (
            pll.M_COUNT * abs(pll.KVCO) * pll.K_FORCE * pll.T)
        loop = design_loop(icp=icp, **{k: v for k, v in values.items() if k != "c_trim"})
        self.assertAlmostEqual(pll.figures_of(loop)["bw"] / pll.FC, 1.0, delta=1e-3)

    def test_target_holds_neither_kvco_nor_n(self):
        values, _ = pll.tt_point()
        base = pll.dc_target_for(**values)
        for kvco, n in ((-200e6, 24), (-350e6, 28)):
            self.assertAlmostEqual(pll.dc_target_for(n=n, kvco=kvco, **values), base, places=6)

    def test_rtl_file_is_the_generators(self):
        text, exact = trim_target.render()
        with open(pll.RTL_TARGET) as committed:
            self.assertEqual(committed.read(), text, "run make trim-target")
        self.assertEqual(pll.rtl_dc_target(), int(math.floor(exact + 0.5)))
        self.assertAlmostEqual(pll.dc_target_tt(), exact, places=9)

    def test_rtl_target_read(self):
        good = GENERATED + "`define ICP_TRIM_DC_TARGET 217\n"
        self.assertEqual(pll.rtl_dc_target(self.write(good)), 217)
        with self.assertRaises(OSError):
            pll.rtl_dc_target(os.path.join(self.folder.name, "missing.svh"))
        for bad in ("", "`define ICP_TRIM_DC_TARGET 217\n",
                    "// hand written\n`define ICP_TRIM_DC_TARGET 217\n",
                    GENERATED,
                    GENERATED + "`define ICP_TRIM_DC_TARGET 21.7\n",
                    GENERATED + "`define ICP_TRIM_DC_TARGET -217\n",
                    GENERATED + "`define ICP_TRIM_DC_TARGET\n",
                    GENERATED + "`define ICP_TRIM_DC_TARGET 0\n",
                    GENERATED + "`define ICP_TRIM_DC_TARGET 5000\n",
                    GENERATED + "`define ICP_TRIM_DC_TARGET 217\n`define ICP_TRIM_DC_TARGET 218\n"):
            with self.assertRaises(ValueError, msg=repr(bad)):
                pll.rtl_dc_target(self.write(bad))

    def test_tt_point_read(self):
        with open(pll.TT_POINT) as text:
            good = text.read()
        values, run = pll.tt_point(self.write(good))
        self.assertTrue(run.startswith("bench model, tt"), run)
        self.assertEqual(set(values), {name for name, _ in pll.TT_KEYS.values()})
        lines = good.splitlines(keepends=True)
        c2 = next(i for i, line in enumerate(lines) if line.startswith("c2_pf"))
        run_line = next(i for i, line in enumerate(lines) if line.startswith("run"))
        garbled = [lines[:c2] + lines[c2 + 1:],                             # missing
                   lines + [lines[c2]],                                     # repeated
                   lines[:c2] + ["c2_pf  one\n"] + lines[c2 + 1:],          # no number
                   lines[:c2] + ["c2_pf  -1.1\n"] + lines[c2 + 1:],         # negative
                   lines[:c2] + ["c2_pf  nan\n"] + lines[c2 + 1:],          # not finite
                   lines + ["c3_pf  1.0\n"],                                # unknown
                   lines[:run_line] + lines[run_line + 1:]]                 # no run
        for bad in garbled:
            with self.assertRaises(ValueError):
                pll.tt_point(self.write("".join(bad)))


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
class Noise(unittest.TestCase):

    def test_white_phase_jitter(self):
        f_hz = pll.noise_grid()
        psd = np.full(len(f_hz), 1e-10)
        expect = math.sqrt(1e-10 * (pll.F_HIGH - pll.F_LOW)) / (2 * math.pi * 800e6)
        self.assertAlmostEqual(pll.rms_jitter(f_hz, psd, 800e6) / expect, 1.0, delta=1e-3)
        with self.assertRaises(ValueError):
            pll.rms_jitter(np.array([1.0, 2.0]), np.array([1.0, 1.0]), 800e6)

    def test_ring_formula(self):
        one = pll.ring_thermal_pn(np.array([1e6, 1e7]), 800e6, 4e-3, 1.8, 0.6, 0.2)
        two = pll.ring_thermal_pn(np.array([1e6]), 800e6, 8e-3, 1.8, 0.6, 0.2)
        self.assertAlmostEqual(one[0] - one[1], 20.0, places=6)
        self.assertAlmostEqual(one[0] - two[0], 10 * math.log10(2), places=6)
        self.assertTrue(-110 < one[0] < -80, one)

    def test_loop_shapes_noise(self):
        loop = design_loop()
        f_hz = np.array([10e3, 10e6])
        flat = np.ones(2)
        total, parts = pll.output_noise(loop, f_hz, vco_side=[("vco", flat)], ref_side=[("ref", flat)])
        self.assertTrue(parts["vco"][0] < 1e-3 * parts["vco"][1])
        self.assertAlmostEqual(parts["ref"][0] / loop.n ** 2, 1.0, delta=0.01)
        self.assertTrue(parts["ref"][1] < 0.1 * parts["ref"][0])
        np.testing.assert_allclose(total, parts["vco"] + parts["ref"])


if __name__ == "__main__":
    unittest.main()
