# ------------------------------------------------------------------------------
# test_noise.py  known answers for the ring's noise model
# ------------------------------------------------------------------------------
import math
import unittest

import numpy as np

import noise
import pll

PERIOD  = 1.25e-9            # s, 800 MHz
CHARGE  = 1e-15              # C
WIDTH   = 20e-12             # s
H0      = -2e11              # rad/C, DC part
H1      = 3e12               # rad/C, first harmonic
THETA   = 0.7                # rad


def true_isf(phase):
    return H0 + H1 * np.cos(2 * math.pi * phase + THETA)


def kicked_ring(charge, sign=1.0, cycles=200, kicks_count=30, spacing=5):
    """Rising crossings of an ideal ring without and with kicks: each kick advances the
    phase by h(phase) q, so every later crossing comes h q T / 2 pi earlier."""
    ref = np.arange(cycles) * PERIOD + 0.1e-9
    kicks = [(ref[5] + k * spacing * PERIOD + (k / kicks_count) * PERIOD, "node")
             for k in range(kicks_count)]
    shifted = ref.copy()
    for time, _ in kicks:
        phase = ((time + WIDTH / 2 - ref[ref <= time + WIDTH / 2][-1]) / PERIOD) % 1.0
        advance = sign * true_isf(phase) * charge
        shifted[ref > time + WIDTH] -= advance * PERIOD / (2 * math.pi)
    return ref, shifted, kicks


def recovered_error(isf):
    phase, h = isf["node"]
    return float(np.max(np.abs(h - true_isf(phase))) / H1)


# ------------------------------------------------------------------------------
# impulse sensitivity from kicks
# ------------------------------------------------------------------------------
class Kicks(unittest.TestCase):
    def test_recovers_function(self):
        ref, shifted, kicks = kicked_ring(CHARGE)
        isf = noise.isf_from_kicks(ref, shifted, kicks, CHARGE, settle=2.0, width=WIDTH)
        self.assertLess(recovered_error(isf), 1e-6)

    def test_factor_two_in_kick_caught(self):
        ref, shifted, kicks = kicked_ring(2 * CHARGE)
        isf = noise.isf_from_kicks(ref, shifted, kicks, CHARGE, settle=2.0, width=WIDTH)
        self.assertGreater(recovered_error(isf), 0.5)

    def test_swapped_sign_caught(self):
        ref, shifted, kicks = kicked_ring(CHARGE, sign=-1.0)
        isf = noise.isf_from_kicks(ref, shifted, kicks, CHARGE, settle=2.0, width=WIDTH)
        self.assertGreater(recovered_error(isf), 1.0)

    def test_linearity_of_two_sizes(self):
        runs = {}
        for size in (1, 2):
            ref, shifted, kicks = kicked_ring(size * CHARGE)
            runs[size] = noise.isf_from_kicks(ref, shifted, kicks, size * CHARGE, settle=2.0,
                                              width=WIDTH)["node"]
        self.assertLess(noise.linearity(runs[1], runs[2]), 1e-6)
        ref, shifted, kicks = kicked_ring(2 * CHARGE)
        wrong = noise.isf_from_kicks(ref, shifted, kicks, 2 * CHARGE * 2, settle=2.0,
                                     width=WIDTH)["node"]
        self.assertGreater(noise.linearity(runs[1], wrong), 0.3)

    def test_superposed_site(self):
        grid = np.linspace(0, 1, 20, endpoint=False) + 0.013
        node = (grid, true_isf(grid))
        tail = (grid, 0.5 * np.sin(2 * math.pi * grid) * H1)
        phase, h = noise.superpose(node, tail, -1.0, points=256)
        want = true_isf(phase) - 0.5 * np.sin(2 * math.pi * phase) * H1
        self.assertLess(np.max(np.abs(h - want)) / H1, 0.02)

    def test_too_few_crossings_fail(self):
        ref, shifted, kicks = kicked_ring(CHARGE, cycles=6)
        with self.assertRaises(ValueError):
            noise.isf_from_kicks(ref, shifted, kicks, CHARGE)


# ------------------------------------------------------------------------------
# device noise through the function
# ------------------------------------------------------------------------------
class DeviceNoise(unittest.TestCase):
    def setUp(self):
        self.grid = np.linspace(0, 1, 256, endpoint=False)
        self.isf = (self.grid, true_isf(self.grid))
        self.f_hz = np.logspace(4, 7, 31)
        self.points = np.arange(16) / 16

    def test_white_closed_form(self):
        white = np.full(16, 4e-23)
        flicker = np.zeros((16, len(self.f_hz)))
        got = noise.device_phase_psd(self.f_hz, self.isf, self.points, white, flicker)
        mean_square = H0 ** 2 + H1 ** 2 / 2
        want = mean_square * 4e-23 / (4 * math.pi ** 2 * self.f_hz ** 2)
        self.assertLess(np.max(np.abs(got / want - 1)), 1e-3)

    def test_flicker_through_dc_part(self):
        white = np.zeros(16)
        corner = 1e-16 / self.f_hz
        flicker = np.tile(corner, (16, 1))
        got = noise.device_phase_psd(self.f_hz, self.isf, self.points, white, flicker, copies=4)
        want = 4 * H0 ** 2 * corner / (4 * math.pi ** 2 * self.f_hz ** 2)
        self.assertLess(np.max(np.abs(got / want - 1)), 1e-3)

    def test_flicker_shape_checked(self):
        with self.assertRaises(ValueError):
            noise.device_phase_psd(self.f_hz, self.isf, self.points, np.zeros(16),
                                   np.zeros((15, len(self.f_hz))))

    def test_ssb(self):
        self.assertAlmostEqual(float(noise.ssb_dbc(2e-10)), -100.0, places=9)


# ------------------------------------------------------------------------------
# lines, supply and edges
# ------------------------------------------------------------------------------
class Lines(unittest.TestCase):
    def test_frequency_to_phase(self):
        f_hz = np.array([1e4, 1e6])
        got = noise.frequency_to_phase(f_hz, 2e7, 1e-18)
        self.assertTrue(np.allclose(got, (2e7 / f_hz) ** 2 * 1e-18, rtol=1e-12))

    def test_filter_tracking_limits(self):
        f_hz = np.logspace(3, 7, 9)
        whole = noise.filter_tracking(f_hz, 60e-12, 15e-12, 150e3, 1.0, 1.0)
        none = noise.filter_tracking(f_hz, 60e-12, 15e-12, 150e3, 0.0, 0.0)
        self.assertTrue(np.allclose(whole, 1.0, atol=1e-12))
        self.assertTrue(np.allclose(none, 0.0, atol=1e-12))
        # C2 alone on the rail: VCTRL follows by C2 / (C1 + C2) well below the zero
        low = noise.filter_tracking(np.array([1.0]), 60e-12, 15e-12, 150e3, 1.0, 0.0)
        self.assertAlmostEqual(abs(low[0]), 0.8, places=6)

    def test_edge_psd(self):
        # white timing noise sigma on every edge: phase variance (2 pi fref sigma)^2 over fref/2
        sigma, f_ref = 1e-12, 25e6
        psd = noise.edge_psd(sigma, f_ref)
        self.assertAlmostEqual(psd * f_ref / 2, (2 * math.pi * f_ref * sigma) ** 2, delta=1e-20)


# ------------------------------------------------------------------------------
# a line's own devices against what its feeding lines carry in
# ------------------------------------------------------------------------------
OWN     = 2e-24              # A^2/Hz, the line's own devices, white
CARRIED = 6e-24              # A^2/Hz, a feeding line's noise at DC
CORNER  = 3e6                # Hz, the feeding line's own low-pass
SENSE   = 3e12               # Hz/A, the ring's frequency against the line
F_OUT   = 800e6


class LineSplit(unittest.TestCase):
    def setUp(self):
        self.f_hz = np.logspace(math.log10(pll.F_LOW), math.log10(pll.F_HIGH), 4000)
        self.carried = CARRIED / (1 + (self.f_hz / CORNER) ** 2)
        self.own = np.full_like(self.f_hz, OWN)
        self.full = self.own + self.carried
        # white frequency noise: jitter^2 (2 pi f_out)^2 = K^2 S (1/f_low - 1/f_high)
        self.expected = math.sqrt(SENSE ** 2 * OWN * (1 / pll.F_LOW - 1 / pll.F_HIGH)) \
            / (2 * math.pi * F_OUT)

    def jitter(self, line):
        return pll.rms_jitter(self.f_hz, noise.frequency_to_phase(self.f_hz, SENSE, line), F_OUT)

    def test_split_recovers_both_sources(self):
        own, carried = noise.line_own_psd(self.full, self.own)
        self.assertTrue(np.allclose(own, self.own, rtol=1e-12))
        self.assertTrue(np.allclose(carried, self.carried, rtol=1e-9))

    def test_jitter_of_own_line(self):
        own, _ = noise.line_own_psd(self.full, self.own)
        self.assertAlmostEqual(self.jitter(own) / self.expected, 1.0, delta=0.005)

    def test_double_count_caught(self):
        # the free line taken whole, as before the split, counts the feeding line again
        self.assertGreater(self.jitter(self.full) / self.expected, 1.5)

    def test_factor_two_caught(self):
        own, _ = noise.line_own_psd(self.full, self.own)
        self.assertGreater(self.jitter(2 * own) / self.expected, 1.4)

    def test_missing_or_garbled_input_fails(self):
        bad = self.own.copy()
        bad[7] = float("nan")
        for full, held in ((None, self.own), (self.full, None), (self.full, self.own[:-1]),
                           (self.full, bad), (self.full, -self.own), (self.full, 0 * self.own),
                           (self.own, self.full), (self.full[:1], self.own[:1])):
            with self.assertRaises(ValueError):
                noise.line_own_psd(full, held)


if __name__ == "__main__":
    unittest.main()
