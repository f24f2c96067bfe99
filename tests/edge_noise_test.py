#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# edge_noise_test.py  edge timing noise arithmetic on known waveforms
# ------------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import edge_noise  # noqa: E402

VDD    = 1.8
TEMP_K = 300.0
KT     = edge_noise.K_BOLTZMANN * TEMP_K
VOV    = {"rise": 1.2, "fall": 1.0}

results = []


def check(name, ok):
    results.append((name, bool(ok)))
    print(f"{'pass' if ok else 'FAIL'}  {name}")


def close(a, b, rel=5e-3):
    return abs(a - b) <= rel * abs(b)


def sigma(t, waves, stages, caps, noise):
    return edge_noise.path_sigma(t, waves, stages, 0.0, VDD, TEMP_K, caps, noise, VOV)


# ------------------------------------------------------------------------------
# single RC node
# ------------------------------------------------------------------------------
r_ohm, c_farad = 30e3, 40e-15
tau = r_ohm * c_farad
t = np.linspace(0, 10 * tau, 20001)
rc_wave = VDD * (1 - np.exp(-(t - tau) / tau)) * (t > tau)
rc_stage = [("noc", "c1", "rise", "rc")]
total, rows = sigma(t, {"c1": rc_wave}, rc_stage, {"c1": c_farad}, {"c1": KT / c_farad})
slew = VDD / (2 * tau)
check("RC node gives sqrt(kT/C)/slew", close(total, math.sqrt(KT / c_farad) / slew))
check("RC node crossing at tau ln 2 after its start",
      close(rows[0][3], tau + tau * math.log(2), 1e-4))

# ------------------------------------------------------------------------------
# gate node: the kT/C estimate with channel noise
# ------------------------------------------------------------------------------
ramp_slew = 20e9
ramp = np.clip(VDD - ramp_slew * (t - 2 * tau), 0, VDD)
gate_stage = [("pfd", "yu", "fall", "gate")]
c_gate = 5e-15
total, _ = sigma(t, {"yu": ramp}, gate_stage, {"yu": c_gate}, {})
expected = math.sqrt(KT / c_gate * (1 + 2 * edge_noise.GAMMA * VDD / VOV["fall"])) / ramp_slew
check("gate node uses kT/C (1 + 2 gamma VDD/Vov)", close(total, expected))

# ------------------------------------------------------------------------------
# a path adds its stages in quadrature
# ------------------------------------------------------------------------------
path = [("noc", "c1", "rise", "rc"), ("pfd", "yu", "fall", "gate")]
total, rows = sigma(t, {"c1": rc_wave, "yu": ramp}, path,
                    {"c1": c_farad, "yu": c_gate}, {"c1": KT / c_farad})
check("two stages add in quadrature",
      close(total, math.hypot(math.sqrt(KT / c_farad) / slew, expected)))
check("stages come back in path order", [row[1] for row in rows] == ["c1", "yu"])

# ------------------------------------------------------------------------------
# checks that cannot run
# ------------------------------------------------------------------------------
flat = np.zeros_like(t)


def exits(function, *args):
    try:
        function(*args)
    except SystemExit as stop:
        return bool(stop.code)
    return False


check("a node with no crossing exits",
      exits(sigma, t, {"c1": rc_wave, "yu": flat}, path,
            {"c1": c_farad, "yu": c_gate}, {"c1": KT / c_farad}))
# an inner stage the edge does not pass: the path's end is reached another way
late = np.clip(VDD - ramp_slew * (t - 9 * tau), 0, VDD)
try:
    sigma(t, {"c1": rc_wave, "yu": ramp, "x": late},
          [("noc", "x", "fall", "gate"), ("noc", "c1", "rise", "rc"), ("pfd", "yu", "fall", "gate")],
          {"c1": c_farad, "yu": c_gate, "x": c_gate}, {"c1": KT / c_farad})
    broken = False
except edge_noise.PathBroken as stop:
    broken = bool(stop.code) and "x has no fall crossing" in str(stop.code)
check("an inner stage off the edge's path raises PathBroken", broken)
try:
    sigma(t, {"c1": rc_wave, "yu": flat}, path, {"c1": c_farad, "yu": c_gate},
          {"c1": KT / c_farad})
    end_kind = None
except SystemExit as stop:
    end_kind = type(stop)
check("the path's end without a crossing is no PathBroken", end_kind is SystemExit)
check("a missing waveform exits",
      exits(sigma, t, {"c1": rc_wave}, path, {"c1": c_farad, "yu": c_gate}, {"c1": KT / c_farad}))
check("an RC node without its .noise figure exits",
      exits(sigma, t, {"c1": rc_wave}, rc_stage, {"c1": c_farad}, {}))

# a missing crossing ends a run with a non-zero status
script = ("import sys, numpy as np; sys.path[:0] = ['benches', 'model']; import edge_noise; "
          "t = np.linspace(0, 1e-9, 101); "
          "edge_noise.path_sigma(t, {'up': 0 * t}, [('pfd', 'up', 'rise', 'gate')], 0.0, "
          "1.8, 300.0, {'up': 5e-15}, {}, {'rise': 1.2, 'fall': 1.0})")
run = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
check("a missing crossing exits non-zero with its reason",
      run.returncode != 0 and "no rise crossing" in run.stderr)

# ------------------------------------------------------------------------------
# verdict
# ------------------------------------------------------------------------------
failed = [name for name, ok in results if not ok]
print(f"{len(results) - len(failed)} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
