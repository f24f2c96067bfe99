# ------------------------------------------------------------------------------
# pll.py  sampled loop, trim and phase noise
# ------------------------------------------------------------------------------
import math
import os
import re
from dataclasses import dataclass, replace

import numpy as np

# ------------------------------------------------------------------------------
# design point (tt, bench model)
# ------------------------------------------------------------------------------
F_REF      = 25e6            # Hz
T          = 1.0 / F_REF     # s
C1         = 20.02e-12       # series capacitor on VC1
C2         = 1.117e-12       # VCTRL to ground in phi2: MIM, pump, switches, monitor, ring
CSC        = 1.017e-12       # switched capacitor, Req = T/Csc
C_TRIM     = 22.17e-12       # VCTRL to ground under TRIM_SHORT
FC         = 800e3           # unity-gain target, Hz
KVCO       = -276e6          # Hz/V, band 3 at its lock point, N = 32
I_UNIT     = 0.25e-6         # pump DAC unit, A
CODE_MIN   = 16
CODE_MAX   = 127
VC_LO      = 0.55
VC_MID     = 0.85
VC_HI      = 1.15

# noc and pfd timing, seconds after the REF edge named
T_D        = 4.83e-9         # REF rise to UP and DN rise
T_PH1      = 2.91e-9         # REF fall to phi1 on
T_PH1_OFF  = 1.45e-9         # REF rise to phi1 off
T_PH2_ON   = 2.93e-9         # REF rise to phi2 on
T_PH2_OFF  = 1.44e-9         # REF fall to phi2 off

# icp_trim
M_COUNT    = 4096            # REF cycles a count
K_FORCE    = 8               # forced periods a pass (k/2 down, k up, k/2 down)
CODE_TEST  = 40              # first pass and the code kept on a failed trim: the registers' reset code
PASSES     = 2

# count target: measured at tt, generated for the RTL (make trim-target)
ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TT_POINT   = os.path.join(ROOT, "tests", "cases", "trim_tt.txt")
RTL_TARGET = os.path.join(ROOT, "rtl", "icp_trim_target.svh")

# phase noise
K_B        = 1.380649e-23    # J/K
F_LOW      = 10e3            # integration band, Hz
F_HIGH     = 12.5e6
REF_PN_10K = -145.0          # dBc/Hz at 10 kHz, assumed reference
REF_PN_END = -150.0          # dBc/Hz floor, assumed reference


# ------------------------------------------------------------------------------
# loop description
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Loop:
    icp: float                 # A, mean of UP and DN
    kvco: float                # Hz/V, signed; negative for this ring
    n: int
    c1: float = C1
    c2: float = C2
    csc: float = CSC
    t: float = T
    t_d: float = T_D           # pump pulse after REF rise
    t_ph1: float = T_PH1       # phi1 on after REF fall
    t_ph1_off: float = T_PH1_OFF
    t_ph2_on: float = T_PH2_ON
    t_ph2_off: float = T_PH2_OFF
    duty: float = 0.5          # REF high time over T
    up_sinks: bool = True      # UP pulls charge from VCTRL
    up_slope: float = 1.0      # charge per s of UP pulse, over icp
    dn_slope: float = 1.0      # charge per s of DN pulse, over icp
    ring_poles: tuple = ()     # Hz, control path from VCTRL to the tails (VBNV)

    def __post_init__(self):
        for name in ("icp", "c1", "c2", "csc", "t", "up_slope", "dn_slope"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        if not (isinstance(self.kvco, (int, float)) and math.isfinite(self.kvco)
                and self.kvco != 0):
            raise ValueError(f"kvco must be a non-zero number, not {self.kvco!r}")
        if not (isinstance(self.n, int) and self.n > 0):
            raise ValueError(f"n must be a positive integer, not {self.n!r}")
        for name in ("t_d", "t_ph1", "t_ph1_off", "t_ph2_on", "t_ph2_off"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and 0 <= value < self.t / 2):
                raise ValueError(f"{name} must lie in [0, T/2), not {value!r}")
        if not 0.2 < self.duty < 0.8:
            raise ValueError(f"duty {self.duty!r} is out of range")
        for pole in self.ring_poles:
            if not (isinstance(pole, (int, float)) and math.isfinite(pole) and pole > 0):
                raise ValueError(f"ring pole {pole!r} must be a positive frequency")

    @property
    def alpha(self):
        # share of T that the pulse's charge waits on C2 before phi1; 0 inside phi1
        start, end = _windows(self)["phi1"]
        if _inside(self.t_d, (start, end), self.t):
            return 0.0
        return ((start - self.t_d) % self.t) / self.t

    @property
    def r_eff(self):
        # Reff = T/Csc + alpha T/C2
        return self.t / self.csc + self.alpha * self.t / self.c2

    @property
    def icp_pulse(self):
        # near lock the error dithers about zero, so both legs' slopes act
        return self.icp * (self.up_slope + self.dn_slope) / 2

    def pulse_gain(self, error):
        # charge per s of a pulse of this sign; FB late (error > 0) gives UP
        return self.icp * (self.up_slope if error > 0 else self.dn_slope)

    @property
    def sign(self):
        # charge into VCTRL per second of UP
        return -1.0 if self.up_sinks else 1.0


def with_alpha(loop, alpha):
    # move the pulse so that it waits alpha*T on C2 before phi1 shares it
    t_d = loop.duty * loop.t + loop.t_ph1 - alpha * loop.t
    return replace(loop, t_d=t_d)


# ------------------------------------------------------------------------------
# one period of pump, SC filter and ring
# ------------------------------------------------------------------------------
def _windows(loop):
    fall = loop.duty * loop.t
    return {"phi1": (fall + loop.t_ph1, loop.t + loop.t_ph1_off),
            "phi2": (loop.t_ph2_on, fall + loop.t_ph2_off)}


def _inside(t, window, period):
    start, end = window
    return (t - start) % period < (end - start)


def _share(caps, i, j, size):
    # switch closes: nodes i and j meet at their charge-weighted mean
    m = np.eye(size)
    total = caps[i] + caps[j]
    for row in (i, j):
        m[row, :] = 0.0
        m[row, i] = caps[i] / total
        m[row, j] = caps[j] / total
    return m


def _expm(a):
    # scaling and squaring on a Taylor series; the matrices here are a few rows
    norm = np.max(np.sum(np.abs(a), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.25 else 0
    a = a / 2 ** squarings
    term, result = np.eye(len(a)), np.eye(len(a))
    for k in range(1, 16):
        term = term @ a / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _hold(loop, duration):
    """Transition and VCTRL-seen-by-the-ring integral over a stretch with every switch
    still: (Phi, Gamma) on the state with the pulse column. The ring's poles follow
    VCTRL in cascade, w1' = (VCTRL - w1) 2 pi p1, w2' = (w1 - w2) 2 pi p2, ..."""
    poles = loop.ring_poles
    size = 4 + len(poles)
    generator = np.zeros((size + 1, size + 1))
    source = 0
    for k, pole in enumerate(poles):
        row = 3 + k
        rate = 2 * math.pi * pole
        generator[row, source] += rate
        generator[row, row] -= rate
        source = row
    generator[size, source] = 1.0
    step = _expm(generator * duration)
    return step[:size, :size], step[size, :size]


def period_matrices(loop):
    """State x = (V(VCTRL), V(Csc), V(VC1), ring poles' outputs) just before the pump pulse;
    q the pulse's charge. x[k+1] = A x[k] + B q[k]; integral of the tails' control (VCTRL
    past the ring's poles) from pulse k to pulse k+1 = C x[k] + D q[k]."""
    caps = (loop.c2, loop.csc, loop.c1)
    size = 4 + len(loop.ring_poles)
    charge = size - 1
    period = loop.t
    windows = _windows(loop)
    node = {"phi1": 0, "phi2": 2}

    # switch closings after the pulse
    events = []
    for phase, (start, end) in windows.items():
        events.append(((start - loop.t_d) % period, phase, True))
        events.append(((end - loop.t_d) % period, phase, False))
    events.sort(key=lambda e: (e[0], not e[2]))

    # pulse, shared at once where a switch already holds Csc
    m = np.eye(size)
    m[0, charge] = 1.0 / caps[0]
    for phase, window in windows.items():
        if phase == "phi1" and _inside(loop.t_d, window, period):
            m = _share(caps, 0, 1, size) @ m

    # VCTRL piecewise constant, the poles and the integral carried between events
    integral = np.zeros(size)
    tau = 0.0
    for when, phase, closing in events:
        step, gather = _hold(loop, when - tau)
        integral += gather @ m
        m = step @ m
        tau = when
        if closing:
            m = _share(caps, node[phase], 1, size) @ m
    step, gather = _hold(loop, period - tau)
    integral += gather @ m
    m = step @ m

    return m[:charge, :charge], m[:charge, charge], integral[:charge], integral[charge]


def ring_transfer(loop, f_hz):
    # tails' control over VCTRL: the ring's poles
    f_hz = np.atleast_1d(np.asarray(f_hz, dtype=float))
    result = np.ones(len(f_hz), dtype=complex)
    for pole in loop.ring_poles:
        result = result / (1 + 1j * f_hz / pole)
    return result


def control_pole(f_hz, response, fc=FC, reach=20):
    """The control path's pole from an AC run of VCTRL to VBNV: the frequency where the
    response's phase, taken from its low end, has fallen 45 degrees; and the largest
    phase error, degrees, of that single pole against the run up to reach * fc."""
    f_hz = np.asarray(f_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(f_hz) < 4 or len(response) != len(f_hz) or not np.all(np.isfinite(response)) \
            or not np.all(np.diff(f_hz) > 0) or response[0] == 0:
        raise ValueError("the control path's AC run is missing or garbled")
    lag = -np.degrees(np.unwrap(np.angle(response / response[0])))
    past = np.nonzero(lag >= 45)[0]
    if len(past) == 0 or past[0] == 0:
        raise ValueError("the control path's phase does not fall through 45 degrees")
    i = past[0]
    x = (45 - lag[i - 1]) / (lag[i] - lag[i - 1])
    pole = float(np.exp(np.log(f_hz[i - 1]) + x * np.log(f_hz[i] / f_hz[i - 1])))
    keep = f_hz <= reach * fc
    misfit = float(np.max(np.abs(lag[keep] - np.degrees(np.arctan(f_hz[keep] / pole)))))
    return pole, misfit


# ------------------------------------------------------------------------------
# loop gain on the unit circle
# ------------------------------------------------------------------------------
def loop_gain(loop, f_hz):
    # L(z) = sign Icp Kvco H(z) T / (N (z - 1)), z = exp(j 2 pi f T)
    a, b, c, d = period_matrices(loop)
    f_hz = np.atleast_1d(np.asarray(f_hz, dtype=float))
    z = np.exp(2j * np.pi * f_hz * loop.t)
    h = np.array([c @ np.linalg.solve(zk * np.eye(len(b)) - a, b) + d for zk in z])
    return loop.sign * loop.icp_pulse * loop.kvco * h * loop.t / ((z - 1) * loop.n)


def loop_gain_ct(loop, f_hz):
    # continuous-time cross-check: C2 shunt, Reff + 1/(s C1) series
    s = 2j * np.pi * np.atleast_1d(np.asarray(f_hz, dtype=float))
    c_total = loop.c1 + loop.c2
    z_filter = (1 + s * loop.r_eff * loop.c1) / (
        s * c_total * (1 + s * loop.r_eff * loop.c1 * loop.c2 / c_total))
    return (loop.sign * loop.icp_pulse * loop.kvco * ring_transfer(loop, s.imag / (2 * np.pi))
            * z_filter / (loop.n * s))


def _grid(loop):
    return np.logspace(3, math.log10(0.4999 / loop.t), 3000)


def _crossing(func, f_lo, f_hi):
    # bisection on a sign change of func between f_lo and f_hi
    for _ in range(60):
        f_mid = math.sqrt(f_lo * f_hi)
        if func(f_mid) > 0:
            f_lo = f_mid
        else:
            f_hi = f_mid
    return math.sqrt(f_lo * f_hi)


def _margin(gain, f_grid, f_c):
    # phase taken from DC, where a type-II loop sits in (-360, 0]
    phase = np.unwrap(np.angle(gain(np.append(f_grid[f_grid < f_c], f_c))))
    phase -= 2 * np.pi * math.ceil(phase[0] / (2 * np.pi))
    return 180.0 + math.degrees(phase[-1])


def figures_of(loop, gain=None):
    """Unity-gain frequency, phase margin there, closed-loop -3 dB; None where absent."""
    gain = gain or (lambda f: loop_gain(loop, f))
    f_grid = _grid(loop)
    mag = np.abs(gain(f_grid))
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0 or below[0] == 0:
        return {"bw": None, "pm": None, "f3db": None}
    i = below[0]
    f_c = _crossing(lambda f: abs(gain(f)[0]) - 1, f_grid[i - 1], f_grid[i])
    pm = _margin(gain, f_grid, f_c)

    closed = np.abs(gain(f_grid) / (1 + gain(f_grid)))
    low = np.nonzero(closed < 1 / math.sqrt(2))[0]
    f3db = None
    if len(low) and low[0] > 0:
        j = low[0]
        f3db = _crossing(lambda f: abs(gain(f)[0] / (1 + gain(f)[0])) - 1 / math.sqrt(2),
                         f_grid[j - 1], f_grid[j])
    return {"bw": f_c, "pm": pm, "f3db": f3db}


def figures_ct(loop):
    return figures_of(loop, lambda f: loop_gain_ct(loop, f))


def closed_loop_poles(loop):
    a, b, c, d = period_matrices(loop)
    g = loop.sign * loop.icp_pulse * loop.t / loop.n  # pulse charge per cycle of ring phase
    size = len(b)
    m = np.zeros((size + 1, size + 1))
    m[:size, :size] = a
    m[:size, size] = -b * g
    m[size, :size] = loop.kvco * c
    m[size, size] = 1 - loop.kvco * d * g
    return np.linalg.eigvals(m)


def stable(loop):
    return bool(np.all(np.abs(closed_loop_poles(loop)) < 1 - 1e-12))


# ------------------------------------------------------------------------------
# responses at REF edges
# ------------------------------------------------------------------------------
def response(loop, t_ref):
    """Phase error t_FB - t_REF_D (s) at each REF edge for REF edge displacements t_ref (s)."""
    a, b, c, d = period_matrices(loop)
    x = np.zeros(len(b))
    cycles = 0.0                                        # ring phase, cycles
    errors = []
    for shift in t_ref:
        e = -cycles * loop.t / loop.n - shift
        q = loop.sign * loop.pulse_gain(e) * e
        cycles += loop.kvco * (c @ x + d * q)
        x = a @ x + b * q
        errors.append(e)
    return np.array(errors)


def phase_step(loop, step_s=1e-9, edges=30):
    """REF moves step_s later from edge 0 on."""
    return response(loop, np.full(edges, step_s))


def frequency_step(loop, fraction=0.005, edges=30):
    """REF runs fraction faster from edge 0 on; edge k comes k T fraction/(1 + fraction) early."""
    k = np.arange(edges)
    return response(loop, -k * loop.t * fraction / (1 + fraction))


# ------------------------------------------------------------------------------
# icp_trim
# ------------------------------------------------------------------------------
def count(f_hz, n, m=M_COUNT, phase=0.0):
    # FB edges in m REF cycles; phase is the first FB edge's place in its period
    if not (math.isfinite(f_hz) and f_hz > 0):
        raise ValueError(f"frequency {f_hz!r} cannot be counted")
    return int(math.floor(m * f_hz / (n * F_REF) + phase))


def trim_step(icp, c_trim=C_TRIM, k=K_FORCE):
    # DeltaV = k Icp T / Ctrim
    return k * icp * T / c_trim


def delta_counts(kvco, dv, n, m=M_COUNT):
    # Delta_c = M |Kvco| DeltaV / (N fref)
    return m * abs(kvco) * dv / (n * F_REF)


def dc_target_for(fc=FC, n=32, kvco=KVCO, c_trim=None, **filter_values):
    """Delta_c of a pump that puts the sampled loop's unity gain at fc; filter_values go to
    Loop, c_trim (default C1 + C2 + Csc) is VCTRL's capacitance under TRIM_SHORT. The loop
    gain is Icp times that of 1 A, so Icp = 1/|L1(fc)|; Delta_c holds neither Kvco nor N."""
    unit = Loop(icp=1.0, kvco=kvco, n=n, **filter_values)
    icp = 1.0 / abs(loop_gain(unit, fc)[0])
    bw = figures_of(replace(unit, icp=icp))["bw"]
    if bw is None or abs(bw / fc - 1) > 1e-3:
        raise ValueError(f"the loop's gain does not cross once at {fc!r} Hz (crosses at {bw!r})")
    if c_trim is None:
        c_trim = unit.c1 + unit.c2 + unit.csc
    return delta_counts(kvco, trim_step(icp, c_trim), n)


# ------------------------------------------------------------------------------
# the count target: tt measurements in, the RTL's generated parameter out
# ------------------------------------------------------------------------------
# key in the tt file: (Loop or trim argument, scale to SI)
TT_KEYS = {"c1_pf": ("c1", 1e-12), "c2_pf": ("c2", 1e-12), "csc_pf": ("csc", 1e-12),
           "c_trim_pf": ("c_trim", 1e-12), "t_d_ns": ("t_d", 1e-9), "t_ph1_ns": ("t_ph1", 1e-9),
           "t_ph1_off_ns": ("t_ph1_off", 1e-9), "t_ph2_on_ns": ("t_ph2_on", 1e-9),
           "t_ph2_off_ns": ("t_ph2_off", 1e-9), "duty_pct": ("duty", 1e-2)}
RTL_MARK   = "// Generated by model/trim_target.py"
RTL_DEFINE = re.compile(r"^`define\s+ICP_TRIM_DC_TARGET\s+(\S+)\s*$")


def tt_point(path=TT_POINT):
    """The tt measurements the target is computed from: (values in SI by argument name, the
    run that made them). Each key once, a positive finite number, and a 'run' line."""
    values, run = {}, None
    with open(path) as text:
        for number, line in enumerate(text, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            key, _, rest = line.partition(" ")
            rest = rest.strip()
            if key == "run" and run is None and rest:
                run = rest
                continue
            if key not in TT_KEYS or TT_KEYS[key][0] in values:
                raise ValueError(f"{path}:{number}: unknown or repeated key {key!r}")
            try:
                value = float(rest)
            except ValueError:
                raise ValueError(f"{path}:{number}: {key} is not a number: {rest!r}") from None
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{path}:{number}: {key} = {value!r} is not a positive number")
            values[TT_KEYS[key][0]] = value * TT_KEYS[key][1]
    missing = [key for key, (name, _) in TT_KEYS.items() if name not in values]
    if missing or run is None:
        raise ValueError(f"{path}: missing {', '.join(missing + ([] if run else ['run']))}")
    return values, run


def dc_target_tt(path=TT_POINT):
    """Delta_c target from the tt measurements, unrounded."""
    values, _ = tt_point(path)
    return dc_target_for(**values)


def rtl_dc_target(path=RTL_TARGET):
    """The count target the RTL's icp_trim uses, read from its generated include. A missing
    file, a first line that is not the generator's, or other than one integer define fails."""
    with open(path) as text:
        lines = text.read().splitlines()
    if not lines or not lines[0].startswith(RTL_MARK):
        raise ValueError(f"{path} does not open with the generator's line")
    found = [m.group(1) for m in map(RTL_DEFINE.match, lines) if m]
    if len(found) != 1 or not found[0].isdigit():
        raise ValueError(f"{path} holds no single integer ICP_TRIM_DC_TARGET: {found!r}")
    target = int(found[0])
    # 18-bit dividend of the logic: 2 target CODE_MAX + Delta_c (14 bits)
    if not (0 < target and 2 * target * CODE_MAX + 2 ** 14 < 2 ** 18):
        raise ValueError(f"{path}: target {target} does not fit the logic's divider")
    return target


# ------------------------------------------------------------------------------
# trim on counts
# ------------------------------------------------------------------------------
def trim_code(code_test, dc, dc_target):
    """code = code_test dc_target / dc, rounded as the logic divides; (code, ok).
    A dc of 0 or less, or a code outside 16..127, fails."""
    if not all(isinstance(v, int) for v in (code_test, dc, dc_target)):
        raise ValueError("counts and codes are integers")
    if dc <= 0:
        return None, False
    code = (2 * code_test * dc_target + dc) // (2 * dc)
    return code, CODE_MIN <= code <= CODE_MAX


def trim_on_counts(code_test, counts, dc_target):
    """The passes of icp_trim on given counts [(c1, c2), ...], the first at code_test; a failed
    pass keeps the first code_test and ends the trim. (code, ok, records)."""
    first = code_test
    records = []
    for c_1, c_2 in counts:
        code, ok = trim_code(code_test, c_2 - c_1, dc_target)
        records.append({"code_test": code_test, "code": code, "ok": ok, "c1": c_1, "c2": c_2,
                        "dc": c_2 - c_1})
        if not ok:
            return first, False, records
        code_test = code
    return code_test, True, records


def trim_pass(code_test, f_of_v, i_up, i_dn, n, dc_target, c_trim=C_TRIM, v_start=VC_MID,
              k=K_FORCE):
    """One pass on counts: FORCE_DN k/2, count c1; FORCE_UP k, count c2; FORCE_DN k/2.
    f_of_v(V) is the band's frequency; i_up(code, V), i_dn(code, V) the pump's currents."""
    v_low_f = v_start + (k // 2) * i_dn(code_test, v_start) * T / c_trim
    c_1 = count(f_of_v(v_low_f), n)
    v_high_f = v_low_f - k * i_up(code_test, v_low_f) * T / c_trim
    c_2 = count(f_of_v(v_high_f), n)
    code, ok = trim_code(code_test, c_2 - c_1, dc_target)
    return {"code_test": code_test, "code": code, "ok": ok, "c1": c_1, "c2": c_2,
            "dc": c_2 - c_1, "v1": v_low_f, "v2": v_high_f}


def trim(f_of_v, i_up, i_dn, n, c_trim=C_TRIM, v_start=VC_MID, passes=PASSES, dc_target=None,
         code_test=CODE_TEST):
    """Passes as icp_trim runs them; a failed pass keeps the first code_test and ends the
    trim. dc_target None takes the RTL's (rtl_dc_target)."""
    if dc_target is None:
        dc_target = rtl_dc_target()
    first = code_test
    records = []
    for _ in range(passes):
        record = trim_pass(code_test, f_of_v, i_up, i_dn, n, dc_target, c_trim, v_start)
        records.append(record)
        if not record["ok"]:
            return first, False, records
        code_test = record["code"]
    return code_test, True, records


# ------------------------------------------------------------------------------
# phase noise at the output
# ------------------------------------------------------------------------------
def ring_thermal_pn(f_hz, f0, power, vdd, v_swing, v_char, stages=4, eta=0.75, temp_k=300.0):
    """Differential ring, thermal noise only, single-sideband dBc/Hz:
    L = 8/(3 eta) Nst kT/P (VDD/Vchar + VDD/(R I)) (f0/f)^2, R I being the swing."""
    factor = 8.0 / (3.0 * eta) * stages * K_B * temp_k / power
    return 10 * np.log10(factor * (vdd / v_char + vdd / v_swing)
                         * (f0 / np.asarray(f_hz, dtype=float)) ** 2)


def reference_pn(f_hz):
    """Assumed reference, dBc/Hz: -145 at 10 kHz falling 10 dB a decade to a -150 floor."""
    f_hz = np.asarray(f_hz, dtype=float)
    return 10 * np.log10(10 ** (REF_PN_10K / 10) * (F_LOW / f_hz) + 10 ** (REF_PN_END / 10))


def output_noise(loop, f_hz, vco_side=(), ref_side=()):
    """Output phase noise, rad^2/Hz one-sided. vco_side: PSDs (rad^2/Hz at the output,
    open loop) high-passed by 1/(1 + L); ref_side: PSDs (rad^2/Hz of REF phase)
    low-passed by N L/(1 + L)."""
    gain = loop_gain(loop, f_hz)
    high = np.abs(1 / (1 + gain)) ** 2
    low = np.abs(loop.n * gain / (1 + gain)) ** 2
    total = np.zeros(len(np.atleast_1d(f_hz)))
    parts = {}
    for name, psd in vco_side:
        parts[name] = high * psd
    for name, psd in ref_side:
        parts[name] = low * psd
    for value in parts.values():
        total = total + value
    return total, parts


def sc_resistor_psd(loop, f_hz, temp_k=300.0):
    """Switched capacitor's noise at VCTRL, open loop, V^2/Hz: 4kT T/Csc in series with C1,
    divided against C2."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    r_sc = loop.t / loop.csc
    divider = (1 / (s * loop.c2)) / (r_sc + 1 / (s * loop.c1) + 1 / (s * loop.c2))
    return 4 * K_B * temp_k * r_sc * np.abs(divider) ** 2


def vctrl_to_phase(loop, f_hz, psd_v):
    # phi = Kvco P(f) V / (j f), P the ring's poles: rad^2/Hz at the output
    return (loop.kvco / np.asarray(f_hz)) ** 2 * np.abs(ring_transfer(loop, f_hz)) ** 2 * psd_v


def pump_to_ref_phase(loop, psd_i, duty):
    # theta = 2 pi i / Icp while the pump conducts, duty of the period
    return (2 * np.pi / loop.icp) ** 2 * psd_i * duty


def rms_jitter(f_hz, psd_rad2, f_out, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter, s, of a one-sided phase PSD integrated over f_low..f_high."""
    f_hz = np.asarray(f_hz, dtype=float)
    keep = (f_hz >= f_low) & (f_hz <= f_high)
    if keep.sum() < 2:
        raise ValueError("the frequency grid does not cover the integration band")
    power = np.trapezoid(psd_rad2[keep], f_hz[keep])
    return math.sqrt(power) / (2 * np.pi * f_out)


def noise_grid(points=400):
    return np.logspace(math.log10(F_LOW), math.log10(F_HIGH), points)
