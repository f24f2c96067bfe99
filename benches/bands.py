# ------------------------------------------------------------------------------
# bands.py  band search and f(VCTRL) of the transistor oscillator
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np

import pll
from sim import ROOT, Session, header, inner

# A balanced ring sits on its DC point until round-off grows: one pair starts
# 5 mV apart. TAIL_HOLD stays high through a band point, as in BIAS_WAIT, so the
# tail filter sits at its settled value; the start's kick on IB_RING itself
# decays through the bias mirror in about 40 ns, so points are read from
# READ_FROM_S (band 3 at tt: 0.33 % fast read from 6 ns, 0.10 % from 50 ns,
# about 0.07 % from 60 ns by that decay, settled by 150 ns).
RING_START = ".ic v({x}.o0p)={hi:.4f} v({x}.o0n)={lo:.4f}"
READ_FROM_S = 60e-9


def ring_start(x, vdd):
    return RING_START.format(x=x, hi=vdd - 0.4475, lo=vdd - 0.4525)

# KLU saves about 15 %. Device bypass is off: it moved the loop's ring 4.5 %.
# The truncation-error tolerance is twice ngspice's 7: a loaded ring point at
# ff_cold (band 6) took 23 % less CPU, with a twelfth of the rejected time
# points, and read 0.025 % slower. Band and loop decks share options and the
# 25 ps step limit, so the band measured is the band the loop runs.
SPICE_OPTIONS = "method=trap klu trtol=14"
STEP_LIMIT = "25p"

# The lane load the steps, spur and model benches fit on: the steps bench's
# lumped trunk (own rows lane_delay, lane_charge). Against the trunks it read
# the band 0.09 % fast and Kvco 0.3 % high at ff_cold, band 6 (doc/failures.md,
# "CI"); the lock bench fits on the trunks its transistor run holds.
LUMPED_LANE = "lane_lumped"

# Periods a band point reads: single periods scatter by about 1 ps in the
# solver, so 8 read f within about 0.01 %, against a fit whose own error at
# the loop's start is a few hundred ppm (doc/failures.md, "CI").
PERIODS = 8

# f(VCTRL) fit points about VC_MID, volts, run from the bottom up; no fit point
# runs below FIT_FLOOR of the band's frequency at VC_MID. The loop decks open
# TAIL_HOLD at 90 ns, before the start's kick on IB_RING has gone (VBNF still
# about 0.6 mV high at tt, settling over microseconds through RF), and the fit,
# read from 60 ns with the hold high, matched them within a few hundred ppm;
# read later, from the top down after the 4/2 units' waits, it left the loop's
# ring 0.45-0.50 % fast at the fit's lock point (doc/failures.md).
FIT_OFFSETS = (-0.30, -0.15, 0.0, 0.15, 0.30)
FIT_FLOOR   = 0.75

# First guess of the band: 1/f = PERIOD_BASE_S*(1 + PERIOD_STEP*code) at VC_MID,
# fitted to bands 0 to 7 of the osc bench at tt; ss_hot and ff_cold scale the
# base by the osc bench's highest frequency against tt's (0.905 and 1.159), so
# that the guess is the band itself and not a point spent on the way to it.
# Near 600, 700 and 800 MHz the guess falls within 0.7 of a code of the osc
# bench's nearest band at all three corners.
PERIOD_BASE_S = {"tt": 1.081e-9, "ss_hot": 1.195e-9, "ff_cold": 0.933e-9}
PERIOD_STEP   = 0.1167


def vc_mid(vdd):
    # VCM is a resistor divider of VDD
    return pll.VC_MID * vdd / 1.8


def band_bits(band):
    return [(band >> i) & 1 for i in range(4)]


def band_deck(vdd, loaded=False, band=0, vct="0.85", lane="lane_load"):
    """loaded: the divider on DIVCLK and lane loads on the phases, as in the loop;
    lane: the trunk with its lane inputs, or the steps bench's lumped load."""
    lines = [header(vdd),
             "Vdd vdd 0 {vdd}",
             f"Vct vctrl 0 {vct} ac 1"]
    lines += [f"Vb{i} b{i} 0 {vdd if bit else 0}" for i, bit in enumerate(band_bits(band))]
    lines += [
             "xbias ib_cp ib_ugb ib_ring ib_mon vdd 0 bias_cgm",
             "",
             "* other bias consumers",
             "xlcp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1",
             "xlugb ib_ugb ib_ugb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1",
             "xlmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1",
             "",
             "* the logic's BIAS_WAIT hold",
             "Vth tail_hold 0 {vdd}",
             "xvco vctrl b0 b1 b2 b3 ib_ring tail_hold ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk"
             " vdd vdd 0 vco",
             ring_start("xvco", vdd)]
    if loaded:
        lines += ["",
                  "* loop's loads: divider at N = 32, lane loads",
                  f".include {ROOT}/benches/{lane}.spice",
                  "Vddl vddl 0 {vdd}",
                  "Vn0 nsel0 0 0",
                  "Vn1 nsel1 0 {vdd}",
                  "xd4 divclk 0 clk4 vdd 0 tspc_div4",
                  "xd678 clk4 0 nsel0 nsel1 fb vdd 0 div678"]
        lines += [f"xl{k} ph{k} vddl 0 {lane}" for k in range(8)]
    lines += [f".options {SPICE_OPTIONS} rshunt=1e12", ".end", ""]
    return "\n".join(lines)


def point_commands(vdd, tag, band, vc, out, periods, f_floor=450e6):
    lines = [f"alter vb{i} dc={vdd if bit else 0}" for i, bit in enumerate(band_bits(band))]
    # periods from READ_FROM_S, down to f_floor
    level = f"{vdd / 2:.4f}"
    t_stop = READ_FROM_S + (periods + 1) / f_floor
    lines += [f"alter vct dc={vc:.5f}",
              f"tran 10p {t_stop:.4e} 0 {STEP_LIMIT}",
              f"meas tran ta when v(ph0)={level} rise=1 td={READ_FROM_S:.4e}",
              f"meas tran tb when v(ph0)={level} rise={periods + 1} td={READ_FROM_S:.4e}",
              f"let f_{tag} = {periods}/(tb-ta)",
              f"echo f_{tag} $&f_{tag} >> {out}",
              "destroy all"]
    return lines


# A fit's levels run in one transient: VCTRL steps in STEP_RAMP_S and each level
# is read once the ring and its control line have settled. The ring alone needs
# SETTLE_AFTER_S (at ff_cold, band 6, loaded, the stepped levels read within
# 0.02 % of points run from the start each). The control line (the V-to-I into
# the tails' mirror at VBNV, in 4/2 units for their flicker) settles with a time
# constant of 7 to 25 ns over the window and the corners; each level's constant
# comes from an AC run of the same deck, and the level waits as long as five
# constants leave a 0.25 V step (4.5 for the fit's 0.15 V steps, at least 3).
STEP_RAMP_S    = 1e-9
SETTLE_AFTER_S = 5e-9
SETTLE_REF_V   = 0.25


def settle_time(step_v, tau):
    """Wait after a step of step_v volts into a level whose control line has
    the time constant tau."""
    if not tau > 0:
        raise ValueError("the control line's time constant must be positive")
    if step_v == 0:
        return SETTLE_AFTER_S
    taus = max(3.0, 5.0 + math.log(abs(step_v) / SETTLE_REF_V))
    return max(SETTLE_AFTER_S, taus * tau)


def sweep_plan(levels, taus, periods, f_floor=450e6):
    """VCTRL's PWL points, each level's read-out start and the stop time: the
    first level read from READ_FROM_S, each later one from its step's end plus
    its settling, every window long enough for periods + 1 cycles at f_floor."""
    if len(levels) < 1:
        raise ValueError("a sweep needs a level")
    if len(taus) != len(levels):
        raise ValueError("a sweep needs the control line's time constant at every level")
    if not f_floor > 0:
        raise ValueError("the sweep's lowest frequency must be positive")
    window = (periods + 1) / f_floor
    pwl = [(0.0, levels[0])]
    starts = [READ_FROM_S]
    t = READ_FROM_S + window
    for k in range(1, len(levels)):
        v = levels[k]
        pwl += [(t, pwl[-1][1]), (t + STEP_RAMP_S, v)]
        starts.append(t + STEP_RAMP_S + settle_time(v - levels[k - 1], taus[k]))
        t = starts[-1] + window
    return pwl, starts, t


def sweep_deck(vdd, loaded, band, runs, taus, out, periods, f_floor=450e6, lane="lane_load"):
    """One transient through the fit levels of one band; f_TAG lines to out."""
    pwl, starts, t_stop = sweep_plan([vc for _, vc in runs], taus, periods, f_floor)
    vct = "pwl(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in pwl) + ")"
    deck = band_deck(vdd, loaded, band, vct, lane)
    level = f"{vdd / 2:.4f}"
    lines = [".control",
             "set num_threads=1",
             f"tran 10p {t_stop:.6e} 0 {STEP_LIMIT}"]
    for (tag, _), start in zip(runs, starts):
        lines += [f"meas tran ta_{tag} when v(ph0)={level} rise=1 td={start:.6e}",
                  f"meas tran tb_{tag} when v(ph0)={level} rise={periods + 1} td={start:.6e}",
                  f"let f_{tag} = {periods}/(tb_{tag}-ta_{tag})",
                  f"echo f_{tag} $&f_{tag} >> {out}"]
    lines += [".endc"]
    body = deck.rstrip()
    if not body.endswith("\n.end"):
        raise ValueError("the band deck does not end in .end")
    return body[:-len(".end")] + "\n".join(lines) + "\n.end\n"


def read_points(text, tags, source):
    """Lines 'f_TAG value', exactly one finite positive value a tag asked for."""
    got = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) != 2 or not parts[0].startswith("f_") or parts[0][2:] in got:
            sys.exit(f"unreadable or repeated line {line!r}; see {source}")
        try:
            value = float(parts[1])
        except ValueError:
            sys.exit(f"unreadable line {line!r}; see {source}")
        if not (np.isfinite(value) and value > 0):
            sys.exit(f"no frequency in {line!r}; see {source}")
        got[parts[0][2:]] = value
    if sorted(got) != sorted(tags):
        sys.exit(f"measured {sorted(got)} of {sorted(tags)}; see {source}")
    return got


def tau_commands(vdd, band, levels, node, out):
    """AC runs at each level of one band: the -3 dB point of node against VCTRL
    as a time constant, 'tau_K value' lines to out. A failed measure leaves the
    time constant negative."""
    lines = [f"alter vb{i} dc={vdd if bit else 0}" for i, bit in enumerate(band_bits(band))]
    for k, vc in enumerate(levels):
        lines += [f"alter vct dc={vc:.5f}",
                  "ac dec 20 1e5 1e10",
                  f"let gv = abs(v({node}))",
                  "let g3 = gv[0]/sqrt(2)",
                  "let fp = -1",
                  "meas ac fp when gv=$&g3 fall=1",
                  "let tau = 1/(2*pi*fp)",
                  f"echo tau_{k} $&tau >> {out}",
                  "destroy all"]
    return lines


def read_taus(text, count, source):
    """Lines 'tau_K value', one finite positive value for each K below count."""
    got = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) != 2 or not parts[0].startswith("tau_"):
            sys.exit(f"unreadable line {line!r}; see {source}")
        try:
            k, value = int(parts[0][4:]), float(parts[1])
        except ValueError:
            sys.exit(f"unreadable line {line!r}; see {source}")
        if k in got or not 0 <= k < count or not (math.isfinite(value) and value > 0):
            sys.exit(f"no control-line time constant in {line!r}; see {source}")
        got[k] = value
    if len(got) != count:
        sys.exit(f"control-line time constants missing at levels "
                 f"{sorted(set(range(count)) - set(got))}; see {source}")
    return [got[k] for k in range(count)]


class Ring:
    """The oscillator's deck loaded once in an ngspice session, each search
    point (band, VCTRL) a transient of its own; a band's fit points are one
    transient of a deck of their own (sweep), each read over PERIODS."""

    def __init__(self, sim, vdd, loaded=False, lane="lane_load"):
        self.sim, self.vdd, self.loaded, self.lane = sim, vdd, loaded, lane
        self.periods = PERIODS
        name = "ring_loaded" if loaded else "ring_bare"
        self.name = name
        self.out = os.path.join(sim.workdir, name + ".txt")
        self.taus = {}
        self.session = Session(sim.workdir, name, band_deck(vdd, loaded, lane=lane), [])
        self.session.send("set noaskquit")

    def measure(self, runs, f_floor=450e6):
        """f at each (tag, band, VCTRL) of runs, by tag; no run below f_floor."""
        if os.path.exists(self.out):
            os.remove(self.out)
        lines = []
        for tag, band, vc in runs:
            lines += point_commands(self.vdd, tag, band, vc, self.out, self.periods, f_floor)
        self.session.commands(lines, 3600)
        text = open(self.out).read() if os.path.exists(self.out) else ""
        return read_points(text, [tag for tag, _, _ in runs], self.session.log)

    def sweep(self, band, runs, f_floor):
        """f at each (tag, VCTRL) of runs, one band, in one transient of its own deck;
        no level runs below f_floor."""
        name = f"{self.name}_fit"
        out = os.path.join(self.sim.workdir, name + ".txt")
        if os.path.exists(out):
            os.remove(out)
        taus = self.taus.get((band, tuple(vc for _, vc in runs)))
        if taus is None:
            sys.exit(f"no control-line time constants measured for band {band}'s fit levels")
        self.sim.run(name, sweep_deck(self.vdd, self.loaded, band, runs, taus, out,
                                      self.periods, f_floor, self.lane), 3600)
        text = open(out).read() if os.path.exists(out) else ""
        return read_points(text, [tag for tag, _ in runs], os.path.join(self.sim.workdir,
                                                                        name + ".log"))

    def time_constants(self, band, levels):
        """The control line's time constant (VBNV against VCTRL) at each level."""
        out = os.path.join(self.sim.workdir, self.name + "_tau.txt")
        if os.path.exists(out):
            os.remove(out)
        self.session.commands(tau_commands(self.vdd, band, levels, inner("xvco.xring.vbnv"),
                                           out), 3600)
        text = open(out).read() if os.path.exists(out) else ""
        taus = read_taus(text, len(levels), self.session.log)
        self.taus[(band, tuple(levels))] = taus
        return taus

    def close(self):
        self.session.close()


def guess(f, f_known=None, band_known=None, corner="tt"):
    """Band code whose frequency at VC_MID is nearest f, from the period law;
    a band measured at this corner sets the law's base."""
    base = PERIOD_BASE_S.get(corner, PERIOD_BASE_S["tt"])
    if f_known is not None:
        base = 1 / (f_known * (1 + PERIOD_STEP * band_known))
    code = (1 / (f * base) - 1) / PERIOD_STEP
    return int(min(15, max(0, round(code))))


def search(ring, f_target, corner="tt"):
    """Band nearest f_target at VC_MID (f falls as the code rises): the guessed
    band, the band that its frequency predicts, then neighbours until two
    adjacent bands measured bracket the target."""
    vmid = vc_mid(ring.vdd)
    freqs = {}

    def at(band):
        if band not in freqs:
            freqs[band] = ring.measure([(f"b{band:02d}", band, vmid)],
                                       FIT_FLOOR * f_target)[f"b{band:02d}"]
        return freqs[band]

    first = guess(f_target, corner=corner)
    band = guess(f_target, at(first), first)
    while True:
        f = at(band)
        if f > f_target:
            if band == 15:
                break
            if band + 1 in freqs and freqs[band + 1] <= f_target:
                break
            band += 1
        else:
            if band == 0:
                break
            if band - 1 in freqs and freqs[band - 1] > f_target:
                break
            band -= 1
    near = [b for b in (band - 1, band, band + 1) if b in freqs]
    return freqs, min(near, key=lambda b: abs(freqs[b] - f_target))


def fit_levels(vdd):
    return [vc_mid(vdd) + dv for dv in FIT_OFFSETS]


def tuning(ring, band, f_mid):
    """f at the fit points of one band, VCTRL stepped through them in order in
    one transient, so that no step is larger than the points' spacing (a
    0.3 V step, VC_MID left out, read 0.045 % high at ff_cold); returns
    (VCTRL, f) arrays. Windows are sized for FIT_FLOOR of f_mid, the band's
    frequency at VC_MID: its lowest point runs at 0.88-0.91 of it."""
    levels = fit_levels(ring.vdd)
    runs = [(f"p{i}", vc) for i, vc in enumerate(levels)]
    got = ring.sweep(band, runs, FIT_FLOOR * f_mid)
    vctrl = np.array(levels)
    freq = np.array([got[f"p{i}"] for i in range(len(FIT_OFFSETS))])
    return vctrl, freq


def band_and_tuning(sim, vdd, f_target, loaded=False, corner="tt", lane="lane_load"):
    """Band nearest f_target, then its fit points and the control line's time
    constant at each of them."""
    ring = Ring(sim, vdd, loaded, lane)
    try:
        freqs, band = search(ring, f_target, corner)
        taus = ring.time_constants(band, fit_levels(vdd))
    finally:
        ring.close()
    vctrl, freq = tuning(ring, band, freqs[band])
    return freqs, band, vctrl, freq, np.array(taus)


def fit(vctrl, freq, vmid):
    """Cubic in (VCTRL - VC_MID); coefficients f0..f3 in Hz/V^k."""
    coeff = np.polyfit(vctrl - vmid, freq, 3)[::-1]
    residual = freq - np.polyval(coeff[::-1], vctrl - vmid)
    return coeff, float(np.max(np.abs(residual / freq)))


def kvco_at(coeff, x):
    return coeff[1] + 2 * coeff[2] * x + 3 * coeff[3] * x * x
