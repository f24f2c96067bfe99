# ------------------------------------------------------------------------------
# bands.py  band search and f(VCTRL) of the transistor oscillator
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

import pll
from sim import ROOT, Session, header

# A balanced ring sits on its DC point until round-off grows; a short pulse
# into O0P starts it at once (bench only).
KICK = "Ikick 0 {x}.o0p pulse(0 200u 0 50p 50p 200p 1)"

# KLU saves about 15 %. Device bypass is off: it moved the loop's ring 4.5 %.
# Band and loop decks share options and the 25 ps step limit, so the band
# measured is the band the loop runs.
SPICE_OPTIONS = "method=trap klu"
STEP_LIMIT = "25p"

# f(VCTRL) fit points about VC_MID, volts
FIT_OFFSETS = (-0.30, -0.15, 0.0, 0.15, 0.30)

# First guess of the band: 1/f = PERIOD_BASE_S*(1 + PERIOD_STEP*code) at VC_MID,
# read off tt's loaded bands; other corners scale PERIOD_BASE_S alone.
PERIOD_BASE_S = 0.981e-9
PERIOD_STEP   = 0.0872


def vc_mid(vdd):
    # VCM is a resistor divider of VDD
    return pll.VC_MID * vdd / 1.8


def band_bits(band):
    return [(band >> i) & 1 for i in range(4)]


def band_deck(vdd, loaded=False):
    """loaded: the divider on DIVCLK and lane loads on the phases, as in the loop."""
    lines = [header(vdd),
             "Vdd vdd 0 {vdd}",
             "Vct vctrl 0 0.85",
             "Vb0 b0 0 0", "Vb1 b1 0 0", "Vb2 b2 0 0", "Vb3 b3 0 0",
             "xbias ib_cp ib_ugb ib_ring ib_mon vdd 0 bias_cgm",
             "",
             "* other bias consumers",
             "xlcp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1",
             "xlugb ib_ugb ib_ugb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1",
             "xlmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1",
             "",
             "xvco vctrl b0 b1 b2 b3 ib_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk vdd 0 vco",
             KICK.format(x="xvco")]
    if loaded:
        lines += ["",
                  "* loop's loads: divider at N = 32, lane trunks",
                  f".include {ROOT}/benches/lane_load.spice",
                  "Vddl vddl 0 {vdd}",
                  "Vn0 nsel0 0 0",
                  "Vn1 nsel1 0 {vdd}",
                  "xd4 divclk clk4 vdd 0 tspc_div4",
                  "xd678 clk4 nsel0 nsel1 fb vdd 0 div678"]
        lines += [f"xl{k} ph{k} vddl 0 lane_load" for k in range(8)]
    lines += [f".options {SPICE_OPTIONS} rshunt=1e12", ".end", ""]
    return "\n".join(lines)


def point_commands(vdd, tag, band, vc, out, periods):
    lines = [f"alter vb{i} dc={vdd if bit else 0}" for i, bit in enumerate(band_bits(band))]
    # The kick starts the ring within 3 ns; periods from 6 ns, down to 450 MHz.
    level = f"{vdd / 2:.4f}"
    t_stop = 6e-9 + (periods + 1) / 450e6
    lines += [f"alter vct dc={vc:.5f}",
              f"tran 10p {t_stop:.4e} 0 {STEP_LIMIT}",
              f"meas tran ta when v(ph0)={level} rise=1 td=6n",
              f"meas tran tb when v(ph0)={level} rise={periods + 1} td=6n",
              f"let f_{tag} = {periods}/(tb-ta)",
              f"echo f_{tag} $&f_{tag} >> {out}",
              "destroy all"]
    return lines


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


class Ring:
    """The oscillator's deck loaded once in an ngspice session; each point
    (band, VCTRL) a transient of its own. Parsing the deck costs about as
    much as a point, so the band search and the fit share one session.
    Single periods scatter by about 1 ps in the solver: the loaded ring, whose
    fit the loop runs on, is read over 16 of them, the bare ring over 8."""

    def __init__(self, sim, vdd, loaded=False):
        self.vdd = vdd
        self.periods = 16 if loaded else 8
        name = "ring_loaded" if loaded else "ring_bare"
        self.out = os.path.join(sim.workdir, name + ".txt")
        self.session = Session(sim.workdir, name, band_deck(vdd, loaded), [])
        self.session.send("set noaskquit")

    def measure(self, runs):
        """f at each (tag, band, VCTRL) of runs, by tag."""
        if os.path.exists(self.out):
            os.remove(self.out)
        lines = []
        for tag, band, vc in runs:
            lines += point_commands(self.vdd, tag, band, vc, self.out, self.periods)
        self.session.commands(lines, 1200)
        text = open(self.out).read() if os.path.exists(self.out) else ""
        return read_points(text, [tag for tag, _, _ in runs], self.session.log)

    def close(self):
        self.session.close()


def guess(f, f_known=None, band_known=None):
    """Band code whose frequency at VC_MID is nearest f, from the period law;
    a band measured at this corner sets the law's base."""
    base = PERIOD_BASE_S
    if f_known is not None:
        base = 1 / (f_known * (1 + PERIOD_STEP * band_known))
    code = (1 / (f * base) - 1) / PERIOD_STEP
    return int(min(15, max(0, round(code))))


def search(ring, f_target):
    """Band nearest f_target at VC_MID (f falls as the code rises): the guessed
    band, the band that its frequency predicts, then neighbours until two
    adjacent bands measured bracket the target."""
    vmid = vc_mid(ring.vdd)
    freqs = {}

    def at(band):
        if band not in freqs:
            freqs[band] = ring.measure([(f"b{band:02d}", band, vmid)])[f"b{band:02d}"]
        return freqs[band]

    first = guess(f_target)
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


def tuning(ring, band, f_mid=None):
    """f at the fit points of one band; returns (VCTRL, f) arrays. f_mid, the
    band's frequency at VC_MID from the same deck, stands for that point."""
    vmid = vc_mid(ring.vdd)
    runs = [(f"p{i}", band, vmid + dv) for i, dv in enumerate(FIT_OFFSETS)
            if not (dv == 0.0 and f_mid is not None)]
    got = ring.measure(runs)
    if f_mid is not None:
        got[f"p{FIT_OFFSETS.index(0.0)}"] = f_mid
    vctrl = np.array([vmid + dv for dv in FIT_OFFSETS])
    freq = np.array([got[f"p{i}"] for i in range(len(FIT_OFFSETS))])
    return vctrl, freq


def band_and_tuning(sim, vdd, f_target, loaded=False):
    """Band nearest f_target and its fit points, in one session."""
    ring = Ring(sim, vdd, loaded)
    try:
        freqs, band = search(ring, f_target)
        vctrl, freq = tuning(ring, band, f_mid=freqs[band])
    finally:
        ring.close()
    return freqs, band, vctrl, freq


def fit(vctrl, freq, vmid):
    """Cubic in (VCTRL - VC_MID); coefficients f0..f3 in Hz/V^k."""
    coeff = np.polyfit(vctrl - vmid, freq, 3)[::-1]
    residual = freq - np.polyval(coeff[::-1], vctrl - vmid)
    return coeff, float(np.max(np.abs(residual / freq)))


def kvco_at(coeff, x):
    return coeff[1] + 2 * coeff[2] * x + 3 * coeff[3] * x * x
