#!/usr/bin/env python3
"""Command bench of the PLL, run by signoff once per corner (and per N).

    python3 model/run.py lock

`lock`: measures the oscillator's bands at the corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (bias, vco: ring, converters, phase buffers), picks the band nearest N*fref at
VC_MID and a pump code from Icp proportional to N/|Kvco| (model/pll.py; a stated stand-in for the
trim logic, which comes with the logic), then runs the whole transistor PLL at that N from
VCTRL = VC1 = VC_MID with all eight phases driving their lane loads. It prints, as figures:
locked (1 when the phase error between REF_D and FB stays under 50 ps for 32 REF edges in a row),
lock_us, power_mw (VDD times the PLL's supply current over the 0.5 us after lock), and the
values it used. Every failed simulation or unparsed result exits non-zero.
"""
import os
import resource
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import pll  # noqa: E402

LOCK_ERR_S = 50e-12      # specification: phase error under 50 ps ...
LOCK_EDGES = 32          # ... for 32 REF edges in a row
POWER_SPAN_S = 0.5e-6    # power over the 0.5 us after lock
T_CLOSE = 120e-9         # PRECHARGE (VC_FORCE = 1, CP_EN = 0) until here, then the loop closes
# A symmetric ring sits on its balanced DC point until round-off grows (at a time that depends on
# the solver): a 200 uA, 0.3 ns current pulse into stage 0's O0P at t = 0 starts it (bench only).
KICK = "Ikick 0 {x}.o0p pulse(0 200u 0 50p 50p 200p 1)"
# Longest span, chosen for CI's 75 minutes from ~1.35 s of CPU per simulated ns at tt. In the CI
# run the corners cost 1.3-2.3 s/ns and tt and ff_cold hit the bench's 60-minute limit before it
# (doc/review.md, R10); the span that lock needs (~3.3-6.3 us) does not fit CI at all.
T_STOP = float(os.environ.get("PLL_LOCK_TSTOP", "2.5e-6"))
T_FIRST_CHECK = 1.5e-6   # first look for lock; then every T_CHECK_STEP until lock + 0.5 us
T_CHECK_STEP = 0.25e-6
# The kit's BSIM4 devices dominate the run; KLU saves ~15 %. Device bypass saved more but moved
# the whole loop's ring 4.5 % slow (doc/failures.md), so it is not used. Both decks of the bench
# use the same options and the same 25 ps step limit, so that the band measured is the band run.
SPICE_OPTIONS = "method=trap klu"


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"run.py: ${name} is not set (run under signoff)")
    return value


def figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def note(text):
    # Free text must never look like a figure (word = value).
    print("# " + text.replace("=", ":"), flush=True)


class Sim:
    """One ngspice run in the bench's folder; CPU time is accounted for R10."""
    cpu_s = 0.0

    def __init__(self, workdir):
        self.workdir = workdir

    def run(self, name, text, timeout_s):
        deck = os.path.join(self.workdir, name + ".sp")
        log = os.path.join(self.workdir, name + ".log")
        with open(deck, "w") as f:
            f.write(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            with open(log, "w") as out:
                proc = subprocess.run(["ngspice", "-b", deck], cwd=self.workdir, stdout=out,
                                      stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            sys.exit(f"run.py: {name} timed out after {timeout_s} s")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        Sim.cpu_s += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        text_log = open(log).read()
        bad = [l for l in text_log.splitlines()
               if l.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in l.lower()
               or "timestep too small" in l.lower()]
        if proc.returncode != 0 or bad:
            sys.exit(f"run.py: ngspice failed in {name} (exit {proc.returncode}): "
                     f"{bad[:3]}; see {log}")
        return text_log


def header(vdd):
    return (f"* PLL command bench deck\n.include {env('SIGNOFF_HEADER')}\n"
            f".include {env('SIGNOFF_NETLIST')}\n"
            f".include {ROOT}/spice/vco.spice\n.param vdd={vdd}\n")


def band_bits(band):
    return [(band >> i) & 1 for i in range(4)]


def band_deck(vdd, runs):
    """One ngspice deck measuring f at each (tag, band, VCTRL) of runs, in a .control loop."""
    lines = [header(vdd),
             "Vdd vdd 0 {vdd}",
             "Vct vctrl 0 0.85",
             "Vb0 b0 0 0", "Vb1 b1 0 0", "Vb2 b2 0 0", "Vb3 b3 0 0",
             "xbias ib_cp ib_ugb ib_ring ib_mon vdd 0 bias_cgm",
             "* the bias lines' other consumers, as NMOS diodes",
             "xlcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1",
             "xlugb ib_ugb ib_ugb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1",
             "xlmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1",
             "xvco vctrl b0 b1 b2 b3 ib_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk vdd 0 vco",
             KICK.format(x="xvco"),
             f".options {SPICE_OPTIONS} rshunt=1e12",
             ".control", "set num_threads=1", "set noaskquit"]
    for tag, band, vc in runs:
        for i, bit in enumerate(band_bits(band)):
            lines.append(f"alter vb{i} dc={vdd if bit else 0}")
        # start-up (<= 14 ns at every corner, bench osc), then 8 periods from 30 ns
        lines += [f"alter vct dc={vc}",
                  "tran 10p 55n 0 25p",
                  "meas tran ta when v(ph0)={:.4f} rise=1 td=30n".format(vdd / 2),
                  "meas tran tb when v(ph0)={:.4f} rise=9 td=30n".format(vdd / 2),
                  f"let f_{tag} = 8/(tb-ta)",
                  f"echo f_{tag} $&f_{tag}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(sim, vdd, name, runs):
    log = sim.run(name, band_deck(vdd, runs), 900)
    got = {}
    for l in log.splitlines():
        p = l.split()
        if len(p) == 2 and p[0].startswith("f_"):
            got[p[0][2:]] = float(p[1])
    if len(got) != len(runs):
        sys.exit(f"run.py: {name} measured {len(got)} of {len(runs)} frequencies; see {name}.log")
    return got


def measure_bands(sim, vdd, n):
    """Binary search over BAND at VC_MID (f falls as the code rises), as the band search does,
    then the nearer of the two bands around the target, and its Kvco from VC_MID +/- 50 mV."""
    f_target = n * pll.F_REF
    freqs = {}
    lo, hi = 0, 15
    while lo < hi:                      # first band whose f at VC_MID is <= the target
        mid = (lo + hi) // 2
        freqs[mid] = measure(sim, vdd, f"band{mid:02d}", [("b", mid, pll.VC_MID)])["b"]
        if freqs[mid] <= f_target:
            hi = mid
        else:
            lo = mid + 1
    for b in (lo - 1, lo):
        if 0 <= b <= 15 and b not in freqs:
            freqs[b] = measure(sim, vdd, f"band{b:02d}", [("b", b, pll.VC_MID)])["b"]
    near = [b for b in (lo - 1, lo) if b in freqs]
    band = min(near, key=lambda b: abs(freqs[b] - f_target))
    fk = measure(sim, vdd, "kvco", [("lo", band, pll.VC_MID - 0.05),
                                    ("hi", band, pll.VC_MID + 0.05)])
    kvco = (fk["hi"] - fk["lo"]) / 0.1
    return freqs, band, kvco


def rising_edges(t, v, level):
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


SAVED = "v(xpll.ref_d) v(fb) v(vctrl) v(xpll.vc1) i(vdd) v(vc_low) v(vc_high) v(ref)"
COLS = 16   # wrdata writes (time, value) pairs for each saved vector


def loop_deck(vdd, n, band, code, ref_delay, t_stop):
    nsel = {24: 0, 28: 1, 32: 2}[n]
    bits = band_bits(band)
    icp = [(code >> i) & 1 for i in range(7)]
    hi = lambda b: vdd if b else 0
    ramp = 100e-12
    lines = [header(vdd),
             f".include {ROOT}/spice/pll.spice",
             f".include {ROOT}/benches/lane_load.spice",
             "Vdd vdd 0 {vdd}",
             "* lane inverters on a supply of their own: their switching is not the PLL's power",
             "Vddl vddl 0 {vdd}",
             f"Vref ref 0 pulse(0 {vdd} {ref_delay:.6e} {ramp} {ramp} {20e-9 - ramp} 40n)"]
    lines += [f"Vb{i} b{i} 0 {hi(b)}" for i, b in enumerate(bits)]
    lines += [f"Vi{i} icp{i} 0 {hi(b)}" for i, b in enumerate(icp)]
    lines += [f"Vn0 nsel0 0 {hi(nsel & 1)}", f"Vn1 nsel1 0 {hi(nsel >> 1)}",
              "Vfu force_up 0 0", "Vfd force_dn 0 0", "Vts trim_short 0 0",
              "* PRECHARGE (VC_FORCE = 1, CP_EN = 0) then CLOSE (VC_FORCE = 0, CP_EN = 1)",
              f"Vvf vc_force 0 pwl(0 {vdd} {T_CLOSE} {vdd} {T_CLOSE + ramp} 0)",
              f"Vce cp_en 0 pwl(0 0 {T_CLOSE} 0 {T_CLOSE + ramp} {vdd})",
              "xpll ref b0 b1 b2 b3 icp0 icp1 icp2 icp3 icp4 icp5 icp6 nsel0 nsel1 cp_en force_up"
              " force_dn vc_force trim_short ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vc_low vc_high"
              " vctrl vdd 0 pll"]
    lines += [f"xl{k} ph{k} vddl 0 lane_load" for k in range(8)]
    # VC_FORCE = 1 at t = 0 holds VCTRL and VC1 at VCM (VC_MID) in the operating point, so no .ic
    # is needed (an .ic with device bypass once gave a false initial solution, doc/failures.md).
    lines += [KICK.format(x="xpll.xvco"),
              f".options {SPICE_OPTIONS}",
              f".save {SAVED}",
              f".tran 25p {t_stop:.6e} 0 25p",
              ".end", ""]
    return "\n".join(lines)


class Session:
    """ngspice in pipe mode: the transient runs to a checkpoint, the bench reads what it wrote
    and decides whether to resume, so a run that has locked ends 0.5 us after lock."""

    def __init__(self, workdir, name, deck_text):
        self.workdir, self.name = workdir, name
        self.deck = os.path.join(workdir, name + ".sp")
        self.log = os.path.join(workdir, name + ".log")
        open(self.deck, "w").write(deck_text)
        self.out = open(self.log, "w")
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.proc = subprocess.Popen(["ngspice", "-p", self.deck], cwd=workdir, stdin=subprocess.PIPE,
                                     stdout=self.out, stderr=subprocess.STDOUT, text=True)
        self.k = 0
        self.send("set num_threads=1")

    def send(self, cmd):
        self.proc.stdin.write(cmd + "\n")
        self.proc.stdin.flush()

    def run_to(self, t, timeout_s):
        """Run (or resume) to time t; write the saved vectors; return them."""
        self.k += 1
        data_file = os.path.join(self.workdir, f"{self.name}.txt")
        marker = os.path.join(self.workdir, f"{self.name}.done{self.k}")
        self.send("delete all")
        self.send(f"stop when time > {t:.6e}")
        self.send("run" if self.k == 1 else "resume")
        self.send(f"wrdata {data_file} {SAVED}")
        self.send(f"shell touch {marker}")
        start = time.time()
        while not os.path.exists(marker):
            if self.proc.poll() is not None:
                sys.exit(f"run.py: ngspice ended in {self.name} (exit {self.proc.returncode}); "
                         f"see {self.log}")
            if time.time() - start > timeout_s:
                self.proc.kill()
                sys.exit(f"run.py: {self.name} timed out before {t * 1e6:.2f} us")
            time.sleep(2)
        os.remove(marker)
        self.out.flush()
        text_log = open(self.log).read()
        bad = [l for l in text_log.splitlines()
               if "timestep too small" in l.lower() or "simulation(s) aborted" in l.lower()
               or l.lower().startswith(("error", "fatal"))]
        if bad:
            sys.exit(f"run.py: ngspice failed in {self.name}: {bad[:3]}; see {self.log}")
        data = np.loadtxt(data_file)
        if data.ndim != 2 or data.shape[1] != COLS:
            sys.exit(f"run.py: {data_file} is malformed")
        return data

    def close(self):
        self.send("quit")
        try:
            self.proc.communicate(timeout=120)
        except subprocess.TimeoutExpired:
            self.proc.kill()
        self.out.close()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        Sim.cpu_s += (after.ru_utime - self.before.ru_utime) + (after.ru_stime - self.before.ru_stime)


def aligned_ref_delay(sim, vdd, n, band, code):
    """Phase-aligned close: a short run of the same deck in PRECHARGE finds FB's edges (the loop
    is open, VCTRL held at VCM, so REF does not move them) and REF_D's delay from REF; REF then
    starts so that the first REF_D edge after CLOSE meets the first FB edge after it."""
    t_pre = T_CLOSE - 10e-9
    s = Session(sim.workdir, "prerun", loop_deck(vdd, n, band, code, 10e-9, t_pre))
    data = s.run_to(t_pre, 1800)
    s.close()
    t = data[:, 0]
    fb = rising_edges(t, data[:, 3], vdd / 2)
    refd = rising_edges(t, data[:, 1], vdd / 2)
    ref = rising_edges(t, data[:, 15], vdd / 2)
    if len(fb) < 2 or len(refd) < 1 or len(ref) < 1:
        sys.exit("run.py: the pre-run shows too few FB or REF_D edges")
    t_d = refd[0] - ref[0]
    period = fb[-1] - fb[-2]
    k = np.ceil((T_CLOSE + 5e-9 - fb[-1]) / period)
    target = fb[-1] + k * period            # first FB edge after CLOSE (+5 ns)
    delay = (target - t_d) % 40e-9
    while delay < 2e-9:
        delay += 40e-9
    return delay, t_d, period


def run_loop(sim, vdd, n, band, code):
    delay, t_d, fb_period = aligned_ref_delay(sim, vdd, n, band, code)
    figure("ref_delay_ns", delay * 1e9)
    figure("td_ns", t_d * 1e9)
    figure("fb_period_ns", fb_period * 1e9)
    t0 = time.time()
    cpu0 = Sim.cpu_s
    s = Session(sim.workdir, "loop", loop_deck(vdd, n, band, code, delay, T_STOP))
    t_ck = T_FIRST_CHECK
    while True:
        data = s.run_to(min(t_ck, T_STOP), 4 * 3600)
        errors, t_lock, power, *_ = judge(data, vdd)
        if power is not None or t_ck >= T_STOP:
            break
        t_ck = max(t_ck + T_CHECK_STEP, (t_lock + POWER_SPAN_S + 1e-9) if t_lock else 0)
    s.close()
    wall = time.time() - t0
    cpu = Sim.cpu_s - cpu0
    return data, wall, cpu


def judge(data, vdd):
    t = data[:, 0]
    ref_d, fb, vctrl, vc1, i_vdd = data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    # the last REF_D edge is judged only once a whole half period of FB may follow it
    er = rising_edges(t, ref_d, vdd / 2)
    ef = rising_edges(t, fb, vdd / 2)
    er = er[(er > T_CLOSE) & (er < t[-1] - 20e-9)]
    errors = []
    for tr in er:
        if len(ef) == 0:
            break
        j = np.argmin(np.abs(ef - tr))
        errors.append((tr, ef[j] - tr))
    run, t_lock = 0, None
    for tr, e in errors:
        run = run + 1 if abs(e) < LOCK_ERR_S else 0
        if run == LOCK_EDGES:
            t_lock = tr
            break
    power = None
    if t_lock is not None and t_lock + POWER_SPAN_S <= t[-1]:
        m = (t >= t_lock) & (t <= t_lock + POWER_SPAN_S)
        power = -vdd * np.trapezoid(i_vdd[m], t[m]) / (t[m][-1] - t[m][0])
    return errors, t_lock, power, vctrl, vc1, t


def monitor_trips(data, vdd):
    """Rising edges of VC_LOW and VC_HIGH after CLOSE, and VCTRL's excursion (second review,
    case 1: a healthy acquisition must not trip the window monitor)."""
    t = data[:, 0]
    m = t > T_CLOSE + 40e-9
    low = rising_edges(t[m], data[m, 11], vdd / 2)
    high = rising_edges(t[m], data[m, 13], vdd / 2)
    return len(low), len(high), float(data[m, 5].min()), float(data[m, 5].max())


def lock():
    vdd = float(env("SIGNOFF_VDD"))
    n = int(os.environ.get("SIGNOFF_N", "32"))
    workdir = env("SIGNOFF_DIR")
    sim = Sim(workdir)
    freqs, band, kvco = measure_bands(sim, vdd, n)
    for b in sorted(freqs):
        figure(f"f_b{b:02d}_mid_mhz", freqs[b] / 1e6)
    figure("f_band_mid_mhz", freqs[band] / 1e6)
    code = pll.icp_code(n, kvco)
    figure("band", band)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("icp_code", code)
    figure("fc_design_khz", pll.fc_of(code, n, kvco) / 1e3)
    note(f"stand-in for the trim: band nearest {n * 25} MHz at VC_MID, "
         f"code from Icp proportional to N/|Kvco| (model/pll.py)")
    data, wall, cpu = run_loop(sim, vdd, n, band, code)
    errors, t_lock, power, vctrl, vc1, t = judge(data, vdd)
    with open(os.path.join(workdir, "phase_error.txt"), "w") as f:
        for tr, e in errors:
            f.write(f"{tr:.6e} {e:.6e}\n")
    figure("locked", 1 if t_lock is not None else 0)
    if t_lock is not None:
        figure("lock_us", t_lock * 1e6)
    if power is not None:
        figure("power_mw", power * 1e3)
    lows, highs, vmin, vmax = monitor_trips(data, vdd)
    figure("vc_low_rises", lows)
    figure("vc_high_rises", highs)
    figure("vctrl_min_v", vmin)
    figure("vctrl_max_v", vmax)
    figure("vctrl_end_v", float(vctrl[-1]))
    figure("vc1_end_v", float(vc1[-1]))
    if errors:
        figure("phase_err_end_ps", errors[-1][1] * 1e12)
    figure("loop_span_us", float(t[-1]) * 1e6)
    figure("loop_wall_min", wall / 60)
    figure("loop_cpu_min", cpu / 60)
    figure("sim_us_per_cpu_min", (float(t[-1]) * 1e6) / (cpu / 60) if cpu > 0 else 0.0)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("lock",):
        sys.exit("usage: run.py lock")
    lock()


if __name__ == "__main__":
    main()
