# ------------------------------------------------------------------------------
# noise.py  ring impulse sensitivity and the jitter budget
# ------------------------------------------------------------------------------
import math

import numpy as np

K_B = 1.380649e-23           # J/K


# ------------------------------------------------------------------------------
# impulse sensitivity from charge kicks
# ------------------------------------------------------------------------------
def rising_crossings(t, v, level=0.0):
    """Times where v rises through level, linearly interpolated."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    idx = np.nonzero((v[:-1] <= level) & (v[1:] > level))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def isf_from_kicks(ref_cross, kick_cross, kicks, charge, settle=2.0, width=0.0):
    """Phase shift per charge, rad/C, of each kick, with the kick's phase in the cycle.

    ref_cross, kick_cross: rising crossings of the same node in the run without and
    with kicks. kicks: (time, site) in time order. A kick's shift is the change of the
    mean crossing offset between the windows before and after it; each window starts
    `settle` periods after its kick, so that the amplitude's disturbance has died out.
    The phase is taken at the kick's charge centroid (time + width/2), from the last
    reference crossing before it. A phase advance is positive."""
    ref = np.asarray(ref_cross, dtype=float)
    count = min(len(ref), len(kick_cross))
    if count < 8:
        raise ValueError("too few crossings to read a kick")
    ref, offset = ref[:count], np.asarray(kick_cross[:count], dtype=float) - ref[:count]
    period = float(np.median(np.diff(ref)))
    kicks = sorted(kicks)

    def window_mean(start, end):
        keep = (ref > start) & (ref < end)
        if keep.sum() < 1:
            raise ValueError(f"no crossing between {start:.4e} and {end:.4e} s")
        return offset[keep].mean()

    before = window_mean(ref[0] - 1.0, kicks[0][0] - 0.2 * period)
    result = {}
    for k, (time, site) in enumerate(kicks):
        end = kicks[k + 1][0] if k + 1 < len(kicks) else ref[-1] + 0.5 * period
        after = window_mean(time + settle * period, end - 0.2 * period)
        shift = -2 * math.pi * (after - before) / period
        centroid = time + width / 2
        earlier = ref[ref <= centroid]
        if len(earlier) == 0:
            raise ValueError("a kick lies before the first reference crossing")
        phase = ((centroid - earlier[-1]) / period) % 1.0
        result.setdefault(site, []).append((phase, shift / charge))
        before = after
    return {site: np.array(sorted(rows)).T for site, rows in result.items()}


def periodic(phase, values, grid):
    """values known at phase (0..1) on the periodic grid."""
    phase, values = np.asarray(phase, dtype=float), np.asarray(values, dtype=float)
    order = np.argsort(phase)
    return np.interp(grid, phase[order], values[order], period=1.0)


def superpose(isf_a, isf_b, sign=1.0, points=64):
    """The function of a kick that is kick a plus sign times kick b, on a grid."""
    grid = np.linspace(0, 1, points, endpoint=False)
    return np.array([grid, periodic(*isf_a, grid) + sign * periodic(*isf_b, grid)])


def linearity(isf_small, isf_large):
    """rms difference of two kick sizes' functions over the rms of the first."""
    grid = np.linspace(0, 1, 64, endpoint=False)
    a = periodic(*isf_small, grid)
    b = periodic(*isf_large, grid)
    return float(np.sqrt(np.mean((a - b) ** 2)) / np.sqrt(np.mean(a ** 2)))


# ------------------------------------------------------------------------------
# cyclostationary device noise through the function
# ------------------------------------------------------------------------------
def device_phase_psd(f_hz, isf, bias_phase, white, flicker, copies=1, points=256):
    """Free-running phase noise, rad^2/Hz one-sided, of one device's drain current.

    isf: (phase, rad/C) at the device's injection site. white: one-sided A^2/Hz at
    each bias phase. flicker: one-sided A^2/Hz at each bias phase (rows) and offset
    (columns). dphi/dt = h(t) i(t): white noise reaches the phase through the mean
    of h^2 S, flicker only through the DC part of h sqrt(S) (upconversion).
        S_phi(f) = [ <h^2 S_w> + <h sqrt(S_fl(f))>^2 ] / (4 pi^2 f^2)"""
    f_hz = np.asarray(f_hz, dtype=float)
    grid = np.linspace(0, 1, points, endpoint=False)
    h = periodic(*isf, grid)
    s_white = periodic(bias_phase, white, grid)
    flicker = np.asarray(flicker, dtype=float)
    if flicker.shape != (len(bias_phase), len(f_hz)):
        raise ValueError("flicker needs one row a bias point and one column an offset")
    root = np.sqrt(np.clip(flicker, 0, None))
    dc = np.array([np.mean(h * periodic(bias_phase, root[:, j], grid))
                   for j in range(len(f_hz))])
    rate = np.mean(h ** 2 * np.clip(s_white, 0, None)) + dc ** 2
    return copies * rate / (4 * math.pi ** 2 * f_hz ** 2)


def split_flicker(f_hz, spectra, f_white):
    """Device spectra (rows: bias points; columns: f_hz, with f_white last) into a
    white part, the value at f_white, and the flicker excess at each offset."""
    spectra = np.asarray(spectra, dtype=float)
    f_hz = np.asarray(f_hz, dtype=float)
    if f_hz[-1] != f_white:
        raise ValueError("the last column must be the white read-out frequency")
    white = spectra[:, -1]
    flicker = np.clip(spectra[:, :-1] - white[:, None], 0, None)
    return white, flicker


def ssb_dbc(psd_rad2):
    """Single-sideband phase noise, dBc/Hz, of a one-sided phase PSD."""
    return 10 * np.log10(np.asarray(psd_rad2) / 2)


# ------------------------------------------------------------------------------
# lines, supply and edges
# ------------------------------------------------------------------------------
def frequency_to_phase(f_hz, sensitivity, psd):
    """Phase PSD, rad^2/Hz, of a frequency deviation sensitivity * x, x of PSD psd."""
    f_hz = np.asarray(f_hz, dtype=float)
    return (2 * math.pi * np.abs(sensitivity) / (2 * math.pi * f_hz)) ** 2 * psd


def filter_tracking(f_hz, c2, c1, r_eq, share_vctrl, share_vc1):
    """VCTRL over VDD through the filter's capacitors: C2 on VCTRL and C1 on VC1,
    joined by the switched resistor r_eq; share_*: the part of each node's
    capacitance that returns to VDD."""
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    y2, y1, g = s * c2, s * c1, 1 / r_eq
    # node equations: y2 (V - a2 u) + g (V - V1) = 0, y1 (V1 - a1 u) + g (V1 - V) = 0
    return (y2 * share_vctrl * (y1 + g) + g * y1 * share_vc1) / ((y2 + g) * (y1 + g) - g * g)


def line_own_psd(full, held, tolerance=0.05):
    """A bias line's noise from its own devices, and the part carried in from the lines
    that feed it. full, held: PSDs of the line on one grid, with its feeding lines free
    and held. The carried part is already counted in the feeding lines' own shares, so
    only held is the line's; held above full by more than tolerance means the two runs
    do not belong together."""
    full, held = (np.asarray(x, dtype=float) if x is not None else None for x in (full, held))
    if full is None or held is None or full.ndim != 1 or full.shape != held.shape \
            or len(full) < 2:
        raise ValueError("a line's split needs two spectra on one grid")
    if not (np.all(np.isfinite(full)) and np.all(np.isfinite(held))
            and np.all(full > 0) and np.all(held > 0)):
        raise ValueError("a line's spectra must be positive and finite")
    if np.any(held > full * (1 + tolerance)):
        raise ValueError("the held line is noisier than the free one")
    return held, np.clip(full - held, 0, None)


def supply_sensitivity(f_hz, df_dvdd_held, kvco, tracking):
    """Hz/V of frequency for VDD at f: the ring with VCTRL held on VSS, plus Kvco
    times what the filter lets VCTRL follow."""
    return df_dvdd_held + kvco * tracking


def edge_psd(sigma_t, f_ref):
    """REF-referred phase PSD, rad^2/Hz one-sided, of white timing noise sigma_t on
    each reference edge (flat to fref/2)."""
    return 2 * (2 * math.pi * f_ref * sigma_t) ** 2 / f_ref


def white_supply_psd(density):
    """V^2/Hz of a white supply noise given in V/sqrt(Hz)."""
    return density ** 2
