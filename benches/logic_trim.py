# ------------------------------------------------------------------------------
# logic_trim.py  the logic's calibration on the RNMs at the corner
# ------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import time

import numpy as np

from sim import ROOT, Sim, reap

sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import make_rnm_tables as tables  # noqa: E402

RTL = ["reset_sync", "fb_count", "band_search", "icp_trim", "ref_watchdog", "pll_seq",
       "pll_regs", "lock_detect", "pll_logic"]
RNM = ["rnm_pkg", "rnm_bias", "rnm_monitor", "rnm_osc", "rnm_pump_filter"]
TOP = "logic_trim"
NSEL = {24: 0, 28: 1, 32: 2}
OUTCOMES = ("trimmed", "failed", "timeout")
BUILD_S = 900
RUN_S = 300

# The stored corner whose osc figures stand in for what this bench does not
# measure (the band shape's exponent, df/dIB and the tail filter's pole): the
# corner itself, else the one of its process.
STORED = {"tt": "tt", "ss": "ss_hot", "ff": "ff_cold"}


def stored_corner(corner, process):
    if corner in tables.CORNERS:
        return corner
    if process in STORED:
        return STORED[process]
    raise ValueError(f"no stored corner for {corner!r} (process {process!r})")


# ------------------------------------------------------------------------------
# corner table
# ------------------------------------------------------------------------------
def band_rows(freqs, coeff, vmid, stored):
    """Sixteen rows of MHz at the table's levels, and the fit's figures. Each band
    follows the measured band's f(VCTRL) relative to VC_MID; its frequency there is
    the run's where measured, else the stored corner's band shape through the
    run's fastest and slowest measured bands."""
    _, _, a_stored, p = tables.fit(tables.CORNERS[stored])
    at_mid = {b: f / 1e6 for b, f in freqs.items()}
    f0, a = tables.fit_bands(at_mid, a_stored, p)
    curve = np.polynomial.Polynomial(coeff)
    relative = [float(curve(v - vmid) / curve(0.0)) for v in tables.LEVELS]
    rows = []
    for b in range(16):
        mid = at_mid.get(b, f0 / (1 + a * b) ** p)
        rows.append([mid * r for r in relative])
    return rows, {"f0": f0, "a": a, "p": p}


def pump_unit(pump, passes):
    """A per code, least squares through zero, of the UP leg at each pass's first count
    point: the count difference comes from the UP step, and DN moves only the point
    it starts from."""
    codes = np.array([record["code_test"] for record in passes], dtype=float)
    currents = np.array([pump.i_up(record["code_test"], record["v1"]) for record in passes])
    return float(np.dot(codes, currents) / np.dot(codes, codes))


def write_table(path, cal, timing, vdd, corner, stored):
    """The run's corner table; returns the fit's figures and the pump unit (A)."""
    c = tables.CORNERS[stored]
    caps, band, freqs = cal["caps"], cal["band"], cal["freqs"]
    rows, shape = band_rows(freqs, cal["coeff"], cal["vmid"], stored)
    unit = pump_unit(cal["pump"], cal["passes"])
    codes = ", ".join(str(record["code_test"]) for record in cal["passes"])
    here = f"bench model, {corner}"
    osc = f"{tables.RING}, stored corner {stored}"
    entries = [("corner_vdd", vdd, 3, f"corner {corner}"),
               ("t_d_ns", timing["tup"] * 1e9, 3, f"REF rise to UP (noc_tup_ns), {here}"),
               ("t_phase_ns", timing["p1on"] * 1e9, 3,
                f"REF fall to phi1 on (noc_p1on_ns), {here}"),
               ("dfdib_mhz_per_ua", c["dfdib"], 2, osc),
               ("tail_tau_us", 1e3 / (2 * math.pi * c["pole_khz"]), 3,
                f"IB_RING filter pole {c['pole_khz']} kHz, {osc}"),
               ("c1_pf", caps["c1"] * 1e12, 4, f"series capacitor on VC1 (c1_pf), {here}"),
               ("c2_pf", caps["c2"] * 1e12, 4,
                f"VCTRL to ground in phi2, all loads (c2_pf), {here}"),
               ("csc_pf", caps["csc"] * 1e12, 4, f"switched capacitor (csc_pf), {here}"),
               ("icp_unit_ua", unit * 1e6, 5,
                f"UP leg a code at the trim's first count points, codes {codes}, {here}")]
    entries += [(key, value, 4, source) for key, value, source in tables.COMMON
                if key != "icp_unit_ua"]
    measured = sorted(freqs)
    beyond = [f"{v:.2f}" for v in tables.LEVELS if abs(v - cal["vmid"]) > cal["span"] + 1e-9]
    notes = [f"bands {', '.join(map(str, measured))} measured at VC_MID {cal['vmid']:.4f} V "
             f"({here}, the ring loaded); every band follows band {band}'s cubic f(VCTRL) "
             f"relative to VC_MID, fitted over VC_MID +-{cal['span']:.2f} V"
             + (f" and extended to {' and '.join(beyond)} V" if beyond else ""),
             f"the other {16 - len(measured)} bands not measured: F0 / (1 + a b)^p of "
             f"make_rnm_tables.py, p of stored corner {stored}, "
             + (f"F0 and a through bands {measured[0]} and {measured[-1]}" if len(measured) > 1
                else f"a of stored corner {stored}, F0 through band {measured[0]}"),
             f"fit: F0 {shape['f0']:.2f} MHz, a {shape['a']:.5f}, p {shape['p']:.4f}"]
    tables.write_table(path, [f"{os.path.basename(path)}  corner table of this run's blocks",
                              "written by the model bench; each figure names its source"],
                       entries, notes, rows)
    return shape, unit


# ------------------------------------------------------------------------------
# logic on the models
# ------------------------------------------------------------------------------
def counted(command, name, workdir, log, timeout_s):
    """A tool run whose CPU (its children's too) joins the bench's; (exit, CPU s)."""
    with open(log, "w") as out:
        proc = subprocess.Popen(command, cwd=workdir, stdout=out, stderr=subprocess.STDOUT)
        status, cpu = reap(proc, name, timeout_s, time.time())
    Sim.count(cpu)
    return status, cpu


def build(workdir):
    """Verilator binary of the logic, the models and the top; (path, CPU s)."""
    sources = ([os.path.join(ROOT, "rnm", f"{name}.sv") for name in RNM]
               + [os.path.join(ROOT, "rtl", f"{name}.sv") for name in RTL]
               + [os.path.join(ROOT, "benches", f"{TOP}.sv")])
    folder = os.path.join(workdir, "logic_build")
    log = os.path.join(workdir, "logic_build.log")
    command = ["verilator", "--binary", "--timing", "--assert", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "-Wno-ZERODLY", "-I" + os.path.join(ROOT, "rtl"),
               "--top-module", TOP, "--Mdir", folder, "-o", TOP, "-j", "1"] + sources
    try:
        status, cpu = counted(command, "logic_build", workdir, log, BUILD_S)
    except OSError as error:
        sys.exit(f"the logic's bench cannot be built: {error}")
    binary = os.path.join(folder, TOP)
    if status != 0 or not os.path.exists(binary):
        sys.exit(f"the logic's bench did not build (exit {status}); see {log}")
    return binary, cpu


def run(binary, workdir, table, n):
    """The logic's search and trim on the table; the run's exit, text and CPU s."""
    log = os.path.join(workdir, "logic_trim.log")
    status, cpu = counted([binary, f"+table={table}", f"+nsel={NSEL[n]}"], "logic_trim",
                          workdir, log, RUN_S)
    with open(log) as text:
        return status, text.read(), cpu


def integers(line, count):
    """The count integers after a line's tag."""
    fields = line.split()[1:]
    if len(fields) != count:
        raise ValueError(f"{len(fields)} fields, not {count}: {line!r}")
    try:
        return [int(field) for field in fields]
    except ValueError:
        raise ValueError(f"not integers: {line!r}") from None


def read_result(text, n):
    """The logic run's outcome, band, code and passes. A model's failed assertion, a
    result line missing or repeated or garbled, or NSEL other than n's fails."""
    lines = text.splitlines()
    errors = [line for line in lines if line.startswith(("%Error", "%Fatal"))]
    if errors:
        raise ValueError(f"the models or the logic stopped: {errors[0]}")
    results = [line for line in lines if line.startswith("logic_result ")]
    if len(results) != 1:
        raise ValueError(f"{len(results)} result lines, not 1")
    tag, outcome, rest = (results[0] + " ").split(" ", 2)
    if outcome not in OUTCOMES:
        raise ValueError(f"unreadable result: {results[0]!r}")
    nsel, band, code, trims, breaks = integers(f"{tag} {rest}", 5)
    if nsel != NSEL[n]:
        raise ValueError(f"NSEL {nsel} at the divider, not {NSEL[n]} for N {n}")
    if not (0 <= band <= 15 and 0 <= code <= 127 and trims >= 0 and breaks >= 0):
        raise ValueError(f"out of range: {results[0]!r}")
    passes = []
    for line in lines:
        if line.startswith("logic_pass "):
            attempt, number, pass_band, code_test, c1, c2, got = integers(line, 7)
            passes.append({"attempt": attempt, "pass": number, "band": pass_band,
                           "code_test": code_test, "c1": c1, "c2": c2, "dc": c2 - c1,
                           "code": got if got >= 0 else None})
    return {"outcome": outcome, "band": band, "code": code, "trims": trims,
            "limit_breaks": breaks, "passes": passes}


def calibrate_on_models(binary, workdir, cal, timing, vdd, n, corner, process):
    """Table written from the run's blocks, then the logic run on it."""
    stored = stored_corner(corner, process)
    table = os.path.join(workdir, "rnm_run.txt")
    shape, unit = write_table(table, cal, timing, vdd, corner, stored)
    status, text, cpu = run(binary, workdir, table, n)
    result = read_result(text, n)
    if status != 0:
        raise ValueError(f"the run ended with exit {status}")
    result.update({"table": table, "stored": stored, "shape": shape, "unit": unit,
                   "run_cpu_s": cpu})
    return result
