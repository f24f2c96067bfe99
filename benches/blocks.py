# ------------------------------------------------------------------------------
# blocks.py  block measurements that feed the loop model
# ------------------------------------------------------------------------------
import math
import os
import re
import sys

import numpy as np

import bands
import noise
import pll
import store
from sim import ROOT, env, header, inner, note, vco_drawn

# ------------------------------------------------------------------------------
# bench constants
# ------------------------------------------------------------------------------
N_VALUES   = (24, 28, 32)
F_AC       = 10e3            # Hz, capacitance read-out, well below the switches' RC
R_HOLD     = 1e9             # ohm, DC path of a node under AC read-out
R_NOISE    = 10e3            # ohm, pump current noise into a known load
R_SOURCE   = 50              # ohm, REF source
EDGE       = 100e-12         # s, REF edges
DI_RING    = 1e-6            # A, IB_RING step for df/dIB
DI_VBP     = 10e-6           # A, into the replica's VBP for df/dIVBP
DV_SUPPLY  = 10e-3           # V, VDD step for df/dVDD with VCTRL held on VSS
V_GRID     = np.round(np.arange(0.40, 1.3001, 0.05), 3)
NOISE_DEC  = 20              # .noise points a decade
F_POLE_END = 1e9             # Hz, top of the control path's AC run
C_HOLD     = 1.0             # F, a bias line held for AC (micro-ohms from 5 kHz)
C_OPEN     = 1e-18           # F, the same capacitor out of the way

BIAS_LOADS = ["* other bias consumers",
              "xlcp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1",
              "xlugb ib_ugb ib_ugb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1",
              "xlmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1"]


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def parse_tagged(text, tag):
    """Lines 'tag v0 v1 ...' as float arrays, in order."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            try:
                rows.append(np.array([float(p) for p in parts[1:]]))
            except ValueError:
                sys.exit(f"unreadable line: {line!r}")
    return rows


def run_deck(sim, name, text, timeout_s):
    """Run a deck whose echo lines append to @OUT; return what they wrote. The log
    cannot serve: ngspice's convergence notes land inside echoed lines there."""
    out = os.path.join(sim.workdir, name + ".dat")
    if os.path.exists(out):
        os.remove(out)
    sim.run(name, text.replace("@OUT", name + ".dat"), timeout_s)
    if not os.path.exists(out):
        sys.exit(f"{name} wrote no values; see {name}.log")
    with open(out) as f:
        return f.read()


def one(text, tag):
    rows = parse_tagged(text, tag)
    if len(rows) != 1 or len(rows[0]) != 1 or not math.isfinite(rows[0][0]):
        sys.exit(f"no single value for {tag}")
    return float(rows[0][0])


# ------------------------------------------------------------------------------
# non-overlap clocks and detector pulse
# ------------------------------------------------------------------------------
def noc_deck(vdd):
    vmid = bands.vc_mid(vdd)
    level = vdd / 2
    lines = [header(vdd),
             "Vdd vdd 0 {vdd}",
             f"Vsrc refs 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {20e-9 - EDGE} 40n)",
             f"Rsrc refs ref {R_SOURCE}",
             "xnoc ref ref_d ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd 0 noc",
             "",
             "* loads as in the loop: the SC filter on the clocks, the pump on the detector",
             f"Vct vctrl 0 {vmid:.4f}",
             f"Vc1 vc1 0 {vmid:.4f}",
             f"Vcm vcm 0 {vmid:.4f}",
             "xsc vctrl vc1 ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb 0 0 vcm vdd 0 sc_filter",
             "xbias ib_cp ib_ugb ib_ring ib_mon vdd 0 bias_cgm",
             "xlring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1",
             "xlmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1",
             "",
             "* REF_D on both inputs: both pulses start together and last the reset delay",
             "xpfd ref_d ref_d up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb vdd 0 0 " + " ".join(["0"] * 7) + " ib_cp ib_ugb vctrl vdd 0 cp",
             ".control", "set num_threads=1",
             "tran 10p 112n 0 20p"]
    lines += [f"meas tran t_rr when v(ref)={level} rise=3",
              f"meas tran t_rf when v(ref)={level} fall=3",
              "let a_r = t_rr - 0.2n",
              "let a_f = t_rf - 0.2n",
              f"meas tran t_refd when v(ref_d)={level} rise=1 td=$&a_r",
              f"meas tran t_up when v(up)={level} rise=1 td=$&a_r",
              f"meas tran t_upf when v(up)={level} fall=1 td=$&a_r",
              f"meas tran t_dn when v(dn)={level} rise=1 td=$&a_r",
              f"meas tran t_dnf when v(dn)={level} fall=1 td=$&a_r",
              f"meas tran t_p2on when v(ph2)={level} rise=1 td=$&a_r",
              f"meas tran t_p1off when v(ph1)={level} fall=1 td=$&a_r",
              f"meas tran t_p2off when v(ph2)={level} fall=1 td=$&a_f",
              f"meas tran t_p1on when v(ph1)={level} rise=1 td=$&a_f",
              "let td = t_refd - t_rr",
              "let tup = t_up - t_rr",
              "let tdn = t_dn - t_rr",
              "let wup = t_upf - t_up",
              "let wdn = t_dnf - t_dn",
              "let p2on = t_p2on - t_rr",
              "let p1off = t_p1off - t_rr",
              "let p2off = t_p2off - t_rf",
              "let p1on = t_p1on - t_rf",
              "let duty = (t_rf - t_rr)/40n"]
    for name in ("td", "tup", "tdn", "wup", "wdn", "p2on", "p1off", "p2off", "p1on", "duty"):
        lines.append(f"echo noc_{name} $&{name} >> @OUT")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_noc(sim, vdd):
    """Non-overlap and detector timing, run once for a corner's loop benches."""
    deck = noc_deck(vdd)
    return store.shared("noc", (vdd,), [deck], lambda: noc_run(sim, deck))[0]


def noc_run(sim, deck):
    values = run_deck(sim, "noc", deck, 600)
    got = {name: one(values, f"noc_{name}") for name in
           ("td", "tup", "tdn", "wup", "wdn", "p2on", "p1off", "p2off", "p1on", "duty")}
    for name in ("td", "tup", "p2on", "p1off", "p2off", "p1on"):
        if not 0 < got[name] < 20e-9:
            sys.exit(f"noc timing {name} = {got[name]!r} s is outside (0, T/2)")
    return got


# ------------------------------------------------------------------------------
# pump currents over code and VCTRL, and the pump's noise
# ------------------------------------------------------------------------------
def pump_deck(vdd, codes):
    lines = [header(vdd),
             "Vdd vdd 0 {vdd}",
             "xbias ib_cp ib_ugb ib_ring ib_mon vdd 0 bias_cgm",
             "xlring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1",
             "xlmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1",
             "Vct vctrl 0 0.85",
             "Vfu fu 0 0", "Vfd fd 0 0"]
    lines += [f"Vi{i} icp{i} 0 0" for i in range(7)]
    lines += ["xcp 0 vdd 0 vdd 0 fu fd " + " ".join(f"icp{i}" for i in range(7))
              + " ib_cp ib_ugb vctrl vdd 0 cp",
              ".control", "set num_threads=1"]
    start, stop = V_GRID[0], V_GRID[-1]
    step = V_GRID[1] - V_GRID[0]
    for code in codes:
        for i, bit in enumerate(bits(code, 7)):
            lines.append(f"alter vi{i} dc={vdd if bit else 0}")
        lines += [f"alter vfu dc={vdd}", "alter vfd dc=0",
                  f"dc vct {start} {stop} {step:.3f}",
                  "let iu = -i(vct)",
                  f"echo iup_{code} $&iu >> @OUT",
                  "alter vfu dc=0", f"alter vfd dc={vdd}",
                  f"dc vct {start} {stop} {step:.3f}",
                  "let id = i(vct)",
                  f"echo idn_{code} $&id >> @OUT",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


class Pump:
    """Iup and Idn over VCTRL, measured for each code as it is asked for."""

    def __init__(self, sim, vdd):
        self.sim, self.vdd = sim, vdd
        self.up, self.dn = {}, {}

    def _measure(self, code):
        if not (isinstance(code, int) and 0 <= code <= pll.CODE_MAX):
            raise ValueError(f"no pump code {code!r}")
        if code in self.up:
            return
        values = run_deck(self.sim, f"pump{code:03d}", pump_deck(self.vdd, [code]), 600)
        for table, tag in ((self.up, "iup"), (self.dn, "idn")):
            rows = parse_tagged(values, f"{tag}_{code}")
            if len(rows) != 1 or len(rows[0]) != len(V_GRID):
                sys.exit(f"pump table {tag} at code {code} is incomplete")
            if not np.all(rows[0] > 0):
                sys.exit(f"pump {tag} at code {code} is not positive over the grid")
            table[code] = rows[0]

    def i_up(self, code, v):
        self._measure(code)
        return float(np.interp(v, V_GRID, self.up[code]))

    def i_dn(self, code, v):
        self._measure(code)
        return float(np.interp(v, V_GRID, self.dn[code]))


def pump_noise_deck(vdd, code, v_hold):
    lines = [header(vdd),
             "Vdd vdd 0 {vdd}",
             "xbias ib_cp ib_ugb ib_ring ib_mon vdd 0 bias_cgm",
             "xlring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1",
             "xlmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1",
             f"Vhold hold 0 dc {v_hold:.4f} ac 1",
             f"Rload hold vctrl {R_NOISE}"]
    lines += [f"Vi{i} icp{i} 0 {vdd if b else 0}" for i, b in enumerate(bits(code, 7))]
    lines += ["* both legs on, as during the detector's reset pulse",
              "xcp 0 vdd 0 vdd 0 vdd vdd " + " ".join(f"icp{i}" for i in range(7))
              + " ib_cp ib_ugb vctrl vdd 0 cp",
              ".control", "set num_threads=1",
              f"noise v(vctrl) vhold dec {NOISE_DEC} {pll.F_LOW / 2} {pll.F_HIGH * 2}",
              "setplot noise1",
              "let fr = frequency",
              "let sv = onoise_spectrum^2",
              "echo pn_f $&fr >> @OUT",
              "echo pn_s $&sv >> @OUT",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_pump_noise(sim, vdd, code, v_hold):
    values = run_deck(sim, "pump_noise", pump_noise_deck(vdd, code, v_hold), 600)
    f_hz, psd_v = parse_tagged(values, "pn_f"), parse_tagged(values, "pn_s")
    if len(f_hz) != 1 or len(psd_v) != 1 or len(f_hz[0]) != len(psd_v[0]) or len(f_hz[0]) < 10:
        sys.exit("pump noise spectrum is missing")
    return f_hz[0], psd_v[0] / R_NOISE ** 2


# ------------------------------------------------------------------------------
# filter capacitances at VCTRL and VC1
# ------------------------------------------------------------------------------
PHASE_STATES = {
    # phi2: Csc on VC1; phi1: Csc on VCTRL
    "p2": {"ph1": 0, "ph1b": 1, "ph1e": 0, "ph1eb": 1, "ph2": 1, "ph2b": 0, "ph2e": 1, "ph2eb": 0},
    "p1": {"ph1": 1, "ph1b": 0, "ph1e": 1, "ph1eb": 0, "ph2": 0, "ph2b": 1, "ph2e": 0, "ph2eb": 1},
}


def caps_deck(vdd, v_lock, band):
    lines = [header(vdd),
             "Vdd vdd 0 dc {vdd} ac 0",
             "xbias ib_cp ib_ugb ib_ring ib_mon vdd 0 bias_cgm",
             "xvref vcm vdd 0 vc_ref",
             f"Vhc hc 0 {v_lock:.4f}",
             f"Vh1 h1 0 {v_lock:.4f}",
             f"Rhc hc vctrl {R_HOLD:.0e}",
             f"Rh1 h1 vc1 {R_HOLD:.0e}",
             "Iac_c 0 vctrl dc 0 ac 0",
             "Iac_1 0 vc1 dc 0 ac 0",
             "Vts ts 0 0",
             "Vvf vf 0 0"]
    lines += [f"V{name} {name} 0 {vdd if level else 0}"
              for name, level in PHASE_STATES["p2"].items()]
    lines += [f"Vb{i} b{i} 0 {vdd if b else 0}" for i, b in enumerate(bits(band, 4))]
    lines += ["",
              "* every block on VCTRL: pump (idle), filter, monitor, ring",
              "xcp 0 vdd 0 vdd 0 0 0 " + " ".join(["0"] * 7) + " ib_cp ib_ugb vctrl vdd 0 cp",
              "xsc vctrl vc1 ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vf ts vcm vdd 0 sc_filter",
              "xmon vctrl ib_mon vc_low vc_high vdd 0 vc_mon",
              "xvco vctrl b0 b1 b2 b3 ib_ring 0 ph0 ph1o ph2o ph3o ph4 ph5 ph6 ph7 divclk vdd vdd 0 vco",
              ".options rshunt=1e12",
              ".control", "set num_threads=1"]
    omega = 2 * math.pi * F_AC
    runs = [("p2", "c", 0), ("p2", "1", 0), ("p1", "c", 0), ("p1", "1", 0), ("p2", "c", 1)]
    for state, node, short in runs:
        for name, level in PHASE_STATES[state].items():
            lines.append(f"alter v{name} dc={vdd if level else 0}")
        lines += [f"alter vts dc={vdd if short else 0}",
                  f"alter @iac_{node}[acmag]=1",
                  f"ac lin 1 {F_AC} {F_AC}",
                  f"let cap = imag(1/v({'vctrl' if node == 'c' else 'vc1'}))/{omega}",
                  f"echo cap_{state}_{node}_{short} $&cap >> @OUT",
                  f"alter @iac_{node}[acmag]=0",
                  "destroy all"]

    # the share of each node that rides on VDD, phi2 (Csc on VC1)
    for name, level in PHASE_STATES["p2"].items():
        lines.append(f"alter v{name} dc={vdd if level else 0}")
    lines += ["alter vts dc=0",
              "alter @vdd[acmag]=1",
              f"ac lin 1 {F_AC} {F_AC}",
              "let share_c = real(v(vctrl))",
              "let share_1 = real(v(vc1))",
              "echo share_c $&share_c >> @OUT",
              "echo share_1 $&share_1 >> @OUT",
              "destroy all",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_caps(sim, vdd, v_lock, band):
    values = run_deck(sim, "caps", caps_deck(vdd, v_lock, band), 600)
    read = lambda tag: one(values, tag)
    c_vctrl_p2 = read("cap_p2_c_0")
    c_vc1_p2 = read("cap_p2_1_0")
    c_vctrl_p1 = read("cap_p1_c_0")
    c_vc1_p1 = read("cap_p1_1_0")
    c_trim = read("cap_p2_c_1")
    caps = {"c2": c_vctrl_p2, "c1": c_vc1_p1, "csc": c_vctrl_p1 - c_vctrl_p2,
            "csc_vc1": c_vc1_p2 - c_vc1_p1, "c_trim": c_trim}
    for name, value in caps.items():
        if not 0.1e-12 < value < 100e-12:
            sys.exit(f"capacitance {name} = {value!r} F is out of range")
    shares = {"share_vctrl": read("share_c"), "share_vc1": read("share_1")}
    for name, value in shares.items():
        if not -0.05 < value < 1.05:
            sys.exit(f"{name} = {value!r} is not a share of VDD")
    caps.update(shares)
    return caps


# ------------------------------------------------------------------------------
# ring at the lock point: frequency, power, swing, overdrive, bias-line noise
# ------------------------------------------------------------------------------
def pair_probe():
    """Stage 0's M01 (once drawn, one of its fingers): drain O0N, gate O3N, source T0."""
    if not vco_drawn():
        return "@m.xvco.xring.xm01.msky130_fd_pr__nfet_01v8"
    with open(env("SIGNOFF_NETLIST")) as netlist:
        cell = re.search(r"^\.subckt\s+vco\b.*?^\.ends", netlist.read(), re.M | re.S | re.I)
    for line in cell.group(0).replace("\n+", " ").splitlines():
        fields = line.lower().split()
        if len(fields) > 5 and fields[0][0] == "x" and fields[5] == "sky130_fd_pr__nfet_01v8" \
                and fields[2] == "o3n" and {fields[1], fields[3]} == {"o0n", "xring_t0"}:
            return f"@m.xvco.{fields[0]}.msky130_fd_pr__nfet_01v8"
    sys.exit("stage 0's pair device M01 is missing from the drawn vco")


def ring_circuit(vdd, band, v_lock):
    lines = [header(vdd),
             "Vdd vdd 0 {vdd}",
             f"Vct vctrl 0 dc {v_lock:.5f} ac 1",
             "Iinj 0 ib_ring dc 0 ac 0",
             f"Iinp 0 {inner('xvco.xring.vbp')} dc 0 ac 0",
             "* holds VBNV and VBNF for the VBP line's own noise, open otherwise",
             f"Chv {inner('xvco.xring.vbnv')} 0 {C_OPEN}",
             f"Chf {inner('xvco.xring.vbnf')} 0 {C_OPEN}"]
    lines += [f"Vb{i} b{i} 0 {vdd if b else 0}" for i, b in enumerate(bits(band, 4))]
    lines += ["xbias ib_cp ib_ugb ib_ring ib_mon vdd 0 bias_cgm", *BIAS_LOADS,
              "* TAIL_HOLD low, as in the loop, so the bias line's noise sees its filter",
              "Vth tail_hold 0 0",
              "Viring vdd vddr 0",
              "xvco vctrl b0 b1 b2 b3 ib_ring tail_hold ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk"
              " vddr vdd 0 vco",
              bands.ring_start("xvco", vdd),
              ".options rshunt=1e12"]
    return lines


def pole_deck(vdd, band, v_lock):
    """AC run of VCTRL to VBNV at the lock point's bias."""
    node = inner("xvco.xring.vbnv")
    lines = ring_circuit(vdd, band, v_lock)
    lines += [".control", "set num_threads=1",
              f"ac dec {NOISE_DEC} {pll.F_LOW} {F_POLE_END}",
              f"let hr = real(v({node}))",
              f"let hi = imag(v({node}))",
              "let fr = real(frequency)",
              "echo hv_f $&fr >> @OUT",
              "echo hv_r $&hr >> @OUT",
              "echo hv_i $&hi >> @OUT",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_pole(sim, vdd, band, v_lock):
    """The control path's pole, Hz, and the single pole's misfit, degrees."""
    values = run_deck(sim, "pole", pole_deck(vdd, band, v_lock), 300)
    f_hz = parse_tagged(values, "hv_f")
    real, imag = parse_tagged(values, "hv_r"), parse_tagged(values, "hv_i")
    if len(f_hz) != 1 or len(real) != 1 or len(imag) != 1:
        sys.exit("the control path's AC run is missing")
    try:
        return pll.control_pole(f_hz[0], real[0] + 1j * imag[0])
    except ValueError as error:
        sys.exit(str(error))


def ring_deck(vdd, band, v_lock):
    level = f"{vdd / 2:.4f}"
    pair = pair_probe()
    lines = ring_circuit(vdd, band, v_lock)
    lines += [".control", "set num_threads=1",
              "op",
              f"let vov = 2*abs({pair}[id])/{pair}[gm]",
              "echo ring_vov $&vov >> @OUT",
              f"noise v({inner('xvco.xring.vbnv')}) vct dec {NOISE_DEC} {pll.F_LOW / 2} {pll.F_HIGH * 2}",
              "setplot noise1",
              "let fr = frequency",
              "let sv = inoise_spectrum^2",
              "let ov = onoise_spectrum^2",
              "echo nv_f $&fr >> @OUT",
              "echo nv_s $&sv >> @OUT",
              "echo nv_o $&ov >> @OUT",
              "alter @vct[acmag]=0",
              "alter @iinj[acmag]=1",
              f"noise v({inner('xvco.xring.vbnf')}) iinj dec {NOISE_DEC} {pll.F_LOW / 2} {pll.F_HIGH * 2}",
              "setplot noise3",
              "let si = inoise_spectrum^2",
              "let oi = onoise_spectrum^2",
              "echo ni_s $&si >> @OUT",
              "echo ni_o $&oi >> @OUT",
              "alter @iinj[acmag]=0",
              "alter @iinp[acmag]=1",
              f"noise v({inner('xvco.xring.vbp')}) iinp dec {NOISE_DEC} {pll.F_LOW / 2} {pll.F_HIGH * 2}",
              "setplot noise5",
              "let sp = inoise_spectrum^2",
              "let op = onoise_spectrum^2",
              "echo np_s $&sp >> @OUT",
              "echo np_o $&op >> @OUT",
              f"alter chv {C_HOLD}",
              f"alter chf {C_HOLD}",
              f"noise v({inner('xvco.xring.vbp')}) iinp dec {NOISE_DEC} {pll.F_LOW / 2} {pll.F_HIGH * 2}",
              "setplot noise7",
              "let sh = inoise_spectrum^2",
              "let oh = onoise_spectrum^2",
              "echo nh_s $&sh >> @OUT",
              "echo nh_o $&oh >> @OUT",
              f"alter chv {C_OPEN}",
              f"alter chf {C_OPEN}",
              "alter @iinp[acmag]=0",
              "destroy all"]
    # at the lock point, 600 MHz or more: 8 periods from 6 ns (the start's kick still
    # in f_0, about 0.3 %; the sensitivities are differences); VDD steps with VCTRL
    # held on VSS and the band bits on VDD
    runs = [("0", 0.0, 0.0, 0.0), ("p", DI_RING, 0.0, 0.0), ("m", -DI_RING, 0.0, 0.0),
            ("bp", 0.0, DI_VBP, 0.0), ("bm", 0.0, -DI_VBP, 0.0),
            ("vp", 0.0, 0.0, DV_SUPPLY), ("vm", 0.0, 0.0, -DV_SUPPLY)]
    for tag, inject, inject_vbp, step in runs:
        supply = vdd + step
        lines += [f"alter iinj dc={inject:.3e}",
                  f"alter iinp dc={inject_vbp:.3e}",
                  f"alter vdd dc={supply:.5f}"]
        lines += [f"alter vb{i} dc={supply if b else 0:.5f}"
                  for i, b in enumerate(bits(band, 4))]
        lines += [f"tran 10p 22n 0 {bands.STEP_LIMIT}",
                  f"meas tran ta when v(ph0)={level} rise=1 td=6n",
                  f"meas tran tb when v(ph0)={level} rise=9 td=6n",
                  f"let f_{tag} = 8/(tb-ta)",
                  f"echo ring_f_{tag} $&f_{tag} >> @OUT"]
        if tag == "0":
            lines += ["meas tran iring avg i(viring) from=$&ta to=$&tb",
                      "meas tran omax max v(xvco.o0p) from=$&ta to=$&tb",
                      "meas tran omin min v(xvco.o0p) from=$&ta to=$&tb",
                      "let swing = omax - omin",
                      "echo ring_i $&iring >> @OUT",
                      "echo ring_swing $&swing >> @OUT"]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def referred_at_low_end(input_psd, output_psd):
    """Output noise referred to the input by the gain at the lowest frequency, so that the
    line's own low-pass (the IB_RING filter) stays in the spectrum; the ring's frequency
    follows the line, and its sensitivity is measured at DC."""
    return output_psd * input_psd[0] / output_psd[0]


def measure_ring(sim, vdd, band, v_lock):
    values = run_deck(sim, "ring", ring_deck(vdd, band, v_lock), 900)
    got = {name: one(values, f"ring_{name}")
           for name in ("vov", "f_0", "f_p", "f_m", "f_bp", "f_bm", "f_vp", "f_vm", "i", "swing")}
    f_hz = parse_tagged(values, "nv_f")
    spectra = [parse_tagged(values, tag)
               for tag in ("nv_s", "nv_o", "ni_s", "ni_o", "np_s", "np_o", "nh_s", "nh_o")]
    if len(f_hz) != 1 or any(len(rows) != 1 or len(rows[0]) != len(f_hz[0]) for rows in spectra):
        sys.exit("ring bias-line noise spectra are missing")
    got["noise_f"] = f_hz[0]
    got["noise_vctrl"] = referred_at_low_end(spectra[0][0], spectra[1][0])
    got["noise_ib"] = referred_at_low_end(spectra[2][0], spectra[3][0])
    # the VBP line from the replica's own devices: VBNV's and VBNF's noise reaches
    # VBP through MR5 and MR4 and is already in the VCTRL and IB_RING lines
    got["noise_vbp"], got["noise_vbp_carried"] = noise.line_own_psd(
        referred_at_low_end(spectra[4][0], spectra[5][0]),
        referred_at_low_end(spectra[6][0], spectra[7][0]))
    got["df_dib"] = (got["f_p"] - got["f_m"]) / (2 * DI_RING)
    got["df_divbp"] = (got["f_bp"] - got["f_bm"]) / (2 * DI_VBP)
    got["df_dvdd_held"] = (got["f_vp"] - got["f_vm"]) / (2 * DV_SUPPLY)
    if not (got["i"] > 0 and got["swing"] > 0.05 and got["vov"] > 0):
        sys.exit(f"ring at the lock point looks dead: {got['i']!r} A, swing {got['swing']!r} V")
    return got


# ------------------------------------------------------------------------------
# band and lock point
# ------------------------------------------------------------------------------
def lock_point(coeff, f_target, span):
    """VCTRL - VC_MID where the cubic meets f_target, nearest VC_MID inside +-span."""
    poly = np.polynomial.Polynomial(coeff) - f_target
    roots = [r.real for r in poly.roots() if abs(r.imag) < 1e-9 and abs(r.real) <= span]
    if not roots:
        return None
    return min(roots, key=abs)




# ------------------------------------------------------------------------------
# band, fit and trim on counts, as the logic calibrates
# ------------------------------------------------------------------------------
def tau_at(vctrl, taus, v):
    """The control line's time constant at v, between the fit levels' own."""
    order = np.argsort(vctrl)
    return float(np.interp(v, np.asarray(vctrl)[order], np.asarray(taus)[order]))


def calibrate(sim, vdd, n, loaded, lane="lane_load"):
    """Band nearest N fref at VC_MID, its f(VCTRL) fit, the lock point, and the
    pump code that the trim on counts sets from the measured pump and C_trim.
    loaded: the ring with its divider and lane loads (lane), as the loop runs it.
    The steps, spur and model benches at one corner and N share one calibration."""
    decks = [bands.band_deck(vdd, loaded, lane=lane), caps_deck(vdd, bands.vc_mid(vdd), 0),
             pump_deck(vdd, [0])]

    def measure():
        cal = measure_calibration(sim, vdd, n, loaded, lane)
        pump = cal.pop("pump")
        cal["pump_tables"] = (dict(pump.up), dict(pump.dn))
        return cal

    stored, run = store.shared("calibration", (vdd, n, loaded, lane), decks, measure)
    cal = dict(stored)
    up, dn = cal.pop("pump_tables")
    cal["pump"] = Pump(sim, vdd)
    cal["pump"].up.update(up)
    cal["pump"].dn.update(dn)
    cal["measured_in"] = run
    return cal


def measure_calibration(sim, vdd, n, loaded, lane):
    vmid = bands.vc_mid(vdd)
    f_target = n * pll.F_REF
    freqs, band, vctrl, freq, taus = bands.band_and_tuning(
        sim, vdd, f_target, loaded=loaded, corner=os.environ.get("SIGNOFF_CORNER", "tt"),
        lane=lane)
    coeff, residual = bands.fit(vctrl, freq, vmid)
    span = max(abs(d) for d in bands.FIT_OFFSETS)
    x_lock = lock_point(coeff, f_target, span)
    if x_lock is None:
        sys.exit(f"band {band} does not reach {f_target / 1e6:.0f} MHz between "
                 f"{vctrl[0]:.2f} and {vctrl[-1]:.2f} V")
    v_lock = vmid + x_lock
    tau_lock = tau_at(vctrl, taus, v_lock)
    f_of_v = lambda v: float(np.polynomial.Polynomial(coeff)(v - vmid))
    caps = measure_caps(sim, vdd, v_lock, band)
    pump = Pump(sim, vdd)
    code, trimmed, passes = pll.trim(f_of_v, pump.i_up, pump.i_dn, n,
                                     c_trim=caps["c_trim"], v_start=vmid)
    return {"freqs": freqs, "band": band, "coeff": coeff, "residual": residual,
            "vmid": vmid, "span": span, "v_lock": v_lock,
            "kvco": float(bands.kvco_at(coeff, x_lock)), "tau_lock": tau_lock,
            "tau_vctrl": vctrl, "taus": taus,
            "caps": caps, "pump": pump,
            "code": code, "trimmed": trimmed, "passes": passes}


def print_calibration(cal, figure):
    """The band, fit and trim figures every loop bench prints."""
    figure("band", cal["band"])
    figure("f_band_mid_mhz", cal["freqs"][cal["band"]] / 1e6)
    figure("fit_residual_pct", cal["residual"] * 100)
    figure("vctrl_lock_v", cal["v_lock"])
    figure("kvco_mhz_per_v", cal["kvco"] / 1e6)
    figure("control_tau_ns", cal["tau_lock"] * 1e9)
    for k, record in enumerate(cal["passes"], 1):
        figure(f"trim{k}_c1", record["c1"])
        figure(f"trim{k}_c2", record["c2"])
        figure(f"trim{k}_dc", record["dc"])
        figure(f"trim{k}_code", record["code"] if record["code"] is not None else -1)
    figure("trim_ok", int(cal["trimmed"]))
    figure("icp_code", cal["code"])
    shared = cal["measured_in"] != env("SIGNOFF_DIR")
    figure("calibration_shared", int(shared))
    if shared:
        # a fault's copy of the project reads the sign-off's own runs
        where = cal["measured_in"]
        if where.startswith(ROOT + os.sep):
            where = os.path.relpath(where, ROOT)
        note(f"band, fit, caps and pump tables measured in {where}")


# ------------------------------------------------------------------------------
# the dividers' release on REF_D
# ------------------------------------------------------------------------------
def measure_release(sim, vdd):
    """HOLD's fall to FB's first rise (s), the latency osc_fb is given: the
    div_hold deck's four copies of the dividers and their release flip-flop,
    run once for a corner's loop benches."""
    text = open(os.path.join(ROOT, "benches", "div_hold.sp")).read()
    deck = "\n".join([header(vdd)] + text.splitlines()[1:]) + "\n"
    return store.shared("release", (vdd,), [deck], lambda: release_run(sim, deck))[0]


def release_run(sim, deck):
    log = sim.run("release", deck, 900)
    values = [line.split("=")[1] for line in log.splitlines() if line.startswith("tlat_ns =")]
    ok = [line.split("=")[1] for line in log.splitlines() if line.startswith("hold_ok =")]
    if len(values) != 1 or len(ok) != 1:
        sys.exit("the release run printed no single tlat_ns and hold_ok")
    try:
        tlat, held = float(values[0]) * 1e-9, float(ok[0])
    except ValueError:
        sys.exit(f"the release run printed tlat_ns = {values[0]!r}, hold_ok = {ok[0]!r}")
    if held != 1 or not 0 < tlat < 5e-9:
        sys.exit(f"the dividers' release fails its own checks (hold_ok {held}, tlat {tlat!r} s)")
    return tlat
