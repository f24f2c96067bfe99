# ------------------------------------------------------------------------------
# sim.py  ngspice runs and figures for the command benches
# ------------------------------------------------------------------------------
import functools
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FAILURE_MARKS = ("timestep too small", "simulation(s) aborted", "singular matrix")


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{name} is not set (the bench runs under signoff)")
    return value


def signoff_n(allowed):
    """The division ratio signoff gives this run, one of `allowed`."""
    text = env("SIGNOFF_N")
    try:
        n = int(float(text))
    except ValueError:
        sys.exit(f"N = {text!r} is not a number")
    if n != float(text) or n not in allowed:
        sys.exit(f"N = {text} is not one of {tuple(allowed)}")
    return n


def figure(name, value):
    text = f"{value:.6g}" if isinstance(value, float) else f"{value}"
    print(f"{name} = {text}", flush=True)


def note(text):
    # free text must never read as a figure (word = value)
    print("# " + text.replace("=", ":"), flush=True)


# ------------------------------------------------------------------------------
# netlist text
# ------------------------------------------------------------------------------
def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Each subcircuit's .subckt line and body, by lower-case name."""
    found, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            # ngspice keeps a cell's first definition and ignores the rest
            name = None if words[1].lower() in found else words[1].lower()
            if name is not None:
                found[name] = {"pins": words[2:], "body": []}
        elif head == ".ends":
            name = None
        elif name is not None:
            found[name]["body"].append(line)
    return found


# ------------------------------------------------------------------------------
# the vco as drawn or as schematic
# ------------------------------------------------------------------------------
@functools.lru_cache(maxsize=None)
def netlist_cells():
    """Names of the subcircuits the netlist defines, lower case."""
    with open(env("SIGNOFF_NETLIST")) as netlist:
        return frozenset(name.lower() for name in
                         re.findall(r"^\.subckt\s+(\S+)", netlist.read(), re.M | re.I))


def vco_drawn():
    """True when the netlist holds the extracted vco, flat and with no ring inside.
    A vco entry simulated as its schematic (--schematic) brings its ring along."""
    return "vco" in netlist_cells() and "ring" not in netlist_cells()


def inner(path):
    """A net inside the vco as the netlist names it: xvco.xring.t0 on the schematic is
    xvco.xring_t0 in the extracted cell."""
    parts = path.split(".")
    if not vco_drawn() or "xvco" not in parts:
        return path
    cut = parts.index("xvco") + 1
    return ".".join(parts[:cut]) + "." + "_".join(parts[cut:])


def ring_leaf():
    """The file that holds the ring's devices as a subcircuit."""
    return os.path.join(ROOT, "build", "xschem", "ring.spice") if vco_drawn() \
        else env("SIGNOFF_NETLIST")


def header(vdd):
    vco = "" if "vco" in netlist_cells() else f".include {ROOT}/spice/vco.spice\n"
    return (f"* command bench deck\n"
            f".include {env('SIGNOFF_HEADER')}\n"
            f".include {env('SIGNOFF_NETLIST')}\n"
            f"{vco}"
            f".param vdd={vdd}\n")


# A singular matrix met while ngspice steps gmin or the sources towards an
# operating point is passed over only when that same search then reports the
# point found (its last resort is a transient from zero supplies); a new
# search, or none found, leaves it a failure.
OP_FOUND = ("stepping completed", "transient op finished successfully")
OP_SEARCH = "starting dynamic gmin stepping"


def op_found_after(lines, k):
    for later in lines[k + 1:]:
        low = later.lower()
        if any(m in low for m in OP_FOUND):
            return True
        if OP_SEARCH in low:
            return False
    return False


def failures(log_text):
    lines = log_text.splitlines()
    bad = []
    for k, line in enumerate(lines):
        low = line.lower()
        if low.startswith(("error", "fatal")) or any(m in low for m in FAILURE_MARKS):
            if "singular matrix" in low and op_found_after(lines, k):
                continue
            bad.append(line)
    return bad


def rising_edges(t, v, level):
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def reap(proc, name, timeout_s, started):
    """Waits for proc, killed after timeout_s from started; returns its exit
    status and its own CPU seconds (wait4), so that runs side by side in
    threads count once each."""
    if proc.returncode is not None:
        return proc.returncode, 0.0
    while True:
        pid, code, usage = os.wait4(proc.pid, os.WNOHANG)
        if pid:
            break
        if time.time() - started > timeout_s:
            proc.kill()
            proc.wait()
            sys.exit(f"{name} timed out after {timeout_s} s")
        time.sleep(0.2)
    proc.returncode = os.waitstatus_to_exitcode(code)
    return proc.returncode, usage.ru_utime + usage.ru_stime


def beside():
    """A worker for runs that need nothing from the bench's main chain: they
    go one after another beside it, one more ngspice at a time."""
    return ThreadPoolExecutor(1)


def read_raw(path, names):
    """Vectors of an ngspice binary raw file; every name asked for must be in it."""
    try:
        blob = open(path, "rb").read()
    except OSError:
        sys.exit(f"{path} is missing")
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        sys.exit(f"{path} is not a binary raw file")
    head = blob[:mark].decode("ascii", "replace").splitlines()
    try:
        count = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
        first = head.index("Variables:") + 1
    except (StopIteration, ValueError):
        sys.exit(f"{path} has no readable header")
    labels = [head[first + i].split()[1].lower() for i in range(count)]
    values = np.frombuffer(blob, dtype="<f8", offset=mark + 8)
    if values.size < count * points:
        sys.exit(f"{path} holds {values.size} values, not {count * points}")
    table = values[:count * points].reshape(points, count)
    vectors = {label: table[:, i] for i, label in enumerate(labels)}
    missing = [name for name in ["time"] + list(names) if name.lower() not in vectors]
    if missing:
        sys.exit(f"{path} lacks {missing}")
    return {name: vectors[name.lower()] for name in ["time"] + list(names)}


# ------------------------------------------------------------------------------
# batch run
# ------------------------------------------------------------------------------
class Sim:
    cpu_s = 0.0
    _lock = threading.Lock()

    def __init__(self, workdir):
        self.workdir = workdir

    @classmethod
    def count(cls, seconds):
        with cls._lock:
            cls.cpu_s += seconds

    def run(self, name, text, timeout_s, raw=False):
        deck = os.path.join(self.workdir, name + ".sp")
        log = os.path.join(self.workdir, name + ".log")
        command = ["ngspice", "-b", deck]
        if raw:
            command[2:2] = ["-r", os.path.join(self.workdir, name + ".raw")]
        with open(deck, "w") as f:
            f.write(text)
        with open(log, "w") as out:
            proc = subprocess.Popen(command, cwd=self.workdir, stdout=out,
                                    stderr=subprocess.STDOUT)
            status, cpu = reap(proc, name, timeout_s, time.time())
        Sim.count(cpu)
        text_log = open(log).read()
        bad = failures(text_log)
        if status != 0 or bad:
            sys.exit(f"ngspice failed in {name} (exit {status}): {bad[:3]}; see {log}")
        return text_log


    def start(self, name, text):
        """A batch run writing NAME.raw, left running beside the caller's own runs."""
        deck = os.path.join(self.workdir, name + ".sp")
        with open(deck, "w") as f:
            f.write(text)
        out = open(os.path.join(self.workdir, name + ".log"), "w")
        proc = subprocess.Popen(
            ["ngspice", "-b", "-r", os.path.join(self.workdir, name + ".raw"), deck],
            cwd=self.workdir, stdout=out, stderr=subprocess.STDOUT)
        return {"name": name, "proc": proc, "out": out, "started": time.time()}

    def finish(self, run, timeout_s):
        """Waits for a run from start(); returns its own CPU seconds."""
        name, proc = run["name"], run["proc"]
        status, cpu = reap(proc, name, timeout_s, run["started"])
        run["out"].close()
        Sim.count(cpu)
        log = os.path.join(self.workdir, name + ".log")
        bad = failures(open(log).read())
        if status != 0 or bad:
            sys.exit(f"ngspice failed in {name} (exit {status}): {bad[:3]}; see {log}")
        return cpu

    def run_side_by_side(self, decks, timeout_s):
        """Batch runs at once, each writing NAME.raw; returns the CPU seconds of each."""
        runs = [self.start(name, text) for name, text in decks.items()]
        try:
            return {run["name"]: self.finish(run, timeout_s) for run in runs}
        finally:
            self.stop(runs)

    @staticmethod
    def stop(runs):
        """Kills whichever of runs from start() are still going (a failed bench leaves none)."""
        for run in runs:
            if run["proc"].poll() is None:
                run["proc"].kill()
                run["proc"].wait()


# ------------------------------------------------------------------------------
# pipe-mode run with checkpoints
# ------------------------------------------------------------------------------
class Session:
    """A transient that stops at checkpoints, writes its saved vectors and can resume."""

    def __init__(self, workdir, name, deck_text, saved):
        self.workdir, self.name, self.saved = workdir, name, saved
        self.deck = os.path.join(workdir, name + ".sp")
        self.log = os.path.join(workdir, name + ".log")
        with open(self.deck, "w") as f:
            f.write(deck_text)
        self.out = open(self.log, "w")
        self.proc = subprocess.Popen(["ngspice", "-p", self.deck], cwd=workdir,
                                     stdin=subprocess.PIPE, stdout=self.out,
                                     stderr=subprocess.STDOUT, text=True)
        self.k = 0
        self.running = False
        self.send("set num_threads=1")

    def send(self, cmd):
        self.proc.stdin.write(cmd + "\n")
        self.proc.stdin.flush()

    def run_to(self, t, timeout_s):
        data_file = os.path.join(self.workdir, f"{self.name}.txt")
        self.commands(["delete all",
                       f"stop when time > {t:.6e}",
                       "resume" if self.running else "run",
                       f"wrdata {data_file} {' '.join(self.saved)}"], timeout_s)
        self.running = True
        data = np.loadtxt(data_file)
        if data.ndim != 2 or data.shape[1] != 2 * len(self.saved):
            sys.exit(f"{data_file} is malformed")
        return data[:, [0] + list(range(1, 2 * len(self.saved), 2))]

    def commands(self, lines, timeout_s):
        """Control lines run in order; returns once the last has run."""
        self.k += 1
        marker = os.path.join(self.workdir, f"{self.name}.done{self.k}")
        for line in lines:
            self.send(line)
        self.send(f"shell touch {marker}")
        start = time.time()
        while not os.path.exists(marker):
            if self.proc.poll() is not None:
                sys.exit(f"ngspice ended in {self.name} (exit {self.proc.returncode}); "
                         f"see {self.log}")
            if time.time() - start > timeout_s:
                self.proc.kill()
                sys.exit(f"{self.name} timed out after {timeout_s} s")
            time.sleep(0.5)
        os.remove(marker)
        self.out.flush()
        bad = failures(open(self.log).read())
        if bad:
            sys.exit(f"ngspice failed in {self.name}: {bad[:3]}; see {self.log}")

    def close(self):
        self.send("quit")
        self.proc.stdin.close()
        try:
            _, cpu = reap(self.proc, self.name, 120, time.time())
        finally:
            self.out.close()
        Sim.count(cpu)
        return cpu
