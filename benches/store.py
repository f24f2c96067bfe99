# ------------------------------------------------------------------------------
# store.py  block measurements shared by a corner's loop benches
# ------------------------------------------------------------------------------
import fcntl
import glob
import hashlib
import os
import pickle
import re

from sim import ROOT, env, logical_lines, subcircuits

STORE = os.path.join(ROOT, "build", "store")

# sources whose change must void every entry
SOURCES = ("benches/*.py", "benches/*.spice", "benches/*.sp", "model/*.py", "rtl/*.sv")


# ------------------------------------------------------------------------------
# the cells a deck reaches
# ------------------------------------------------------------------------------
def called(line):
    """The cell an X line calls: its last word that is not a parameter."""
    words = [w for w in line.split()[1:] if "=" not in w]
    return words[-1].lower() if line[:1] in "xX" and words else None


def top_calls(text):
    """Cells that a deck's own lines call, outside its .subckt blocks."""
    names, depth = set(), 0
    for line in logical_lines(text):
        head = line.split()[0].lower()
        depth += (head == ".subckt") - (head == ".ends")
        if depth == 0 and called(line):
            names.add(called(line))
    return names


def project_includes(deck):
    """Project files a deck includes, build/ (the run's own folder) left out."""
    build = os.path.join(ROOT, "build") + os.sep
    return sorted({path for path in re.findall(r"^\.include\s+(\S+)", deck, re.M | re.I)
                   if path.startswith(ROOT + os.sep) and not path.startswith(build)
                   and os.path.isfile(path)})


def closure(decks):
    """Every cell the decks reach, from the run's netlist, the project files
    they include and their own, as text in name order; the first definition
    of a name stands, as in ngspice."""
    included = sorted({path for deck in decks for path in project_includes(deck)})
    cells = {}
    for text in [open(env("SIGNOFF_NETLIST")).read()] + [open(p).read() for p in included] \
            + list(decks):
        for name, cell in subcircuits(text).items():
            cells.setdefault(name, cell)
    todo, seen = set().union(*(top_calls(deck) for deck in decks)), set()
    while todo:
        name = todo.pop()
        if name in seen or name not in cells:
            continue
        seen.add(name)
        todo |= {called(line) for line in cells[name]["body"]} - {None}
    return "\n".join([open(path).read() for path in included]
                     + [" ".join([name] + cells[name]["pins"]) + "\n"
                        + "\n".join(cells[name]["body"]) for name in sorted(seen)])


# ------------------------------------------------------------------------------
# entries
# ------------------------------------------------------------------------------
def key(kind, arguments, decks):
    digest = hashlib.sha256()
    for pattern in SOURCES:
        for path in sorted(glob.glob(os.path.join(ROOT, pattern))):
            digest.update(path[len(ROOT):].encode() + open(path, "rb").read())
    digest.update(open(env("SIGNOFF_HEADER"), "rb").read())
    digest.update(closure(decks).encode())
    digest.update(f"{kind} {env('SIGNOFF_CORNER')} {arguments!r}".encode())
    return digest.hexdigest()[:24]


def shared(kind, arguments, decks, measure):
    """measure()'s value for this corner, netlist and bench code, measured once:
    the first run to ask measures it while later ones wait, then read it.
    Returns (value, the run folder that measured it)."""
    os.makedirs(STORE, exist_ok=True)
    path = os.path.join(STORE, f"{kind}-{key(kind, arguments, decks)}")
    with open(path + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(path + ".pkl"):
            with open(path + ".pkl", "rb") as f:
                entry = pickle.load(f)
            return entry["value"], entry["run"]
        value = measure()
        with open(path + ".tmp", "wb") as f:
            pickle.dump({"value": value, "run": env("SIGNOFF_DIR")}, f)
        os.replace(path + ".tmp", path + ".pkl")
        return value, env("SIGNOFF_DIR")
