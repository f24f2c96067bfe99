# ------------------------------------------------------------------------------
# bands.py  band search and f(VCTRL) of the transistor oscillator
# ------------------------------------------------------------------------------
import sys

import numpy as np

import pll
from sim import header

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


def vc_mid(vdd):
    # VCM is a resistor divider of VDD
    return pll.VC_MID * vdd / 1.8


def band_bits(band):
    return [(band >> i) & 1 for i in range(4)]


def band_deck(vdd, runs):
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
             KICK.format(x="xvco"),
             f".options {SPICE_OPTIONS} rshunt=1e12",
             ".control", "set num_threads=1", "set noaskquit"]
    level = f"{vdd / 2:.4f}"
    for tag, band, vc in runs:
        for i, bit in enumerate(band_bits(band)):
            lines.append(f"alter vb{i} dc={vdd if bit else 0}")
        # start-up takes up to 14 ns; 8 periods from 30 ns
        lines += [f"alter vct dc={vc:.5f}",
                  f"tran 10p 55n 0 {STEP_LIMIT}",
                  f"meas tran ta when v(ph0)={level} rise=1 td=30n",
                  f"meas tran tb when v(ph0)={level} rise=9 td=30n",
                  f"let f_{tag} = 8/(tb-ta)",
                  f"echo f_{tag} $&f_{tag}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(sim, vdd, name, runs):
    log = sim.run(name, band_deck(vdd, runs), 1200)
    got = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0].startswith("f_"):
            got[parts[0][2:]] = float(parts[1])
    if len(got) != len(runs):
        sys.exit(f"{name} measured {len(got)} of {len(runs)} frequencies; see {name}.log")
    return got


def search(sim, vdd, f_target):
    """Binary search over BAND at VC_MID as the logic's band search does
    (f falls as the code rises), then the nearer of the two neighbours."""
    vmid = vc_mid(vdd)
    freqs = {}
    low, high = 0, 15
    while low < high:
        mid = (low + high) // 2
        freqs[mid] = measure(sim, vdd, f"band{mid:02d}", [("b", mid, vmid)])["b"]
        if freqs[mid] <= f_target:
            high = mid
        else:
            low = mid + 1
    for band in (low - 1, low):
        if 0 <= band <= 15 and band not in freqs:
            freqs[band] = measure(sim, vdd, f"band{band:02d}", [("b", band, vmid)])["b"]
    near = [b for b in (low - 1, low) if b in freqs]
    return freqs, min(near, key=lambda b: abs(freqs[b] - f_target))


def tuning(sim, vdd, band):
    """f at the fit points of one band; returns (VCTRL, f) arrays."""
    vmid = vc_mid(vdd)
    runs = [(f"p{i}", band, vmid + dv) for i, dv in enumerate(FIT_OFFSETS)]
    got = measure(sim, vdd, "tuning", runs)
    vctrl = np.array([vmid + dv for dv in FIT_OFFSETS])
    freq = np.array([got[f"p{i}"] for i in range(len(FIT_OFFSETS))])
    return vctrl, freq


def fit(vctrl, freq, vmid):
    """Cubic in (VCTRL - VC_MID); coefficients f0..f3 in Hz/V^k."""
    coeff = np.polyfit(vctrl - vmid, freq, 3)[::-1]
    residual = freq - np.polyval(coeff[::-1], vctrl - vmid)
    return coeff, float(np.max(np.abs(residual / freq)))


def kvco_at(coeff, x):
    return coeff[1] + 2 * coeff[2] * x + 3 * coeff[3] * x * x
